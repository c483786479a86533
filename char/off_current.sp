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

* The sweeps below run at abstol 1e-15. At 1e-16 no operating point of the 1 um pmos
* in forward bias was found at fs, and ngspice's transient fallback did not finish.

* junction in forward bias down to -0.3 vdd, in vdd/80 steps because the current is exponential
option abstol=1e-15
alter vgs dc = 0
alter vds dc = 0
let fine = vdd/80
let first = -fine
let last = -24 * fine
dc vshift $&first $&last $&first
wrdata junction.data all
setplot const

* hold bias with the body at the drain's vdd/2, source from vdd/5 to 4vdd/5 off the rail
let half = vdd/2
let low_half = -vdd/2
alter vbn dc = $&half
alter vbp dc = $&low_half
let k = 16
while k < 64.5
    let level = k * fine
    let gate = -level
    let drain = vdd/2 - level
    alter vgs dc = $&gate
    alter vds dc = $&drain
    dc vshift $&level $&level $&fine
    wrdata hold_current_tied.data all
    setplot const
    let k = k + 1
end
.endc
.end
