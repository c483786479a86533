.subckt th_tswitch in out clk agnd vdd vss
ehalf half vss vdd vss 0.5
strack in mid clk half ideal_switch
rtrack mid out 1k
chold out vss 1p
ccouple in out {coupling}
.model ideal_switch sw vt=0 vh=0 ron=1m roff=1e15
.ends th_tswitch
