.subckt leaky_out in out vdd vss at_vss=0 at_vdd=0
* current into out, linear in the input between its values at in = vss and in = vdd
bleak vss out i = {at_vss} + ({at_vdd} - {at_vss}) * v(in, vss) / v(vdd, vss)
.ends leaky_out

.param plain_at_vss=0 plain_at_vdd=0
.param stack_at_vss=0 stack_at_vdd=0
.param tswitch_at_vss=0 tswitch_at_vdd=0

.subckt th_plain in out clk agnd vdd vss
xleak in out vdd vss leaky_out
+ at_vss={plain_at_vss} at_vdd={plain_at_vdd}
.ends th_plain

.subckt th_stack in out clk agnd vdd vss
xleak in out vdd vss leaky_out
+ at_vss={stack_at_vss} at_vdd={stack_at_vdd}
.ends th_stack

.subckt th_tswitch in out clk agnd vdd vss
xleak in out vdd vss leaky_out
+ at_vss={tswitch_at_vss} at_vdd={tswitch_at_vdd}
.ends th_tswitch
