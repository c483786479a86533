gate current of the switch devices over the hold-state biases
.include setup.spice
.csparam vdd={vdd}

vrail rail 0 {vdd}
vgate gate 0 0
vsource source 0 0
vdrain drain 0 0

* nmos
esn sn source 0 0 1
edn dn drain 0 0 1
egn gn gate 0 0 1
vbn bn 0 0

* pmos
esp sp source 0 0 1
edp dp drain 0 0 1
egp gp gate 0 0 1
ebp bp rail 0 0 1

.include devices.spice

.control
set wr_singlescale
set wr_vecnames
set appendwrite
option numdgt=9
let step = vdd/4
let gate_step = vdd/2
let level = 0
while level < vdd + gate_step/2
    alter vgate dc = $&level
    dc vdrain 0 $&vdd $&step vsource 0 $&vdd $&step
    wrdata gate_current.data all
    setplot const
    let level = level + gate_step
end
.endc
.end
