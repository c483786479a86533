.param plain_base=1k plain_rise=0 tswitch_base=1k tswitch_rise=0

* resistance base times (1 + rise times the level), the level being out
.subckt th_plain in out clk agnd vdd vss
bswitch in out i = v(in, out) / ({plain_base} * (1 + {plain_rise} * v(out)))
.ends th_plain

.subckt th_tswitch in out clk agnd vdd vss
bswitch in out i = v(in, out) / ({tswitch_base} * (1 + {tswitch_rise} * v(out)))
.ends th_tswitch
