track-and-hold droop with the input moved to a rail in hold
vdd vdd 0 {vdd}
vss vss 0 0
vagnd agnd 0 {vdd/2}
vclk clk 0 pwl(0 {vdd} 2u {vdd} 2.0001u 0)

* held at vdd/4 and 3vdd/4, input to either rail once valid has passed
vin_low_vss in_low_vss 0 pwl(0 {vdd/4} {2u+valid} {vdd/4} {2.001u+valid} 0)
vin_low_vdd in_low_vdd 0 pwl(0 {vdd/4} {2u+valid} {vdd/4} {2.001u+valid} {vdd})
vin_high_vss in_high_vss 0 pwl(0 {3*vdd/4} {2u+valid} {3*vdd/4} {2.001u+valid} 0)
vin_high_vdd in_high_vdd 0 pwl(0 {3*vdd/4} {2u+valid} {3*vdd/4} {2.001u+valid} {vdd})
xlow_vss in_low_vss low_vss clk agnd vdd vss th_tswitch
xlow_vdd in_low_vdd low_vdd clk agnd vdd vss th_tswitch
xhigh_vss in_high_vss high_vss clk agnd vdd vss th_tswitch
xhigh_vdd in_high_vdd high_vdd clk agnd vdd vss th_tswitch

* the same four cases on the plain gate and on the stack
xplain_low_vss in_low_vss plain_low_vss clk agnd vdd vss th_plain
xplain_low_vdd in_low_vdd plain_low_vdd clk agnd vdd vss th_plain
xplain_high_vss in_high_vss plain_high_vss clk agnd vdd vss th_plain
xplain_high_vdd in_high_vdd plain_high_vdd clk agnd vdd vss th_plain
xstack_low_vss in_low_vss stack_low_vss clk agnd vdd vss th_stack
xstack_low_vdd in_low_vdd stack_low_vdd clk agnd vdd vss th_stack
xstack_high_vss in_high_vss stack_high_vss clk agnd vdd vss th_stack
xstack_high_vdd in_high_vdd stack_high_vdd clk agnd vdd vss th_stack

* input kept still, for the pedestal and as reference
vin_low in_low 0 {vdd/4}
vin_high in_high 0 {3*vdd/4}
xlow in_low low clk agnd vdd vss th_tswitch
xhigh in_high high clk agnd vdd vss th_tswitch

* sparse solver, about three times faster on the rc extraction
.option klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 1n 12.2u 0 10n
wrdata droop.data v(clk) v(in_low) v(in_high) v(low_vss) v(low_vdd) v(high_vss) v(high_vdd) v(low) v(high)
+ v(plain_low_vss) v(plain_low_vdd) v(plain_high_vss) v(plain_high_vdd)
+ v(stack_low_vss) v(stack_low_vdd) v(stack_high_vss) v(stack_high_vdd)
.endc
.end
