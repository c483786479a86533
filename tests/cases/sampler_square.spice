* ideal sampler whose held value carries k (v - vdd/2)^2
.param k=0.01
.subckt th_tswitch in out clk agnd vdd vss
ehalf half vss vdd vss 0.5
strack in mid clk half ideal_switch
rtrack mid held 1k
chold held vss 1p
bout out vss v = v(held) + k * (v(held) - v(vdd) / 2) ** 2
.model ideal_switch sw vt=0 vh=0 ron=1m roff=1e15
.ends th_tswitch
