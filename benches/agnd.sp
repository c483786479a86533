track-and-hold analog ground current at the hold edge with the input at either rail
.param track=1u hold=10u lead=50n
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pwl(0 {vdd} {lead} {vdd} {lead+0.1n} 0 {lead+hold} 0 {lead+hold+0.1n} {vdd}
+ {lead+hold+track} {vdd} {lead+hold+track+0.1n} 0)

* input at either rail throughout, so mid swings by VDD/2 when the shunt closes
vin_rail_vdd in_rail_vdd 0 {vdd}
vin_rail_vss in_rail_vss 0 0

* held at 3vdd/4 and vdd/4, input to the near rail once valid has passed and back when tracking starts
vin_high_vdd in_high_vdd 0 pwl(0 {3*vdd/4} {lead+valid} {3*vdd/4} {lead+valid+1n} {vdd}
+ {lead+hold} {vdd} {lead+hold+1n} {3*vdd/4})
vin_low_vss in_low_vss 0 pwl(0 {vdd/4} {lead+valid} {vdd/4} {lead+valid+1n} 0
+ {lead+hold} 0 {lead+hold+1n} {vdd/4})

* Each copy has an analog ground source of its own, read as its ammeter, positive when agnd sinks.
* A 0 V ammeter in series with one shared source stalled KLU (timestep too small on mid at 0.45 ps).
vsink_rail_vdd agnd_rail_vdd 0 {vdd/2}
vsink_rail_vss agnd_rail_vss 0 {vdd/2}
vsink_high_vdd agnd_high_vdd 0 {vdd/2}
vsink_low_vss agnd_low_vss 0 {vdd/2}
xrail_vdd in_rail_vdd out_rail_vdd clk agnd_rail_vdd vdd vss th_tswitch
xrail_vss in_rail_vss out_rail_vss clk agnd_rail_vss vdd vss th_tswitch
xhigh_vdd in_high_vdd out_high_vdd clk agnd_high_vdd vdd vss th_tswitch
xlow_vss in_low_vss out_low_vss clk agnd_low_vss vdd vss th_tswitch
* sparse solver, about three times faster on the rc extraction
.option klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
* the hold edge in 10 ps steps for the peaks, then one whole period of the sndr bench's clock
tran 0.01n 150n 0 0.01n
wrdata agnd_edge.data v(clk) i(vsink_rail_vdd) i(vsink_rail_vss) i(vsink_high_vdd) i(vsink_low_vss)
tran 1n 11.2u 0 10n
wrdata agnd_period.data v(clk) i(vsink_rail_vdd) i(vsink_rail_vss) i(vsink_high_vdd) i(vsink_low_vss)
.endc
.end
