track-and-hold on-resistance at analog ground while tracking
vdd vdd 0 {vdd}
vss vss 0 0
vagnd agnd 0 {vdd/2}
vclk clk 0 {vdd}

* in is analog ground plus the swept offset, out is held at analog ground
vdelta in agnd 0
vplain agnd plain_out 0
vstack agnd stack_out 0
vtswitch agnd tswitch_out 0
xplain in plain_out clk agnd vdd vss th_plain
xstack in stack_out clk agnd vdd vss th_stack
xtswitch in tswitch_out clk agnd vdd vss th_tswitch

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
dc vdelta -2m 2m 0.5m
wrdata ron.data v(in) i(vplain) i(vstack) i(vtswitch)
.endc
.end
