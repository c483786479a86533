two-device stack hold-node leakage with out at analog ground and the input swept in hold
vdd vdd 0 {vdd}
vss vss 0 0
vagnd agnd 0 {vdd/2}
vclk clk 0 0

* in = vdd * sweep, so the sweep runs from 0 to 1
vsweep sweep 0 0
bin in 0 v = v(sweep) * v(vdd)

* out forced to analog ground through the ammeter, and the stack alone in the deck
* because its floating mid makes every sweep point fall back to a transient op
vstack agnd stack_out 0
xstack in stack_out clk agnd vdd vss th_stack

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
* more iterations per sweep point, because at -40 C the sweeps fell back to transient operating points
option itl1=500 itl2=500
dc vsweep 0 1 0.025
wrdata leakage.data v(in) i(vstack)
.endc
.end
