track-and-hold hold-node leakage with out at analog ground and the input swept in hold
vdd vdd 0 {vdd}
vss vss 0 0
vagnd agnd 0 {vdd/2}
vclk clk 0 0

* in = vdd * sweep, so the sweep runs from 0 to 1
vsweep sweep 0 0
bin in 0 v = v(sweep) * v(vdd)

* out forced to analog ground through each ammeter
vplain agnd plain_out 0
vtswitch agnd tswitch_out 0
xplain in plain_out clk agnd vdd vss th_plain
xtswitch in tswitch_out clk agnd vdd vss th_tswitch

* known 1e-14 S from the T-switch's out to vss, held at zero conductance by m=0 until the second sweep
rknown tswitch_out vss 1e14 m=0

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
* more iterations per sweep point, because at -40 C the sweeps fell back to transient operating points
option itl1=500 itl2=500
dc vsweep 0 1 0.025
wrdata leakage.data v(in) i(vplain) i(vtswitch)

* the same with the known conductance in, whose G times V the ammeter must show
alter rknown m=1
dc vsweep 0 1 0.025
wrdata leakage_known.data v(in) i(vplain) i(vtswitch)
.endc
.end
