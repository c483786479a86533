* th_tswitch, extracted by Magic
.subckt th_tswitch in out clk agnd vdd vss
Rw0 out out__label8xt9 7.3
Rw1 out out__label8xt10 6.8
Rw2 out out__label8xt4 11.9
Rw3 out__label8xt4 out__label8xt3 2.6
X8 out__label8xt9 hold_side_n__label1xt9 mid__label0xt5 vss__label12xt24 sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.2u pre_layout=0
X50 out__label8xt10 hold_side_n__label1xt7 mid__label0xt7 vss__label12xt26 sg13_lv_nmos ad=90f pd=1.2u as=90f ps=1.2u w=0.15u l=0.2u pre_layout=0
X55 out__label8xt4 dummy_n out__label8xt3 vss__label12xt4 sg13_lv_nmos ad=0 pd=0 as=0 ps=0 w=0.15u l=0.2u pre_layout=0
.ends th_tswitch
