track-and-hold on-resistance across the input range while tracking
.csparam vdd={vdd}
vdd vdd 0 {vdd}
vss vss 0 0
vagnd agnd 0 {vdd/2}
vclk clk 0 {vdd}

* out held at the level, in 1 mV above it and then below it
vlevel level 0 0
vdelta in level 1m
vplain level plain_out 0
vtswitch level tswitch_out 0
xplain in plain_out clk agnd vdd vss th_plain
xtswitch in tswitch_out clk agnd vdd vss th_tswitch

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
let top = vdd
let step = vdd / 40
dc vlevel 0 $&top $&step
wrdata ron_sweep_above.data v(level) i(vplain) i(vtswitch)

* back to the constants, where top and step were set
setplot const
alter vdelta dc = -1m
dc vlevel 0 $&top $&step
wrdata ron_sweep_below.data v(level) i(vplain) i(vtswitch)
.endc
.end
