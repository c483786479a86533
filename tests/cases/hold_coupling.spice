.subckt coupled_hold in out clk vdd vss coupling=0
ehalf half vss vdd vss 0.5
strack in mid clk half ideal_switch
rtrack mid out 1k
chold out vss 1p
ccouple in out {coupling}
.model ideal_switch sw vt=0 vh=0 ron=1m roff=1e15
.ends coupled_hold

.subckt th_tswitch in out clk agnd vdd vss
xhold in out clk vdd vss coupled_hold coupling={coupling}
.ends th_tswitch

.subckt th_plain in out clk agnd vdd vss
xhold in out clk vdd vss coupled_hold coupling={coupling}
.ends th_plain

.subckt th_stack in out clk agnd vdd vss
xhold in out clk vdd vss coupled_hold coupling={coupling}
.ends th_stack
