.param c_mid=10f r_shunt=100k r_leak=90meg

* mid follows the input while clk is high and is shunted to agnd through r_shunt while it is low
.subckt th_tswitch in out clk agnd vdd vss
ehalf half vss vdd vss 0.5
strack in mid clk half switch_model
sshunt mid shunt half clk switch_model
rshunt shunt agnd {r_shunt}
rleak in mid {r_leak}
cmid mid vss {c_mid}
chold out vss 1p
rout out vss 1meg
.model switch_model sw vt=0.18 vh=0 ron=1m roff=1e15
.ends th_tswitch
