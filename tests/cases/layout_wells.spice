* pmos bodies on the rail and on two wells of their own, out of order
.subckt layout_wells in out mid clk clk_bar vdd vss
xn1 in clk mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp1 in clk_bar mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn2 mid clk out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp2 mid clk_bar out mid sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn3 mid clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp3 mid clk_bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xn4 out clk_bar out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp4 out clk out out sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xp5 mid clk_bar out mid sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xhold out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends layout_wells

* an nmos whose body is not the substrate
.subckt layout_two_substrates in out clk vdd vss
xn1 in clk out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn2 in clk out out sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp1 in clk out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xhold out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends layout_two_substrates
