track-and-hold held error at nine still input levels
vdd vdd 0 {vdd}
vss vss 0 0
vagnd agnd 0 {vdd/2}
vclk clk 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)

* levels from vdd/4 to 3vdd/4 in steps of vdd/16
vlevel0 level0 0 {vdd/4+0*vdd/16}
vlevel1 level1 0 {vdd/4+1*vdd/16}
vlevel2 level2 0 {vdd/4+2*vdd/16}
vlevel3 level3 0 {vdd/4+3*vdd/16}
vlevel4 level4 0 {vdd/4+4*vdd/16}
vlevel5 level5 0 {vdd/4+5*vdd/16}
vlevel6 level6 0 {vdd/4+6*vdd/16}
vlevel7 level7 0 {vdd/4+7*vdd/16}
vlevel8 level8 0 {vdd/4+8*vdd/16}
xlevel0 level0 held0 clk agnd vdd vss th_tswitch
xlevel1 level1 held1 clk agnd vdd vss th_tswitch
xlevel2 level2 held2 clk agnd vdd vss th_tswitch
xlevel3 level3 held3 clk agnd vdd vss th_tswitch
xlevel4 level4 held4 clk agnd vdd vss th_tswitch
xlevel5 level5 held5 clk agnd vdd vss th_tswitch
xlevel6 level6 held6 clk agnd vdd vss th_tswitch
xlevel7 level7 held7 clk agnd vdd vss th_tswitch
xlevel8 level8 held8 clk agnd vdd vss th_tswitch
* sparse solver, about three times faster on the rc extraction
.option klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 1n 1.2u 0 1n
wrdata held_error.data v(clk) v(level0) v(held0) v(level1) v(held1) v(level2) v(held2) v(level3) v(held3) v(level4) v(held4) v(level5) v(held5) v(level6) v(held6) v(level7) v(held7) v(level8) v(held8)
.endc
.end
