track-and-hold switch phases at both clock edges
vdd vdd 0 {vdd}
vss vss 0 0
vagnd agnd 0 {vdd/2}
vclk clk 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 150n 0 150.1n {vdd})
vin in 0 {vdd/4}
xdut in out clk agnd vdd vss th_tswitch
* sparse solver, about three times faster on the rc extraction
.option klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 0.01n 250n 0 0.01n
wrdata phases.data v(clk) v(xdut.hold_side_n) v(xdut.hold_side_p) v(xdut.input_side_n) v(xdut.input_side_p) v(xdut.shunt_n) v(xdut.shunt_p) v(vdd)
.endc
.end
