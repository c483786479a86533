# Sizer

The sizer chooses the unit finger of the T-switch from a written specification and the device tables of char/. It is Tcl in the maktee package (maktee/sizer.tcl) and runs no simulator. `make size` runs bin/size on sizing/th_KIT.tcl and writes build/KIT/sizer/sizes.tcl with a report beside it (build/KIT/sizer/sizes.txt) that gives every figure at every corner. The netlist writer and the layout script read build/KIT/sizes.tcl, a copy of the sizer's file, and both kits are built from it. The sizes file names its generator in its first line. `tclsh bin/size SPECIFICATION -check SIZES` prints the same report for the unit finger of a sizes file and writes nothing. It leaves out the settling when a finger length is not a length of the tables.

The sizer picks the width and length per type of the unit finger, from which the hold-side gate, the shunt and the dummy of th_tswitch are built. The other parts take the unit finger's length and a width of their own. The finger counts are fixed by the cells.

| part | fingers per type | finger width |
|---|---|---|
| hold-side series gate | 4 | unit finger |
| input-side series gate | 4 | input_side_scale times the unit finger, to the width step |
| plain gate of th_plain | 2 | solved so that its two fingers carry the conductance of that type's two series gates in series, at VDD/2 and tt, to the width step |
| dummy of th_tswitch | 2 | unit finger |
| dummy of th_plain | 1 | the plain gate's finger |
| shunt | 1 | unit finger |

input_side_scale is a rule of the kit, 1 on SKY130 and 3 on SG13G2. The input-side gate's junctions lie on in and mid, and in hold mid is shunted to analog ground, so its width costs neither droop nor leakage ratio. On SG13G2 three times the width lifted the sndr row at ss and −40 °C from 56.75 to 61.25 dB on the extraction (SG13G2 block description, section Rejected routes). With a scale of 1 the plain finger is the unit finger, and the SKY130 sizes, figures and layout are those of the former sizer.

## Specification

| field | unit | meaning |
|---|---|---|
| kit | | sky130 or sg13g2 |
| supply | V | nominal supply, within 11 % of every listed corner's |
| capacitor | pF | hold capacitance at the typical capacitor corner |
| corners | | corners of the device tables at which every limit must hold |
| tracking_time | ns | full-range step settling limit |
| tracking_accuracy | | settling band as a fraction of the step |
| signal_low, signal_high | VDD | held signal range |
| sndr | dB | SNDR row |
| sndr_margin | dB | added to sndr for the sizer's limit |
| sndr_crossing_margin | dB | added to sndr for the limit at a crossing corner (ss_cold) |
| sine_samples, sine_bin | | the sndr row's sine, coherently sampled, so sine_bin is below half of sine_samples and coprime with it |
| track_time, hold_time | µs | the sndr row's clock |
| droop | mV | droop row, over the hold time less 0.1 µs |
| input_move | mV | input_valid row, the held value's change when the input moves to a rail in hold |
| leakage_ratio | | the leakage row's ratio, multiplied by 1 + margin |
| conductance_tolerance | | largest relative difference of the series path's resistance at VDD/2 from the plain gate's (the equal_conductance row) |
| margin | | the tracking time, the droop and the input move are divided by 1 + margin |

A missing or unknown field, a kit that maktee does not know, a corner that the tables do not hold, a sine_bin that shares a factor with sine_samples, and a value that is zero, negative, not a finite decimal number, or not a whole number where one is needed, stop the sizer with a message that names the file and the field. A specification that no design of the search grid meets stops the sizer. The message names every field that no design reaches, with its limit after the margin, the best figure found and the corner and design where it was found. When each limit is reached alone but not together, the message says so and gives the best figure of each. The best figures are taken over every design of the fine grid, except the settling, which is taken at the widest design of each pair of lengths because it falls with width. The message also gives the designs tried, the grid and the time taken. With the droop limit at 1e-6 mV added to a copy of sizing/th_sky130.tcl, `tclsh bin/size` tried 1143 designs in 0.5 s and took 25.5 s more for the best figures.

Both specifications list the five corners of the limits file and ss_cold, the ss corner at −40 °C, which the tables hold for this purpose, so that the sizer covers the slow and cold crossing of the operating range. Only the sndr, settling and shunt limits apply there, because the leakage at −40 °C lies below the gmin floor. The sndr limit at the crossing takes sndr_crossing_margin in place of sndr_margin. SKY130 gives 6 dB for both. SG13G2 gives 2 dB at the crossing, because on the sized block the relation read 1.0 dB above the extracted sndr at ss and −40 °C and 2.7 dB above at ff (section SG13G2).

## Relations

| figure | relation |
|---|---|
| settle_ns | t = C · ∫ dv / I over the step from VDD/4 to 3VDD/4 and back, to the band. I is the large_signal current through the two series gates at their own widths, with mid solved so that both carry the same current. Below the first drain step of the table (VDD/20) the current rises from the on_resistance slope to the table value along a parabola |
| ron_kohm | the series path at VDD/2: the input-side gate and the hold-side gate in series, each its nmos and pmos fingers in parallel, from on_resistance, and for a hold-side pmos with its body on mid from on_resistance_tied |
| conductance_ratio | ron_kohm over the plain gate's resistance at VDD/2 (its two fingers per type in parallel), the equal_conductance row; conductance_error is its distance from 1 |
| flatness | largest over least series-path resistance over the signal range |
| held error | ρ · (Q_p − Q_n) / (2C), where Q is the released_charge of the hold-side gate's four fingers per type and ρ the dummy residual of the corner's process |
| held_error_bow_mv | largest deviation of the held error from the best straight line, at nine levels from VDD/4 to 3VDD/4 |
| sndr_db | the sndr row's 64 samples, each the input plus the held error less C · R(v) · dv/dt plus (I_f(v) + I_g(v)) · t_hold / C, with R the series-path resistance at the sample's level, dv/dt the sine's slope at the sampling instant, I_f the forward junction current and I_g the gate current on out (section Bodies) and t_hold the hold time; signal bin over every other bin but DC, from sums over the samples |
| leakage_pa | current into out in hold with mid at VDD/2, at the level of droop_mv, from the hold-side gate's table (hold_current, or hold_current_tied for a pmos body on mid) and the junction table for the dummy's four other diffusion strips per type at the bias of their body |
| leakage_ratio | the leakage bench's ratio: th_plain's current into out at VDD/2, worst over the input from 0 to VDD in steps of VDD/20, over th_tswitch's. Plain's current is the channel of its two fingers per type (hold_current less the input-side junction) and half of th_tswitch's junction strips, at the plain gate's finger width. th_tswitch's is the sum of the magnitudes of its nmos and pmos currents on out at the bodies of the kit, because the extracted junctions came out larger than the tables' signed sum (3.31 pA against 1.79 pA on the hand-sized block) |
| gate_pa | SG13G2 only, the signed gate_current of the hold-side gate (gate at its off rail, source at the held level, drain at VDD/2) and of the dummy (gate at its on rail, source and drain at the held level), at the level of droop_mv. What flows into a gate leaves it onto out, and the hold-side gate's whole current is counted against out |
| droop_mv | leakage_pa plus gate_pa with their signs, at whichever of VDD/4 and 3VDD/4 gives the larger magnitude, over the hold time less 0.1 µs, on the corner's capacitance |
| input_move_mv | 0.035 mV plus the off_current of the hold-side gate's four fingers at no gate-source voltage, over 0.125 ns, on the corner's capacitance. The drain-source voltage is that of mid at the rail and out at the far end of the signal range (3VDD/4), the larger of the nmos and the pmos current is taken |
| shunt_ns | time for mid to come from VDD/4 off analog ground to the tracking band through the shunt, with mid's capacitance taken as twice the overlap capacitance of the nine fingers per type on it, each at its own width |
| shunt_drop_mv | the input-side gate's leakage with the input at a rail, through the shunt, printed only |

The search walks designs in order of the hold-side gate area (W_n L_n + W_p L_p) and takes the first that meets every limit at every corner, because channel charge and leakage grow with the area. Its grid holds every 0.01 µm width and every length of the tables. The pmos width runs between the kit's minimum and the widest table width, and the nmos width stays at the minimum, which gives 1143 designs on SKY130. On SG13G2 the pmos width stops at a third of the widest table width, so that the input-side finger stays within the tables, which gives 171 designs. A coarse pass over every sixth width is made first. When it finds a design, the fine grid is searched below that design's area. When it finds none, the rest of the fine grid is searched before the specification is refused. Settling is computed only for designs that meet the other limits. A design no wider, with no shorter pmos and with the same nmos length as one that settled too slowly is passed over. The nmos length is not used for this, because a longer nmos finger settled faster in places (by up to 2.4 % on SKY130 at ss, fs and ss_cold, and up to 15 % on SG13G2). The report names the binding row, which is the row nearest its limit as a fraction of the limit, with its corner, and gives the designs tried, the pass that found the design, the grid and the time taken. `tclsh bin/size sizing/th_sky130.tcl OUT` tried 227 designs in 4.1 s and found nmos 0.42/0.3 µm and pmos 0.61/0.5 µm below the coarse choice. With the droop limit at 0.0875 mV added to a copy of that file, no coarse design met the droop, and the pass over the rest of the fine grid found the same finger after 351 designs in 3.1 s. Its predicted droop is 0.0565 mV against 0.0583 mV after the margin.

The n/p ratio is not fixed by a rule of its own. Flattening R(v) alone always asked for the widest pmos of the tables (the flatness at ss with 0.5 µm pmos fingers was 11.0 at 0.42 µm and 3.25 at 1.68 µm), which multiplies the pmos channel charge. The sndr relation weighs the two, because the tracking lag grows with R(v) and the held error with the charge.

The dummy residual ρ was fitted on the schematic held_error bench of the hand-sized block (nmos 0.42/0.15 µm, pmos 0.84/0.5 µm), as that bench's bow over the relation's bow at ρ = 1 at each corner. SG13G2 has no block yet and takes 1, the largest SKY130 value.

| process | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| ρ, SKY130 | 0.556 | 0.147 | 0.995 | 0.238 | 0.988 |

The nmos finger is kept at the kit's minimum width (least_nmos_width), and only its length is searched. The held-error relation follows the released charge, but on the schematic held_error bench the held error did not. Ten fingers were run there at the five corners and the three crossings of the operating range. The four with the nmos at 0.42/0.15 µm spread from 63.3 to 67.0 dB at ff and its crossings while their pmos charge changed fourfold, and the widest nmos fingers gave the lowest figures. The nmos dummy turns on only after the switch nmos is off, so that device's charge and its gate net's kick onto mid are not taken back. Fitted with a residual of its own for each type over all ten fingers, the relation still missed the bench bow by up to 8.5 times (0.02 against 0.17 mV at ss), so the width that it cannot rank is not searched.

| unit finger n, p (µm) | tt | ss | ff | sf | fs | ff, 1.62 V | ff, −40 °C | ss, −40 °C |
|---|---|---|---|---|---|---|---|---|
| 0.42/0.15, 0.84/0.5 | 68.1 | 77.1 | 65.5 | 71.2 | 68.2 | 66.5 | 66.5 | 70.7 |
| 0.42/0.15, 0.83/0.35 | 70.1 | 81.0 | 67.0 | 74.7 | 68.9 | 67.3 | 69.2 | 74.9 |
| 0.42/0.15, 1.68/0.5 | 68.1 | 72.4 | 65.5 | 67.8 | 69.2 | 66.1 | 65.0 | 65.4 |
| 0.42/0.15, 0.42/1.0 | 66.7 | 72.8 | 64.1 | 68.9 | 66.2 | 65.9 | 63.3 | 73.9 |
| 0.42/0.3, 0.42/0.5 | 69.3 | 75.5 | 66.6 | 75.3 | 67.3 | 67.0 | 68.4 | 81.4 |
| 0.42/0.3, 0.61/0.5 | 69.3 | 77.9 | 65.9 | 74.9 | 67.9 | 66.8 | 68.3 | 78.2 |
| 0.42/0.5, 0.84/1.0 | 69.0 | 67.5 | 69.2 | 67.6 | 70.7 | 69.2 | 64.7 | 68.4 |
| 0.63/0.3, 1.26/0.35 | 67.8 | 75.0 | 65.0 | 73.6 | 65.2 | 64.9 | 68.2 | 77.9 |
| 0.83/0.15, 0.54/0.5 | 66.8 | 73.9 | 64.1 | 71.6 | 64.7 | 64.7 | 65.5 | 78.1 |
| 0.84/0.15, 0.84/0.5 | 65.0 | 73.1 | 61.8 | 68.7 | 63.2 | 62.4 | 63.4 | 74.1 |
| 1.26/0.15, 1.26/0.5 | 61.6 | 69.3 | 56.2 | 64.1 | 60.8 | 58.4 | 57.9 | 71.3 |

The table gives predicted_sndr_db of `signoff sim signoff/th_sky130.toml held_error --schematic --corner C`, with `--at vdd=1.62` or `--at temp=-40` for the crossings, each finger in a copy of the project whose sizes differed only in the unit finger. On the extraction the 0.83 µm nmos finger lost more (59.4 dB on the sndr bench at ff and −40 °C, attempt 3 below).

The input move is the hold-side gate's off current with mid at the rail the input went to, which lasts until the input-side gate is off and the shunt has taken mid back, on top of a floor of edge coupling. The floor (0.035 mV) is the figure of the hand-sized block's extraction at ss and sf, where the channel carries almost nothing, and the exposure (0.125 ns) makes attempt 2's 0.311 mV at fs. With these the relation gave 0.72 to 1.03 times the extracted figure of the hand-sized block at the five corners (tests/sizer.test, sizer.input_move_recorded_designs).

What made the held error flat on SKY130 is kept as rules that the sizer writes into every sizes file. Each dummy device has its own inverter, fed from the hold-side gate net of its type, which is a property of the cells, and the two inverters that drive the hold-side gate are 0.5 µm long (driver_length). SG13G2 takes the same ratio of driver length to logic length (0.43 µm). The phase generator's other sizes are fixed per kit in the sizer's rules. The SG13G2 values are not yet simulated.

The capacitor is a square plate whose side gives the specified capacitance at the typical corner from the kit's area and edge capacitance, rounded up to 0.1 µm. The capacitance at each corner follows from the capacitor corner of the limits file.

## Bodies

The relations read the tables at the bias that the bodies of maktee::kits::bodies give in hold, with out at the held level and mid at VDD/2. Every nmos body and every body of th_plain stays on its rail.

| kit | hold-side pmos body | pmos dummy body |
|---|---|---|
| sky130 | vdd | vdd |
| sg13g2 | mid | out |

A hold-side pmos on mid is read from hold_current_tied, which holds its channel and its junction on out with the body at the drain. That junction is forward-biased above analog ground, by VDD/4 at 3VDD/4, and reverse-biased below. The dummy's junctions on out carry no bias and are read from the junction table at zero. At the leakage row's condition out and mid both sit at analog ground, so neither pmos on out carries junction bias, and th_tswitch's current there is that of its nmos. A body on any other net stops the sizer with the net's name.

The droop adds the hold-node current and the gate current at each held level with their signs and takes the level with the larger sum. A sum of magnitudes would add the gate current of the dummy nmos, which charges out at VDD/4, to the forward current, which discharges it at 3VDD/4. The sndr relation takes the forward current of the out-side strips of every pmos whose body lies below out, from the forward part of the junction table, and the gate current. The forward current flows only on samples above analog ground. The gate current of the dummy nmos charges out at low levels and that of the dummy pmos discharges it at high ones. Both bend the held sine, and in part they cancel. The reverse junction and channel currents stay out of the sndr relation, as before the bodies were tied. The SKY130 tables hold no gate current and its bodies are never forward-biased, so `tclsh bin/size sizing/th_sky130.tcl` writes the same sizes file and the same report, run time aside, as before.

## Results

### SKY130

`make size` writes nmos fingers of 0.42/0.3 µm and pmos fingers of 0.61/0.5 µm, and the block is built from them. The leakage ratio at sf binds (30.7 against 30 with the margin). The sizer tried 227 designs in 5.5 s. Its fourth design met every row of the sign-off, the junction check and the crossings, and the first three did not.

| attempt | change | unit finger n, p (µm) | result |
|---|---|---|---|
| 1 | margin 0.25, no leakage_ratio relation | 0.42/0.3, 0.42/0.5 | leakage_ratio 15.7 at sf on the capacitance-only extraction (rc run: every row met, sndr 63.69 dB worst, 62.24 dB at ss and −40 °C) |
| 2 | leakage_ratio relation added | 0.42/0.15, 0.83/0.35 | input_valid 0.311 mV at fs |
| 3 | margin 0.5 | 0.83/0.15, 0.54/0.5 | sndr 59.96 dB at ff and 1.62 V, 59.37 dB at ff and −40 °C |
| 4 | input_move relation, nmos at the minimum width | 0.42/0.3, 0.61/0.5 | every row met; sndr 64.77 dB worst at the corners, 64.06 dB at ss and −40 °C |

The figures of attempt 4 are in the block description, from `signoff run` on the tree of commit 26d5ccd. The table below sets the sizer's worst predicted figure beside the extraction's worst at the same corner. The capacitance-only figures are from `bin/junction_check` on the same tree.

| figure | corner | predicted | rc extraction | capacitance-only |
|---|---|---|---|---|
| settle_ns | ss | 96.0 | 118.6 | |
| sndr_db | ff | 69.17 | 65.90 | |
| droop_mv | fs | 0.056 | 0.027 | 0.046 |
| input_move_mv | fs | 0.073 | 0.053 | 0.053 |
| leakage_ratio | sf | 30.7 | 60.9 | 23.9 |

The sizer rated the leakage ratio 1.1 to 1.6 times above the capacitance-only extraction on the four designs (66.6 against 58.7 on the hand sizes, 21.0 against 15.7, 47.5 against 30.4 and 30.7 against 23.9), so the margin of 0.5 is what keeps the row met. The settling leaves out the phase delay and the wiring, and read 19 % below the extraction.

The predicted figures are compared with the benches on the schematic netlist (`signoff sim signoff/th_sky130.toml track ron droop held_error leakage --schematic`) at one point each. tests/sizer.test repeats the settling, on-resistance, hold-node current and plain leakage on the block's own sizes, and the input move against the recorded extractions.

| figure | point | design | predicted | bench | ratio |
|---|---|---|---|---|---|
| settle_ns | ss | attempt 4 | 96.0 | 100.1 | 1.04 |
| settle_ns | ss | hand | 70.1 | 76.9 | 1.10 |
| ron_kohm | tt | attempt 4 | 5.78 | 5.75 | 0.99 |
| hold-node current without junctions, pA | fs, 3VDD/4 | attempt 4 | −3.86 | −3.46 | 0.90 |
| held_error_bow_mv | ff | attempts 1, 2, 3 | 0.190, 0.171, 0.251 | 0.365, 0.321, 0.415 | 1.9, 1.9, 1.7 |
| plain leakage, pA | tt | attempt 4 | 4811 | 4982 | 1.04 |
| input_move_mv, extracted | fs | hand, attempt 2 | 0.089, 0.313 | 0.064, 0.311 | 0.72, 0.99 |

The held-error relation is the weak part of the sizer. Its dummy residual was fitted on the hand-sized block and did not carry over to the other fingers, and on every design the relation over-rated the SNDR at ff, where the block's own SNDR is lowest (69.17 dB predicted against 65.90 dB on attempt 4). The bow comparison is kept in the tests as a listed miss. The schematic netlist carries no diffusion areas, so the hold-node current is compared without the junctions, which the sizer takes from its tables.

### SG13G2

With every body on a rail, no size met the droop, sndr and leakage_ratio limits together, although each was met alone. With the nmos at its minimum width of 0.15 µm and the droop, input move and sndr limits met, a scan of every fifth width and every table length gave a leakage ratio of 5.2 at most (nmos 0.15/0.2 µm, pmos 0.15/0.13 µm, at ss) against 25. There the plain gate leaked 14.5 pA on the schematic and the T-switch 2.6 pA, most of it the pmos junctions on out and the gate current of the dummy. Those sizes became the hand sizes of the block, and their predicted figures were compared once with the benches on the schematic netlist (`signoff sim signoff/th_sg13g2.toml BENCH --schematic` at commit 60e499a), at the corner where each is worst.

| figure | corner | predicted | schematic | ratio |
|---|---|---|---|---|
| settle_ns | ss | 119.1 | 124.3 | 1.04 |
| ron_kohm | tt | 9.648 | 9.641 | 1.00 |
| droop_mv | ff | 0.428 | 0.385 | 0.90 |
| sndr_db | ss | 67.25 | 67.76 | |
| leakage_ratio | ss | 5.20 | 5.54 | 1.07 |

With the bodies of the section above and every series finger at the unit width, the sizer chose nmos fingers of 0.15/0.2 µm and pmos fingers of 0.15/0.13 µm, which missed equal_conductance (0.854 at ss on the schematic) and sndr_cold (56.75 dB on the former hand-sized block). Three changes made its design the block's:

| change | why |
|---|---|
| input-side gate at input_side_scale 3 | sndr_cold, section Specification and the SG13G2 block description |
| plain gate solved for the series conductance, and the conductance_tolerance row | the plain gate cannot be half a series gate once the two series gates differ |
| on_resistance_tied for the hold-side pmos on mid | the pmos with its body on its source reads about half the resistance of on_resistance at tt and up to a twelfth at ss and −40 °C in the tables (char/README.md), so without it the plain pmos came out too narrow and the cold sndr was ranked wrongly |
| ss_cold in the specification with sndr_crossing_margin 2 | without the crossing the search stopped at 0.15/0.13 µm pmos fingers, whose sndr at ss and −40 °C read 60.65 dB on the schematic against 64.47 dB for 0.2 µm fingers |

`make size KIT=sg13g2` now writes nmos fingers of 0.15/0.2 µm and pmos fingers of 0.15/0.2 µm, input-side fingers of 0.45 µm and a plain gate of 0.28 µm nmos and 0.40 µm pmos fingers. It tried 39 designs in 2.5 s, and the sndr limit at ss_cold binds (62.72 against 62 dB). The block is built from these sizes, and its `signoff run` (SG13G2 block description, section Results) met every row. The table sets the sizer's figure beside the extraction's at the corner where the extraction is worst.

| figure | corner | predicted | rc extraction | ratio |
|---|---|---|---|---|
| settle_ns | ss | 124.4 | 125.3 | 1.01 |
| ron_kohm, tswitch_kohm | tt | 7.156 | 7.23 | 1.01 |
| conductance_ratio, equal_conductance | fs | 0.942 | 0.937 | 0.99 |
| droop_mv | ff | 0.681 | 0.609 | 0.89 |
| input_move_mv | ff | 0.036 | 0.016 | 0.43 |
| sndr_db | ff | 67.37 | 64.70 | |
| sndr_db | ss, −40 °C | 62.72 | 61.72 | |
| leakage_ratio | ss | 244.8 | 435.3 | 1.78 |

The held error is still the weak part at 85 °C, where the sndr relation reads 2.7 dB high at ff. The input move and the leakage ratio are both rated on the safe side.

One ngspice run at tt and VDD/2 (tests/sizer.test, sizer.resistance_halves_sg13g2) sets each type's half of the T-switch and of the plain gate against the relation, on the block's sizes and on the former hand sizes kept in tests/cases/hand_sg13g2.tcl.

| sizes | half | ngspice (kΩ) | sizer (kΩ) |
|---|---|---|---|
| block | pmos, T-switch | 24.93 | 24.97 |
| block | pmos, plain gate | 24.79 | 24.87 |
| hand, pmos 0.15/0.4 µm | nmos, T-switch | 10.29 | 10.21 |
| hand, pmos 0.15/0.4 µm | pmos, T-switch | 42.92 | 42.65 |
| hand, pmos 0.15/0.4 µm | pmos, plain gate | 48.52 | 48.84 |

The droop relation was compared with the droop bench at ff on the schematic (`signoff sim` on a copy of signoff/th_sg13g2.toml that reads the schematics netlisted from the sizes, as in tests/sizer.test, sizer.droop_against_schematic_sg13g2). Each held level is compared with its sign. Summing the magnitudes of the hold-node and gate currents, as the relation did before the bodies were tied, gave 0.954 mV for the former hand sizes.

| sizes | held at | predicted (mV) | schematic (mV) | ratio |
|---|---|---|---|---|
| hand, pmos 0.15/0.4 µm | VDD/4 | 0.353 | 0.334 | 0.95 |
| hand, pmos 0.15/0.4 µm | 3VDD/4 | −0.742 | −0.716 | 0.97 |
| sizer, pmos 0.15/0.13 µm | 3VDD/4 | −0.664 | −0.641 | 0.96 |

## Benchmark

`make bench-sizer` times the sizer and then an ngspice search on the track bench of the schematic at the sizer's worst settling corner. With the sizer's lengths and n/p ratio held, the search bisects the nmos finger width for the narrowest one that settles within 1.2 times the sizer's prediction. One run on commit 26d5ccd gave 3.9 s for the sizer and 5.9 s for the search, a ratio of 1.51. The search needed one ngspice run, because the sizer's nmos finger is the narrowest of the grid and settled in 100.1 ns against the target of 115.2 ns, so this ratio says little. With a fixed finger of nmos 0.84/0.15 µm and pmos 1.26/0.5 µm in place of the sizer's, the same search made 9 runs in 51 s and stopped at 0.82 µm.

## Limitations

- The held error's bow was 1.7 to 1.9 times the prediction on the first three sizer designs (table above), and the relation cannot rank the nmos width, which is therefore fixed.
- The input move rests on two constants fitted to the SKY130 extractions, which SG13G2 takes unmeasured. The leakage ratio read 1.1 to 1.6 times above the capacitance-only extraction, and the margin covers it.
- The tables hold lengths at three values per device, and the search takes only those. The figures of a sizes file at another length are read linearly between two table lengths, and its settling is not computed.
- The settling figure leaves out the phase generator's delay from the clock edge, which the track bench includes.
- The gate current of the hold-side device is counted whole against out, although part of it flows to mid.
- The gate_current and large_signal tables keep the body on its rail, while on SG13G2 the hold-side pmos's body sits on mid and the dummy pmos's on out. The settling through a hold-side pmos on mid is therefore rated slow, and on the sized block it still came within 1 % of the extraction at ss.
- The input-side scale is a rule of the kit and is not searched.
- At 1.08 V, VDD/2 lies between the on_resistance grid points of 0.5 and 0.55 V, and the reading between them overstates the resistance near the threshold. A direct ngspice run at 0.54 V and ss, −40 °C gave 385 kΩ·µm where the table reads 596 kΩ·µm for the 0.15/0.2 µm pmos (41.9 against 49.5 kΩ·µm with the body on the source).
- The input move leaves out the forward junction. While mid follows an input at VSS, the hold-side pmos's junction on out is forward-biased by up to 3VDD/4, beyond the tables.
- On SG13G2 the dummy's n-well on out forms a junction with the substrate, reverse-biased by the held level, which neither the tables nor the schematic hold.
- The sndr relation leaves out the reverse junction and channel currents on out, a few pA at 85 °C on either kit.
- Mid's junction capacitance is not in the tables, so the shunt time is an estimate. It is below 2 ns on both kits against a limit of 100 ns.
- A search where the tracking limit binds computes the settling of many candidates and takes many minutes, so the tests take the target just inside reach on the droop.
