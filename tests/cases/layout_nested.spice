* two switches in series under one instance, for the layout reader
.subckt layout_switch a b gate gate_bar vdd vss
xn a gate b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp a gate_bar b vdd sky130_fd_pr__pfet_01v8
+ w=1u l=150n m=2 $ two fingers side by side
.ends layout_switch

.subckt layout_pair in out clk clk_bar vdd vss length=0.15
xfirst in mid clk clk_bar vdd vss layout_switch
xsecond mid out clk clk_bar vdd vss layout_switch
.ends layout_pair

.subckt layout_nested in out clk clk_bar vdd vss
xpair in out clk clk_bar vdd vss layout_pair
xhold out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends layout_nested
