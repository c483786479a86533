.subckt th_tswitch in out clk agnd vdd vss
rtrack in out no_such_value
chold out vss 1p
.ends th_tswitch
