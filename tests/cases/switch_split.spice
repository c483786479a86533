.subckt th_tswitch in out clk agnd vdd vss
btrack in out i = v(clk) > v(vdd)/2 ? (v(in) > v(out) ? v(in,out)/{r_up} : v(in,out)/{r_down}) : 0
chold out vss 1p
.ends th_tswitch
