* th_tswitch, extracted by Magic
.subckt th_tswitch in out clk agnd vdd vss
Rw0 out out__label8xt2 12.5
Rw1 out out__label8xn0 4.1
Rw2 out__label8xn0 out__label8xt9 10.1
Rw3 out__label8xn0 out__label8xt8 9.7
Rw4 out out__label8xt16 1.0
X9 out__label8xt2 hold_side_n__label1xt8 mid__label0xt4 vss__label11xt32 sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.3
X39 out__label8xt9 dummy_n out__label8xt8 vss__label11xt13 sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0 ps=0 w=0.42 l=0.3
X55 out__label8xt16 vss__label11xt30 sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
C0 out vss 1.2f
.ends th_tswitch
