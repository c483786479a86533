on-resistance of the switch devices at 1 mV drain-source, body on the source
.include setup.spice
.csparam vdd={vdd}

vrail rail 0 {vdd}
vin in 0 0
vdelta delta 0 1m

* nmos
esn sn in 0 0 1
edn dn in delta 0 1
egn gn rail 0 0 1
ebn bn in 0 0 1

* pmos
esp sp in 0 0 1
edp dp in delta 0 1
vgp gp 0 0
ebp bp in 0 0 1

.include devices.spice

.control
set wr_singlescale
set wr_vecnames
set appendwrite
option numdgt=9
let top = 0.05 * floor(vdd / 0.05 + 1e-6)
dc vin 0 $&top 0.05
wrdata on_resistance_tied.data all

* the supply itself when it is no multiple of the step
setplot const
if top < vdd - 1e-6
    dc vin $&vdd $&vdd 0.05
    wrdata on_resistance_tied.data all
end
.endc
.end
