track-and-hold droop with the input moved to a rail in hold
.param valid=3n
vdd vdd 0 {vdd}
vss vss 0 0
vagnd agnd 0 {vdd/2}
vclk clk 0 pwl(0 {vdd} 2u {vdd} 2.0001u 0)

* held at vdd/4 and 3vdd/4, input to either rail once valid has passed
vin1 in1 0 pwl(0 {vdd/4} {2u+valid} {vdd/4} {2.001u+valid} 0)
vin2 in2 0 pwl(0 {vdd/4} {2u+valid} {vdd/4} {2.001u+valid} {vdd})
vin3 in3 0 pwl(0 {3*vdd/4} {2u+valid} {3*vdd/4} {2.001u+valid} 0)
vin4 in4 0 pwl(0 {3*vdd/4} {2u+valid} {3*vdd/4} {2.001u+valid} {vdd})
xlow_vss in1 low_vss clk agnd vdd vss th_tswitch
xlow_vdd in2 low_vdd clk agnd vdd vss th_tswitch
xhigh_vss in3 high_vss clk agnd vdd vss th_tswitch
xhigh_vdd in4 high_vdd clk agnd vdd vss th_tswitch

* the same four cases on the plain gate and on the stack
xplain_low_vss in1 plain_low_vss clk agnd vdd vss th_plain
xplain_low_vdd in2 plain_low_vdd clk agnd vdd vss th_plain
xplain_high_vss in3 plain_high_vss clk agnd vdd vss th_plain
xplain_high_vdd in4 plain_high_vdd clk agnd vdd vss th_plain
xstack_low_vss in1 stack_low_vss clk agnd vdd vss th_stack
xstack_low_vdd in2 stack_low_vdd clk agnd vdd vss th_stack
xstack_high_vss in3 stack_high_vss clk agnd vdd vss th_stack
xstack_high_vdd in4 stack_high_vdd clk agnd vdd vss th_stack

* input kept still, for the pedestal and as reference
vin5 in5 0 {vdd/4}
vin6 in6 0 {3*vdd/4}
xlow in5 low clk agnd vdd vss th_tswitch
xhigh in6 high clk agnd vdd vss th_tswitch

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 1n 12.2u 0 10n
wrdata droop.data v(clk) v(in5) v(in6) v(low_vss) v(low_vdd) v(high_vss) v(high_vdd) v(low) v(high)
+ v(plain_low_vss) v(plain_low_vdd) v(plain_high_vss) v(plain_high_vdd)
+ v(stack_low_vss) v(stack_low_vdd) v(stack_high_vss) v(stack_high_vdd)
.endc
.end
