.subckt th_tswitch in out clk agnd vdd vss
rwire in out 1
chold out vss 1p
.ends th_tswitch
