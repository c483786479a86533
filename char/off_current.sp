off-current and junction current of the switch devices
.include setup.spice
.csparam vdd={vdd}
.option abstol=1e-16

vrail rail 0 {vdd}
vshift shift 0 0
vgs gs 0 0
vds ds 0 0

* nmos
esn sn 0 shift 0 1
egn gn sn gs 0 1
edn dn sn ds 0 1
vbn bn 0 0

* pmos, mirrored about the supply
esp sp rail shift 0 -1
egp gp sp gs 0 -1
edp dp sp ds 0 -1
vbp bp rail 0

.include devices.spice

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
let step = vdd/20
let gate = -vdd/2
dc vds 0 $&vdd $&step vgs $&gate 0 $&step
wrdata off_current.data all

* drain and source together above the body, no channel current
setplot const
dc vshift 0 $&vdd $&step
wrdata junction.data all

* hold bias: gate and body at the off rail, drain at vdd/2, source (the hold node) at shift
set appendwrite
setplot const
let level = 0
while level < vdd + step/2
    let gate = -level
    let drain = vdd/2 - level
    alter vgs dc = $&gate
    alter vds dc = $&drain
    dc vshift $&level $&level $&step
    wrdata hold_current.data all
    setplot const
    let level = level + step
end
.endc
.end
