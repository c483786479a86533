large-signal current of the switch devices, source over the supply and drain-source up to vdd/2
.include setup.spice
.csparam vdd={vdd}

vrail rail 0 {vdd}
vsource source 0 0
vds ds 0 0

* nmos, drain above the source
esn sn source 0 0 1
edn dn sn ds 0 1
egn gn rail 0 0 1
vbn bn 0 0

* pmos, drain below the source
esp sp source 0 0 1
edp dp sp ds 0 -1
vgp gp 0 0
ebp bp rail 0 0 1

.include devices.spice

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
let step = vdd/20
let half = vdd/2
let source_step = vdd/20
dc vds 0 $&half $&step vsource 0 $&vdd $&source_step
wrdata large_signal.data all
.endc
.end
