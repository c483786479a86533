track-and-hold full-range settling
vdd vdd 0 {vdd}
vss vss 0 0
vagnd agnd 0 {vdd/2}
vclk clk 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0 2u 0 2.0001u {vdd} 5u {vdd} 5.0001u 0 6u 0 6.0001u {vdd})
vin in 0 pwl(0 {vdd/4} 1.5u {vdd/4} 1.51u {3*vdd/4} 5.5u {3*vdd/4} 5.51u {vdd/4})
xdut in out clk agnd vdd vss th_tswitch
* sparse solver, about three times faster on the rc extraction
.option klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 0.05n 9u 0 0.5n
wrdata track.data v(clk) v(in) v(out)
.endc
.end
