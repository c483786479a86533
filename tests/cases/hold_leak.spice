.subckt th_tswitch in out clk agnd vdd vss
ehalf half vss vdd vss 0.5
strack in mid clk half ideal_switch
rtrack mid out 1k
chold out vss 1p

* current into the held node by case, held level first and then input rail
bleak vss out i = v(clk) > v(vdd)/2 ? 0 :
+ v(out) < v(vdd)/2 ? (v(in) < v(vdd)/2 ? {leak_low_vss} : {leak_low_vdd}) :
+ (v(in) < v(vdd)/2 ? {leak_high_vss} : {leak_high_vdd})

.model ideal_switch sw vt=0 vh=0 ron=1m roff=1e15
.ends th_tswitch
