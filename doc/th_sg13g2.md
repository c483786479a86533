# th_tswitch on SG13G2

The SG13G2 block is the circuit of the SKY130 block (th_tswitch: track-and-hold with the analog T-switch) drawn with sg13_lv_nmos and sg13_lv_pmos at 1.2 V and a 1 pF cap_cmim hold capacitor. Its templates, phase generator, benches and comparison cells (th_plain, th_stack) are those of the SKY130 block, whose description covers the circuit, the phases and the benches. Three things differ in the circuit. The hold-side pmos sits in an n-well of its own tied to mid, and the pmos dummy in one tied to out. The input-side gate's fingers are three times as wide as the hold-side gate's, and the plain gate of th_plain is sized for the resulting series conductance. The sizes, the kit file of the layout script, the input's valid time and the settling_target limit differ as well, and the configuration adds one row for the slow and cold crossing.

## Ports

| port | direction | function |
|---|---|---|
| in | input | analog input, VDD/4 to 3VDD/4 while tracking, anywhere between the rails in hold |
| out | output | hold node, top plate of the hold capacitor |
| clk | input | sample clock, high to track |
| agnd | input | analog ground, VDD/2, whose currents are given under Results |
| vdd, vss | supply | 1.2 V |

The input must stay at the value to be held for 4 ns after clk falls (t_valid, benches/valid_sg13g2.sp). On the extracted block the input_valid row, which moves the input to a rail exactly then, read at most 0.016 mV (results below). The hold delay of the phases bench (10 % to 90 % of the whole edge) is 3.26 ns at ss.

## Devices

The sizes are the sizer's (`make size KIT=sg13g2`, sizer description, section SG13G2).

| device | type | fingers per type | body n / p | finger n / p (W/L, um) |
|---|---|---|---|---|
| input-side gate, in to mid | sg13_lv_nmos, sg13_lv_pmos | 4 | vss / vdd | 0.45/0.2, 0.45/0.2 |
| hold-side gate, mid to out | same | 4 | vss / mid | 0.15/0.2, 0.15/0.2 |
| shunt, mid to agnd | same | 1 | vss / vdd | 0.15/0.2, 0.15/0.2 |
| dummy, source and drain on out | same | 2 | vss / out | 0.15/0.2, 0.15/0.2 |
| plain gate of th_plain | same | 2 | vss / vdd | 0.28/0.2, 0.40/0.2 |
| hold capacitor | cap_cmim | 25.8 x 25.8 um | | |

The phase generator uses 0.3/0.13 um nmos and 0.6/0.13 um pmos inverters, 1.2 um pmos in the NOR gates, 0.15/2 um delay inverters and hold-side drivers 0.43 um long. th_plain keeps every body on a rail, and its dummy is one finger of its gate. th_stack has the series gates and bodies of th_tswitch, so that it still differs from it only in the shunt.

The bodies come from the kit description (maktee::kits::bodies), which the netlist writer puts into the templates. At the leakage row's condition, out and mid both sit at analog ground, so the junctions of the hold-side pmos on out carry no bias, and the dummy's junctions carry none at any time. In hold, out stays within VDD/4 of mid. Above analog ground the hold-side pmos's p+ on out is therefore forward-biased into the mid well by up to VDD/4 (0.33 V at ff), and that current discharges out. By the sizer's relations at ff it is 52 of the 62 pA that leave out held at 3VDD/4 (sizer description, section Bodies). Below analog ground the junction is reversed, so the error is one-sided and bends the held sine as well as drooping it.

The input-side gate carries no junction on the hold node. Its drains sit on in and mid, and in hold mid is shunted to analog ground, so its width costs neither droop nor leakage ratio. Three times the hold-side width lowers the series resistance where both devices are weakest, near VDD/2 at ss and -40 C, which is what limited the sndr_cold row (56.75 dB on the former block). The stiffer mid also takes more of the hold-side gate's channel charge at the hold edge. With the former 0.15/0.4 um fingers the held error's bow fell from 0.19 to 0.25 mV to 0.15 to 0.18 mV (build/x17/sign1), and with the sizer's 0.2 um pmos fingers it is 0.10 to 0.13 mV (results below).

Because the hold-side pmos has no body effect while tracking and the input-side gate is wider, th_plain's gate cannot be half a series gate. Its finger widths are those whose two fingers per type carry the conductance of that type's two series gates in series at VDD/2 and tt, from the device tables, the pmos on mid from on_resistance_tied (char/README.md). The equal_conductance row reads 0.94 to 0.99 on the extraction.

## Layout

The layout script draws the cells with Magic's SG13G2 device generators one metal above the SKY130 roles, because the device contacts land on Metal1 (layout/README.md). The MIM lies over the device rows with its bottom plate on Metal5 and its top plate on TopMetal1.

The hold-side pmos fingers form one run in an n-well on mid and the dummy pmos fingers one in an n-well on out, at the end of the switch row. Each well is 1.8 um (NW.b1) from the other and from the vdd wells, stops 1.8 um short of the vdd rail's well, and is tapped by a strip of ntap between the pmos row and the rail. The strip joins its net through a column of a hold-side finger's mid terminal or a dummy finger's out terminal. The slice that holds them is taller by the gap and the strip, which the plate's height already allows. On this kit one blank track separates a track of mid or out from a track of a hold-side, input-side or shunt phase that runs beside it, and the columns of the switch slots stand 0.6 um from their gate columns. Without these two rules the extracted block missed the sndr row at every corner (58.73 dB at worst, see Rejected routes).

| block | width x height | area |
|---|---|---|
| th_tswitch | 36.05 x 27.00 um | 973.5 um2 |
| th_plain | 30.47 x 27.00 um | 822.7 um2 |
| th_stack | 36.73 x 27.00 um | 991.7 um2 |

th_tswitch meets the specification's stretch goal of 1000 um2.

## Results

The figures below come from `signoff run signoff/th_sg13g2.toml -j 6` on an eight-core machine, on the working tree that became the commit of this change (build/x17/sign3), which ended SIGNOFF OPEN with only the half_series_width_tracking fault open. An earlier run on the same sizes (build/x17/sign2), with settling_target still at 265 ns, gave the same figures to the last digit. The runs are at 85 C and the corners of the specification, on the layout extracted with wiring resistance and capacitance. DRC, LVS and extraction pass for the three cells. Each figure is the worst of its bench at that corner.

| row | limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| tracking and settling_target, settle_ns | at most 1000 ns (tracking) and 157 ns (settling_target) | 71.9 | 125.3 | 44.9 | 81.7 | 94.2 |
| droop, droop_mv | at most 1 mV | 0.281 | 0.141 | 0.609 | 0.247 | 0.168 |
| input_valid, input_move_mv | at most 0.25 mV | 0.012 | 0.010 | 0.016 | 0.011 | 0.011 |
| nonoverlap, nonoverlap_ns | at least 1 ns | 5.87 | 8.50 | 4.48 | 6.70 | 7.15 |
| leakage_ratio, ratio | at least 20 | 3766 | 435.3 | 1817 | 1821 | 3864 |
| leakage_floor, floor_margin | at least 10 | 14.4 | 13.5 | 195.1 | 41.5 | 40.6 |
| equal_conductance, ratio | 0.9 to 1.1 | 0.971 | 0.961 | 0.990 | 0.955 | 0.937 |
| stack_conductance, stack_ratio | 0.99 to 1.01 | 0.9999 | 1.0000 | 0.9998 | 0.9999 | 0.9999 |
| sndr, sndr_db | at least 60 dB | 65.76 | 65.91 | 64.70 | 65.81 | 66.02 |
| held_error_bow_mv (printed) | | 0.101 | 0.132 | 0.095 | 0.109 | 0.103 |
| predicted_sndr_db (printed) | | 70.14 | 68.36 | 73.77 | 69.42 | 68.77 |
| pedestal_mv (printed) | | -3.00 | -2.51 | -3.58 | -2.69 | -2.73 |
| hold_delay_ns (printed) | | 2.29 | 3.26 | 1.75 | 2.71 | 2.70 |

Under mismatch at tt (sndr_mismatch, at least 60 dB) the eight seeds read 66.22, 65.27, 65.71, 65.80, 65.74, 65.98, 66.18 and 65.10 dB. The project row sndr_cold, the sndr row at ss and -40 C, read 61.72 dB. The thinnest margins of the block are now sndr_cold (1.7 dB) and leakage_floor at ss and tt (13.5 and 14.4 against 10).

The leakage bench reads its floor from the known conductance that its second sweep adds on out (the SKY130 description, section Benches), because ngspice applies no gmin inside the OSDI PSP devices. On the rc extraction the shift read 6.22 fA at tt against the 6.0 fA that 1e-14 S carries at 0.6 V. On the schematic the ammeter reads these currents in steps of 2^-49 A (1.78 fA), which is why the post allows 40 %. The T-switch's own current is below 0.1 pA at tt and ss, because at the row's condition neither the hold-side gate nor any junction on out carries bias, so floor_margin there is below 15. It is mostly the gate current of the dummies, which grows with the finger area, and the former block's 0.4 um pmos fingers read 17.4 at tt.

The settling_target limit is 1.25 times the worst settling above (125.3 ns at ss). With the hold-side gate at half width (the half_series_width fault) the block settled in 199.8 ns at ss, 148.8 at fs, 128.4 at sf, 113.2 at tt and 69.7 at ff in the same run, so it fails settling_target at ss and fs while the tracking row's 1000 ns cannot catch it (section Half-width fault). The shunt_on_sample_clock fault drooped 5.13 mV at tt, 0.29 at ss, 48.7 at ff, 1.83 at sf and 13.5 at fs, and fails the droop row.

The kT/C noise of the hold capacitor at 85 C (67 uV rms on the 1.1 pF of the wcs corner) alone allows 69.1 dB for the sndr row's sine at 1.08 V. Added to the 65.91 dB at ss it gives about 64.2 dB.

The comparison figures come from the same run.

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| tswitch_pa | 0.090 | 0.072 | 1.299 | 0.221 | 0.217 |
| plain_pa | 338 | 31.2 | 2360 | 403 | 836 |
| stack_pa | 615 | 71.5 | 3411 | 319 | 1160 |
| plain_droop_mv | 4.08 | 0.338 | 31.1 | 4.21 | 9.92 |
| stack_droop_mv | 5.18 | 0.325 | 50.8 | 2.38 | 13.99 |
| plain_kohm | 7.45 | 21.81 | 3.97 | 12.25 | 9.50 |
| tswitch_kohm | 7.23 | 20.96 | 3.93 | 11.70 | 8.90 |

th_stack leaks far more than th_tswitch, because its mid floats in hold and follows the input towards a rail, which forward-biases the hold-side pmos's junction on out into the mid well by up to VDD/2. The tie to mid needs the shunt.

Magic's resistance extraction writes zero junction area and perimeter on one side of each dummy finger here too, and bin/junction_check (the SKY130 description, section Results) runs on this block in CI. Its run on the same tree (`tclsh bin/junction_check th_sg13g2`, build/junction/th_sg13g2) filled 10 terminals and met every row: droop 0.281, 0.141, 0.609, 0.247 and 0.168 mV, a leakage ratio of 4192, 393.9, 1830, 1757 and 4016 and a floor_margin of 13.0, 14.9, 193.6, 43.0 and 39.1 at tt, ss, ff, sf and fs. Each filled terminal takes the 0.1005 um2 that the finger's other terminal carries, which is the diffusion drawn in the GDS (a 0.3 x 0.3 um contact pad and a 0.07 um neck beside the 0.15 um gate).

The currents of the agnd port come from `signoff sim signoff/th_sg13g2.toml agnd` on the working tree of this change (after commit 215640d), with the block built by `make layout KIT=sg13g2`, on the rc extraction at 85 C. The bench is the SKY130 block's (section Benches there), and its stretch rows print the figures below.

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| agnd_sink_ua | 11.5 | 6.81 | 19.1 | 8.96 | 7.96 |
| agnd_source_ua | 27.0 | 16.0 | 41.1 | 19.9 | 21.0 |
| agnd_charge_fc | 17.9 | 16.3 | 19.5 | 16.3 | 16.1 |
| agnd_average_na | 2.07 | 1.07 | 7.07 | 1.53 | 3.20 |
| agnd_hold_na | 1.13 | 0.122 | 6.53 | 0.895 | 2.51 |

The edge moves about 18 fC, the capacitance of mid times VDD/2, and agnd sources more than it sinks, because the copy with the input at VSS moves the larger charge at every corner. The hold current is the leakage of the input-side gate from the rail, far below SKY130's as plain_pa is, and at ff it flows out of agnd, through the input-side nmos to the input at VSS.

## Open rows

| row | figure | reason |
|---|---|---|
| faults:half_series_width_tracking | 199.8 ns at ss | the tracking row's 1000 ns cannot catch the half-width gate without a slower block (section Half-width fault), so half_series_width fails settling_target instead |

## Rejected routes

| route | figure | why it was left |
|---|---|---|
| input-side gate as wide as the hold-side gate (the former block, pmos 0.15/0.4 um) | sndr_cold 56.75 dB, sndr 60.44 dB at ss (rc extraction, commit 1cef50d) | the series path is weakest near VDD/2 at 1.08 V and -40 C, and the 1 us track did not settle the step from the previous sample |
| input-side gate twice as wide | sndr_cold 62.24 dB on the schematic, against 64.15 dB at three times | less margin for the same cost |
| only the input-side nmos three or six times as wide | sndr_cold 60.65 and 62.51 dB on the schematic | the pmos half carries much of the current near VDD/2 at -40 C |
| nmos fingers 0.15/0.13 um | sndr_cold 48.06 dB on the schematic (former block) | the short nmos has the higher threshold at ss, and its series path read 286 kOhm at -40 C |
| input-side gate three times as wide, pmos 0.15/0.4 um (the hand sizes of this change) | every row met on the rc extraction (build/x17/sign1): sndr 62.33 dB at ff, sndr_cold 61.25 dB, leakage_floor 17.4 | 0.4 um is no length of the device tables, so the sizer cannot write it, and its own 0.2 um fingers gave 2.4 dB more sndr and 0.5 dB more sndr_cold |
| pmos fingers 0.15/0.13 um with the input side three times as wide (the sizer's choice without the cold corner) | sndr_cold 60.65 dB on the schematic, where the 0.2 um fingers read 64.47 dB | the rc extraction reads about 3 dB below the schematic at ss and -40 C, so the row would miss; the sizer's specification now holds ss_cold |
| every body on a rail (the former block) | leakage ratio 5.53 at ss on the extraction (commit 4f9b58b) | The T-switch's current at ss was the gate-edge part of the p+ junctions on out, 0.33 to 0.48 pA per 0.15 um edge, which grows with the pmos width as the plain gate's channel current grows with the nmos width. A ratio of 20 would need a width ratio W_n/W_p near 8, where the dummy nmos's gate current breaks the droop row at ff (design review, finding 16). The sizer's scan of every size that met droop and sndr reached 5.2. |
| pmos dummy on mid | droop 1.20 mV at ff on the schematic with 0.13 um pmos fingers, 1.18 mV on the rc extraction with 0.4 um fingers | the dummy's junctions and its inverted channel on out are forward-biased into the mid well at 3VDD/4 |
| pmos dummy on vdd | leakage ratio 11.3 at ss on the schematic with 0.13 um pmos fingers | the dummy's junctions on out carry VDD/2 of reverse bias at the leakage row's condition |
| pmos fingers 0.13 um long, plain gate of half a series gate's width (former block) | equal_conductance 0.854 at ss, 0.918 at ff on the schematic | the hold-side pmos has no body effect, so the series path is stronger than the plain gate |
| nmos fingers 0.3/0.2 um with 0.13 um pmos (former block) | equal_conductance 0.875 at sf, droop 0.83 mV at ff on the schematic | the nmos share grows too little, and the dummy nmos's gate current grows with its area |
| pmos fingers 0.3 to 0.36 um long (former block) | equal_conductance 0.897 at ss (0.3 um, schematic); 0.907 at ss and sndr 61.04 dB at worst (0.35 um, rc extraction) | below 0.3 um the row misses, and from 0.3 to 0.36 um the layout script's transistor cell breaks M1.b between the gate's Metal1 pad and a source or drain pad |
| pmos fingers 0.5 um long (former block) | sndr 61.90 dB at ff on the schematic | more pmos channel charge, for no need of the row |
| layout without the quiet-net rules | sndr 58.73 dB at tt, 58.44 dB under mismatch, held_error_sndr 60.60 dB at worst (rc extraction, 0.4 um pmos) | hold_side_n and hold_side_p coupled 3.7 and 2.2 fF onto mid, which reaches out through the hold-side gate while it turns off; with those couplings taken out of the extracted netlist by hand the bow fell from 0.296 to 0.104 mV at tt |
| an isolated p-well for the hold-side nmos | not drawn | design review, finding 15 |

The schematic figures come from `signoff sim --schematic` on copies of the configuration pointing at netlists of the named sizes, and the extraction figures from `signoff sim` or `signoff run` on layouts built the same way from the working tree after commit 4f9b58b (the former block) or after commit 1cef50d (this change, build/x17). None of these runs is part of the project's record beyond the figures above.

## Droop and forward current

The droop row holds with 0.609 mV at ff, where the bcs capacitor corner gives about 0.9 pF and the budget of 1 mV over 9.9 us is about 91 pA. Held at 3VDD/4 the droop corresponds to about 55 pA out of the hold node, most of it the forward current of the hold-side pmos's junction on out. Held at VDD/4 the droop is 0.318 mV the other way, from the gate current of the dummy nmos, whose channel is on in hold. The sizer predicted 0.681 mV at 3VDD/4 for these sizes, against 0.657 mV on the schematic (`signoff sim --schematic` on a copy with the same switch fingers and a plain gate of 0.28/0.25 um, build/x17/szp02f) and 0.609 mV on the extraction. The width of the input-side gate does not enter the droop, which read 0.664 mV at ff on the former fingers with the input side three times as wide (build/x17/sign1) against 0.667 mV without.

## Half-width fault

The half_series_width fault keeps two of the four hold-side fingers per type. With R_in and R_h the resistances of the input-side and hold-side gates, it multiplies the series resistance by (R_in + 2 R_h) / (R_in + R_h), which stays below 2 however the two gates are sized. The tracking row (1000 ns) therefore fails under the fault only if the healthy block settles in more than 1000 ns over that ratio, so above 500 ns even with an ideal input-side gate. The sndr rows need the same path to settle the step from the previous sample within the 1 us track, and the settling grows faster than the SNDR margin as the path slows. The row is out of reach without weakening the block, and settling_target (1.25 times the healthy settling) catches the fault instead. The three attempts below were run on the rc extraction with `signoff sim` on layouts built from copies of the sizes (build/x17h), the faulted ones with the fault's patch applied to a copy of the templates.

| attempt | sizes changed | healthy settle_ns at ss | faulted settle_ns at ss | ratio | tracking fails | other rows |
|---|---|---|---|---|---|---|
| 1 | input-side gate three times as wide (hand sizes, pmos 0.4 um) | 212.2 | 350.8 | 1.65 | no | every row met |
| 2 | input-side gate six times as wide | 185.1 | 323.8 | 1.75 | no | equal_conductance 0.80 to 0.84 with the plain gate left at 0.3 um |
| 3 | every finger longer, nmos 0.5 um, pmos 1.5 um | 622.6 | 1055.9 | 1.70 | yes | sndr 59.1, 58.0 and 58.1 dB at tt, ss and sf, 57.7 dB at ss and -40 C, droop 2.44 mV at ff, equal_conductance 1.15 to 1.21 |

The block as signed off settles in 125.3 ns at ss, and 199.8 ns with the fault (ratio 1.59). Attempt 3 shows the cost of a block slow enough for the row. In the pmos length scan before it (nmos 0.5 um, track only at ss) the healthy block settled in 248.7, 440.3, 514.2, 586.8, 622.6 and 658.4 ns at pmos lengths of 0.5, 1.0, 1.2, 1.4, 1.5 and 1.6 um, and the faulted one crossed 1000 ns only at 1.5 um.

## Crossings

The crossing study of the SKY130 block (the SKY130 description, section Crossings) runs on this block with `make crossings KIT=sg13g2` and writes the table "th_tswitch at the crossings on SG13G2". Its crossings are tt at 27 C, ss at 1.08 V and -40 C, ff at 1.08 V and 85 C, ff at 1.32 V and -40 C, and ss with the bcs resistor and capacitor corner and ff with the wcs one, both at 85 C. The configuration's rows sndr_cold and leakage_ratio_cold add a sndr and a leakage run at -40 C to the crossings that do not set the temperature, which the tool leaves out of the table.

The figures below come from `make crossings KIT=sg13g2 JOBS=3` (twelve runs in 669 s on three cores of a machine shared with the SKY130 study) on the working tree after commit 9948487, with the block rebuilt by that command from the sizer's sizes. Each is the worst over the crossings at which its row is judged.

| row | figure | limit | worst over the crossings |
|---|---|---|---|
| tracking and settling_target | settle_ns | at most 1000 ns and 157 ns | 112.0 ns at ss, -40 C |
| droop | droop_mv | at most 1 mV | 0.507 mV at ff with the wcs passives |
| input_valid | input_move_mv | at most 0.25 mV | 0.015 mV at ff, -40 C |
| nonoverlap | nonoverlap_ns | at least 1 ns | 3.08 ns at ff, -40 C |
| sndr | sndr_db | at least 60 dB | 61.72 dB at ss, -40 C |
| leakage_ratio | ratio | at least 20 | 7.65 at ff, -40 C (missed, kept as row leakage_ratio_cold) |
| leakage_floor | floor_margin | at least 10 | 13.46 at ss with the bcs passives |
| held_error_bow (printed) | held_error_bow_mv | | 0.212 mV at ss, -40 C |
| held_error_sndr (printed) | predicted_sndr_db | | 65.44 dB at ss, -40 C |
| droop_plain (printed) | plain_droop_mv | | 27.98 mV at ff, 1.08 V |
| droop_stack (printed) | stack_droop_mv | | 42.14 mV at ff with the wcs passives |
| leakage_stack (printed) | stack_pa | | 3411 pA at ff with the wcs passives |

The tool reports no failure, and one figure missed and kept as a row. At ff and -40 C the T-switch's current reads 0.481 pA, 72 times the floor, so the leakage ratio is a reading there, and it is 7.65 against the limit of 20. That figure alone is the project row leakage_ratio_cold of the configuration, the leakage_ratio row at ff and -40 C, which the sign-off run judges and signoff/pending holds open with its reason. From ff at 85 C to ff at -40 C the current of th_plain fell from 2360 to 3.68 pA and that of th_tswitch only from 1.30 to 0.481 pA. At ss and -40 C the T-switch's current is 0.0011 pA, a fifth of the floor, and no ratio is formed.

The T-switch's 0.481 pA does not move with the input. One operating point of the ff and -40 C leakage deck at in = 0, with a 0 V source in each device terminal on out (a copy of the crossing's run folder in build/x18, not committed), split it into 0.92 pA into out from the two nmos dummies and 0.18 pA from the four hold-side pmos fingers, against 0.50 pA out of it through the two pmos dummies and 0.12 pA through the four hold-side nmos fingers. Both the drain and the source of a dummy sit on out, so its current is the gate current: in hold the dummies are on, with half the supply across the oxide. The T-switch takes the bias off the hold-side channel, not off any oxide, and the dummies are sized to cancel the hold-side gate's charge, so no change has been tried yet.

On the rc extraction the stack_leakage sweeps fell back to a transient operating point at 2 of the 41 inputs at tt and 27 C, 27 at ss and -40 C and 5 at ff and -40 C, and read 2352, 26096 and 95291 pA, where the points beside them read about 0.1 pA. The schematic runs of those crossings found a DC point at every input and read 30.4, 0.0067 and 0.62 pA, which the table gives. Where both read, the schematic and the rc extraction agree within 5 % (2332 against 2454 pA at ff and 1.08 V, 70.8 against 71.5 pA at ss with the bcs passives, 3305 against 3411 pA at ff with the wcs ones). th_stack's mid floats in hold, and on the rc extraction it is 21 nodes joined by resistors of 1.5 Ohm to 2.3 kOhm, while every path out of it is below a picosiemens. Trials on copies of the decks (build/x18) still left points up to tens of nanoamperes off: at tt and 27 C and at ss and -40 C with abstol of 1e-16 A and vntol of 1e-9 V, rshunt of 1e15 Ohm, pivrel of 0.5, or ngspice's transient operating point run for 1e5 s; at tt and 27 C alone with a step of 0.005 of the supply, rshunt of 1e14 or 1e16 Ohm; and, in the first run of the study, at ss and ff at -40 C with 5000 iterations per operating point. rshunt of 1e14 Ohm found every point at ss and -40 C, where it read a flat 0.13 pA that the added conductance alone carries, and gmin of 1e-12 S found every point at tt and 27 C with a floor of 16 pA.

The held_error deck was also run once with 33 levels from VDD/4 to 3VDD/4 at the five corners, in a copy whose deck and post script differed only in the level count (build/x17/sweep33). The curve was smooth between the nine levels (no second difference above 0.010 mV), and its bow read 0.104, 0.145, 0.113, 0.128 and 0.105 mV at tt, ss, ff, sf and fs against 0.101, 0.132, 0.095, 0.109 and 0.103 mV from nine levels. The SNDR predicted from 33 levels was 69.89, 68.02, 73.46, 69.15 and 68.50 dB, so the nine-level figure reads 0.25 to 0.34 dB high.
