gate charge of the switch devices from off to on, source and drain at the input
.include setup.spice
.csparam vdd={vdd}

vrail rail 0 {vdd}
vin in 0 0

* the gate runs from half a supply beyond the off rail to the on rail, so the start is deep off
vramp ramp 0 pwl(0 0 10n 0 110n 1 120n 1)

* nmos
esn sn in 0 0 1
edn dn in 0 0 1
vlow low 0 {-vdd/2}
egn gn low ramp 0 {1.5*vdd}
vbn bn 0 0

* pmos
esp sp in 0 0 1
edp dp in 0 0 1
vhigh high 0 {1.5*vdd}
egp gp high ramp 0 {-1.5*vdd}
ebp bp rail 0 0 1

.include devices.spice

.control
set wr_singlescale
set wr_vecnames
set appendwrite
option numdgt=9
let step = vdd/20
let level = 0
while level < vdd + step/2
    alter vin dc = $&level
    tran 0.1n 120n 0 0.1n
    wrdata channel_charge.data all
    setplot const
    let level = level + step
end
.endc
.end
