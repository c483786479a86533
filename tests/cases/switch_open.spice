.subckt switch_resistor in out clk vdd vss
ehalf half vss vdd vss 0.5
strack in mid clk half ideal_switch
rtrack mid out 4k
chold out vss 1p
.model ideal_switch sw vt=0 vh=0 ron=1m roff=1e15
.ends switch_resistor

.subckt th_plain in out clk agnd vdd vss
xswitch in out clk vdd vss switch_resistor
.ends th_plain

.subckt th_stack in out clk agnd vdd vss
xswitch in out clk vdd vss switch_resistor
.ends th_stack

* nothing joins in to out
.subckt th_tswitch in out clk agnd vdd vss
chold out vss 1p
.ends th_tswitch
