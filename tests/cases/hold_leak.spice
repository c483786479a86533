.subckt leaky_hold in out clk vdd vss low_vss=0 low_vdd=0 high_vss=0 high_vdd=0
ehalf half vss vdd vss 0.5
strack in mid clk half ideal_switch
rtrack mid out 1k
chold out vss 1p

* current into the held node by case, held level first and then input rail
bleak vss out i = v(clk) > v(vdd)/2 ? 0 :
+ v(out) < v(vdd)/2 ? (v(in) < v(vdd)/2 ? {low_vss} : {low_vdd}) :
+ (v(in) < v(vdd)/2 ? {high_vss} : {high_vdd})

.model ideal_switch sw vt=0 vh=0 ron=1m roff=1e15
.ends leaky_hold

.param leak_low_vss=0 leak_low_vdd=0 leak_high_vss=0 leak_high_vdd=0
.param plain_leak_low_vss=0 plain_leak_low_vdd=0 plain_leak_high_vss=0 plain_leak_high_vdd=0
.param stack_leak_low_vss=0 stack_leak_low_vdd=0 stack_leak_high_vss=0 stack_leak_high_vdd=0

.subckt th_tswitch in out clk agnd vdd vss
xhold in out clk vdd vss leaky_hold
+ low_vss={leak_low_vss} low_vdd={leak_low_vdd} high_vss={leak_high_vss} high_vdd={leak_high_vdd}
.ends th_tswitch

.subckt th_plain in out clk agnd vdd vss
xhold in out clk vdd vss leaky_hold
+ low_vss={plain_leak_low_vss} low_vdd={plain_leak_low_vdd}
+ high_vss={plain_leak_high_vss} high_vdd={plain_leak_high_vdd}
.ends th_plain

.subckt th_stack in out clk agnd vdd vss
xhold in out clk vdd vss leaky_hold
+ low_vss={stack_leak_low_vss} low_vdd={stack_leak_low_vdd}
+ high_vss={stack_leak_high_vss} high_vdd={stack_leak_high_vdd}
.ends th_stack
