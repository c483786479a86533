.subckt switch_resistor in out clk vdd vss resistance=1k
ehalf half vss vdd vss 0.5
strack in mid clk half ideal_switch
rtrack mid out {resistance}
chold out vss 1p
.model ideal_switch sw vt=0 vh=0 ron=1m roff=1e15
.ends switch_resistor

.param plain_resistance=1k stack_resistance=1k tswitch_resistance=1k

.subckt th_plain in out clk agnd vdd vss
xswitch in out clk vdd vss switch_resistor resistance={plain_resistance}
.ends th_plain

.subckt th_stack in out clk agnd vdd vss
xswitch in out clk vdd vss switch_resistor resistance={stack_resistance}
.ends th_stack

.subckt th_tswitch in out clk agnd vdd vss
xswitch in out clk vdd vss switch_resistor resistance={tswitch_resistance}
.ends th_tswitch
