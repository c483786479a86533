# th_tswitch: track-and-hold with the analog T-switch

The input reaches the hold node (out) through two complementary transmission gates in series. Their common node (mid) is tied to analog ground through a complementary shunt pair while the block holds. The hold-side gate therefore sees a reverse gate-source voltage of at least VDD/4 in hold, with at most VDD/4 across it, wherever the input lies between the rails. A complementary dummy of half the hold-side gate's width sits on out. Each of its devices turns on one inverter delay after the hold-side device of the same type turns off, so that it takes back from out the share of channel charge that device left there. The hold capacitor is 1 pF of sky130_fd_pr__cap_mim_m3_1 with its top plate on out and its bottom plate on vss.

## Ports

| port | direction | function |
|---|---|---|
| in | input | analog input, VDD/4 to 3VDD/4 while tracking, anywhere between the rails in hold, driven from a low-impedance source |
| out | output | hold node, top plate of the hold capacitor |
| clk | input | sample clock, high to track |
| agnd | input | analog ground, VDD/2, whose currents are given under Results |
| vdd, vss | supply | 1.8 V |

The input must stay at the value to be held for 3 ns after clk falls (t_valid). After that it may move anywhere between the rails. The valid time was set on the extracted hand-sized block, whose hold-side gate was off 1.55 ns after clk fell at ss (hold_delay_ns of `signoff run signoff/th_sky130.toml` on the tree of commit e41c507) and 1.58 ns at ss, 1.62 V and -40 C (the crossing runs of the same commit, `signoff sim signoff/th_sky130.toml phases --corner ss` with the temperature and supply set by `--at`). The landed block keeps little margin on t_valid: an input that moves 2.5 ns after clk falls fails the input_valid row at ss, sf and fs. At the valid time of 1 ns that the droop bench used before that commit, the input_valid row failed at ss, because the hold-side gate was still on.

## Devices

Every switch device is built from one unit finger per type. The sizer chooses it from the SKY130 specification (sizing/th_sky130.tcl, `make size`), and the netlist writer and the layout script both read its sizes file (doc/sizer.md).

| device | type | fingers per type | unit finger n / p (W/L, um) |
|---|---|---|---|
| input-side gate, in to mid | nfet_01v8_lvt, pfet_01v8_lvt | 4 | 0.42/0.3, 0.61/0.5 |
| hold-side gate, mid to out | same | 4 | same |
| shunt, mid to agnd | same | 1 | same |
| dummy, source and drain on out | same | 2 | same |
| hold capacitor | cap_mim_m3_1 | 22.2 x 22.2 um | |

Until the sizer's fourth design, the block was built from hand sizes (nmos 0.42/0.15 um, pmos 0.84/0.5 um). The SNDR section and the figures of the port description above refer to that block. The pmos unit finger is 0.5 um long, not the 0.35 um minimum. A sizer design with 0.83/0.35 um pmos fingers met the droop row at fs but moved the held value by 0.311 mV when the input moved to a rail 3 ns after clk fell, over the input_valid row.

## Phase generator

The generator contains an inverter on clk, two NOR2 gates with cross-coupled feedback and two delay stages of long-channel inverters (L = 2 um), all of regular-threshold nfet_01v8 and pfet_01v8. When clk falls the hold-side gate opens first, the input-side gate one inverter pair later, and the shunt closes only after the input-side gate is off and the delay stage has passed. When clk rises the shunt opens first and the series gates close after the second delay stage. The non-overlap is read on the gate nodes: a series or shunt nmos counts as conducting once its gate is above 10 % of VDD, a pmos once its gate is below 90 % of VDD.

The two inverters that drive the hold-side gate (th_driver) are 0.5 um long (driver_length), so that the hold-side gate turns off on a slower edge than the rest of the logic. Each dummy device has an inverter of its own, fed from the hold-side gate net of its type, so that the dummy turns on only after that device is off. The SNDR section below gives the reasons.

| net | drives |
|---|---|
| hold_side_n, hold_side_p | hold-side gate |
| dummy_n, dummy_p | dummy, the inverse of hold_side_n and hold_side_p |
| input_side_n, input_side_p | input-side gate |
| shunt_n, shunt_p | shunt |

The hold-side, input-side and shunt nets and mid are labelled in the layout, so the benches can probe them after extraction.

## Comparison cells

Two cells of the same ports, phase generator, capacitor and floorplan differ from th_tswitch only in the switch. Their layouts are drawn by the same script from their own netlists.

| cell | switch | dummy |
|---|---|---|
| th_plain | one transmission gate of two fingers per type, in to out, on the hold-side phases | one finger per type |
| th_stack | the input-side and hold-side gates of th_tswitch, with no shunt, so mid floats in hold | two fingers per type |

th_plain has half the width of each T-switch series gate, so its on-resistance equals that of the two series gates in series (Ishida et al., Section IV). Its finger is solved by the sizer for that conductance, which on SKY130, where the two series gates are alike and every body sits on a rail, is the unit finger. The agnd port of th_plain and th_stack connects to nothing and is drawn as a pad beside the rows, so that the three blocks have the same pins.

## Benches

| bench | figures | method |
|---|---|---|
| track | settle_ns, settle_up_ns, settle_down_ns | input steps VDD/4 to 3VDD/4 and back in hold; time from the clk edge that opens tracking to the last exit from the band of 0.1 % of the step around the input |
| droop | droop_mv, input_move_mv, pedestal_mv | six copies of the block: held at VDD/4 and 3VDD/4 with the input moved to either rail t_valid after clk falls, and two with the input kept still; droop from 0.1 us to 10 us of hold, the input move's effect against the still copy at 0.1 us, and the pedestal of the still copies |
| phases | nonoverlap_ns, hold_gap_ns, track_gap_ns, hold_delay_ns | one hold and one track edge, thresholds as above from the corner's VDD, refused when the supply column is more than 1 mV away from it |
| leakage | plain_pa, tswitch_pa, ratio, floor_pa, floor_margin | clk low, out of th_plain and th_tswitch held at agnd through an ammeter, input swept from VSS to VDD in steps of VDD/40; worst current magnitude over the sweep, and the sweep again with 1e-14 S added from the T-switch's out to vss to read the floor |
| stack_leakage | stack_pa | the same sweep on th_stack alone |
| ron | plain_kohm, stack_kohm, tswitch_kohm, ratio, stack_ratio | clk high, out held at agnd, input swept from 2 mV below to 2 mV above agnd in steps of 0.5 mV; the inverse slope of a straight line fitted to the nine points, refused when a point lies more than 1 % of the current span off the line |
| ron_sweep | tswitch_ron_max_kohm, tswitch_ron_spread, plain_ron_max_kohm, plain_ron_spread | clk high, out of th_tswitch and th_plain held at a level swept from VSS to VDD in steps of VDD/40, input 1 mV above and then 1 mV below it; 2 mV over the change of the current at each level, its largest value and its largest over least value; printed for the datasheet |
| sndr | sndr_db | 64 periods of 1 us track and 10 us hold, a VDD/4-peak sine about agnd in bin 3 (about 4.26 kHz); out read as clk rises at the end of each hold; signal bin over every other bin but DC of a DFT with no window (tcllib math::fourier), refused when a least-squares sine fit at the same bin gives a ratio more than 0.1 dB away |
| held_error | held_error_N_mv, held_error_bow_mv, held_error_slope, predicted_sndr_db | nine copies held at still levels from VDD/4 to 3VDD/4 in steps of VDD/16; held value less input 0.1 us after clk falls, its largest deviation from the best straight line, and the SNDR that this error alone allows for the sndr bench's sine, read between the levels linearly |
| agnd | agnd_sink_ua, agnd_source_ua, agnd_charge_fc, agnd_average_na, agnd_hold_na | four copies, each on an analog ground source of its own that serves as its ammeter: two with the input at VDD and at VSS throughout, and two held at 3VDD/4 and VDD/4 with the input moved to the near rail t_valid after clk falls; the largest current that agnd sinks and sources within 50 ns of the hold edge and the charge moved in that time less the hold current, over the four copies, and on the two held copies the average over one period of the sndr bench's clock (1 us track, 10 us hold) and the current over the last microsecond of hold |
| droop (comparison) | plain_droop_mv, stack_droop_mv | the droop bench's four rail cases on th_plain and th_stack |

The stack has a bench of its own for leakage because its floating mid makes every DC point of the sweep fall back to ngspice's transient operating point, and with the stack in the same deck every point of the other two cells did so as well. The floor (floor_pa) is the largest shift of the T-switch's current when the second sweep adds a resistor of 1e14 ohm from its out to vss, and the post refuses the run when the shift at any point is more than 40 % away from the 1e-14 S times VDD/2 that the resistor must carry. floor_margin, tswitch_pa over floor_pa, shows whether the leakage ratio is a reading or a bound.

The ron_sweep bench reads the same resistance as the ron bench at VDD/2. On the SG13G2 schematic at tt, `signoff sim signoff/th_sg13g2.toml ron_sweep --corner tt --schematic` gave 7.195 and 7.417 kOhm at 0.6 V for th_tswitch and th_plain, and the ron bench in the same way 7.1949 and 7.4169 kOhm.

When the shunt closes at the hold edge, mid moves from the sampled level to analog ground, so agnd must take up or give the charge of mid's capacitance at every sample. The agnd bench gives what the agnd source has to supply. An input at a rail through track and hold lies outside the tracking range, but it bounds the charge of every input, including one that moves to a rail at t_valid while the input-side gate is still turning off. A held value at a rail also leaves the hold-side gate with no reverse gate-source voltage, so it leaks from out into mid for the whole hold, which no input in range causes. The average and hold currents are therefore read on the two copies held in range. In hold the input-side gate leaks from the rail into mid and the shunt carries that current into agnd, so at the sndr bench's rate the average is mostly hold current. At another sample rate f the average is at most about agnd_charge_fc times f plus agnd_hold_na. Each copy has its own agnd source, because with a 0 V ammeter in series with one shared source KLU stopped with a timestep too small on mid. Under trapezoidal integration the source currents alternate from one time point to the next, so the post integrates them and reads the hold current as an average over a span.

Every simulation runs with gmin of 1e-15 S and reltol of 1e-5, set in the sign-off configuration. The transient decks (track, droop, phases, sndr, held_error, agnd) also select ngspice's KLU solver, which is faster on the rc extraction. The DC benches keep the default solver, because in a trial with KLU the stack's floating mid fell to another transient operating point at tt and stack_pa read far above the default solver's; the figures of that trial were not kept. At ngspice's default reltol of 1e-3 the droop of the extracted hand-sized block at tt changed with the time at which the input moved, which is simulator noise. With 1e-5 it read 0.013 mV with the input moved at 3 ns (the droop row of `signoff run signoff/th_sky130.toml` on the tree of commit e41c507). The waveforms are written by ngspice and measured by the Tcl post scripts beside each deck (benches/*.tcl), which fail on a missing, short or garbled file.

## Results

The figures below come from `signoff run signoff/th_sky130.toml` on an eight-core machine, on the tree of commit 26d5ccd, which builds the block from the sizer's sizes. They are read on the layout extracted by Magic with wiring resistance and capacitance (parasitics = "rc"), at 85 C and the corners of the specification. Each is the worst of its bench at that corner.

| row | limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| tracking and settling_target, settle_ns | at most 1000 ns (tracking) and 148 ns (settling_target) | 73.2 | 118.6 | 48.8 | 102.2 | 80.1 |
| droop, droop_mv | at most 1 mV | 0.0048 | 0.0046 | 0.0015 | 0.0050 | 0.027 |
| input_valid, input_move_mv | at most 0.25 mV | 0.038 | 0.031 | 0.050 | 0.034 | 0.053 |
| nonoverlap, nonoverlap_ns | at least 1 ns | 5.69 | 8.88 | 4.03 | 8.07 | 6.83 |
| leakage_ratio, ratio | at least 20 | 3530 | 239 | 36706 | 60.9 | 90054 |
| leakage_floor, floor_margin | at least 10 | 156.9 | 174.1 | 141.3 | 174.1 | 174.1 |
| equal_conductance, ratio | 0.9 to 1.1 | 1.0006 | 1.0009 | 1.0006 | 1.0006 | 1.0009 |
| stack_conductance, stack_ratio | 0.99 to 1.01 | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 |
| sndr, sndr_db | at least 60 dB | 67.72 | 68.98 | 65.90 | 70.94 | 64.77 |
| held_error_bow_mv (printed) | | 0.248 | 0.169 | 0.322 | 0.121 | 0.311 |
| predicted_sndr_db (printed) | | 68.81 | 70.75 | 66.73 | 73.04 | 65.63 |
| pedestal_mv (printed) | | -3.35 | -2.88 | -3.97 | -3.29 | -2.86 |
| hold_delay_ns (printed) | | 2.55 | 3.62 | 1.93 | 3.22 | 3.08 |

The leakage_floor row and the leakage ratio at tt come from `signoff run signoff/th_sky130.toml -j 3` on the files of commit 50fa382, after the leakage bench moved to the known-conductance floor. Every other figure of the table repeated there to the printed digits, and a KLayout XOR of its three GDS against those of commit 4f9b58b was empty on every layer, with equal labels.

Under mismatch at tt (sndr_mismatch, at least 60 dB) the eight seeds read 67.77, 67.59, 68.49, 67.36, 69.66, 68.11, 67.74 and 67.49 dB. The sndr runs take about 60 s each with the KLU solver, so the thirteen of them cost about 13 minutes of one core.

The sndr rows hold for a sine in bin 3 (about 4.3 kHz at 90.9 kS/s). Near Nyquist (bin 31) the sndr row fails at ss, because the on-resistance of the series gates changes with the level and the lag of tracking bends the held samples.

in must be driven from a low-impedance source. Every figure was read with an ideal source. Through 5 kOhm the sndr row fails at ff.

The settling_target limit is 1.25 times the worst settling above (118.6 ns at ss). With the hold-side gate at half width (the half_series_width fault) the block settled in 168.7 ns at ss, 145.1 at sf, 112.8 at fs, 103.7 at tt and 68.7 at ff in the same run, so it fails settling_target at ss while the tracking row's 1000 ns cannot catch that fault. The shunt_on_sample_clock fault drooped 16.9 mV at tt, 0.83 at ss, 243 at ff, 0.29 at sf and 617 at fs.

The hold delay is read at the 10 % and 90 % thresholds of the phases bench, so it counts the whole edge of the slower hold-side drivers and lies above the 3 ns valid time at ss and sf. The hold-side gate stops conducting earlier in the edge, where its gate passes the held level by a threshold, and the input_valid row, which moves the input to a rail exactly 3 ns after clk falls, holds at every corner with the figures above.

The currents of the agnd port come from `signoff sim signoff/th_sky130.toml agnd` on the working tree of this change (after commit 215640d), with the block built by `make layout KIT=sky130` from the sizer's sizes, on the rc extraction at 85 C. They are printed by the stretch rows agnd_sink, agnd_source, agnd_charge, agnd_average and agnd_hold, and an agnd source must supply them at every corner.

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| agnd_sink_ua | 32.2 | 20.9 | 43.8 | 23.1 | 24.4 |
| agnd_source_ua | 45.1 | 28.7 | 64.6 | 34.8 | 35.6 |
| agnd_charge_fc | 26.9 | 24.8 | 28.7 | 24.8 | 23.7 |
| agnd_average_na | 10.6 | 2.21 | 95.8 | 1.55 | 231 |
| agnd_hold_na | 9.96 | 0.672 | 104 | 0.171 | 253 |

The charge is the capacitance of mid, about 28 fF, times VDD/2. The extraction puts 20.98 fF of wiring on mid (its 0.18 fF to agnd left out), the junctions of the nine diffusions per type on mid add about 4.4 fF and the devices' overlap about 2.7 fF, which is what the schematic netlist, without junctions and wiring, moves. The shunt's gate nets add 1.75 fC of sink to every edge through their wiring to mid. The peak is that charge over the shunt's turn-on, whose gates cross from 10 % to 90 % of VDD within 0.37 ns at tt while its single finger per type (about 11.9 kohm) discharges mid with a time constant of 0.31 ns. The hold current is the leakage of the input-side pmos with no gate-source voltage and VDD/2 across it, the bias at which th_plain's two fingers give plain_pa, so agnd_hold_na is twice plain_pa at every corner. Except at ss and sf, the hold current carries more charge through a 10 us hold than the edge does, so the average there changes little with the sample rate.

The bench reads the rails and two held levels, so its deck was also run once with 17 still inputs from VSS to VDD in steps of VDD/16, at tt and ss on the rc extraction, in a copy of the project at commit 34c0eb0 whose configuration named that deck (`signoff sim signoff/th_sky130.toml agnd_sweep --corner tt,ss`, not committed). Charge and peaks grew steadily from VDD/2 to each rail, and every level stayed below the rail copies' figures: the largest charge between the rails was 24.07 fC at 15VDD/16 against 26.88 fC at VDD (tt), and 22.18 against 24.85 fC at ss. The steps are not even about VDD/2 (about 2.85 fC per step near VSS and 3.5 to 4.3 fC just above VDD/2 at tt), which that run did not explain.

Magic's resistance extraction writes zero junction area and perimeter on one terminal of every device whose source and drain share a net, here one side of each dummy finger. Six of the eight diffusions per type on out keep their area (0.7308 of 0.9744 um2 of n diffusion and 1.0614 of 1.4152 um2 of p diffusion), so the T-switch's current reads 1.41 pA at tt after "rc". The capacitance-only extraction adds the whole diffusion of out once more on one terminal per type (1.7052 and 2.4766 um2, about 1.75 times the drawn area) and reads 3.56 pA. Both currents come from the leakage bench at tt on the tree of the run below.

bin/junction_check (`make junction-check`, run by CI) therefore extracts with "rc" as the sign-off does, gives each zeroed terminal the area and perimeter that a device of the same model and sizes carries on the same net, and runs the droop and leakage benches on those netlists through the configuration's extracted key. Each source and drain of a dummy finger is drawn 0.29 um long beside the gate in the GDS, which gives the 0.1218 um2 (n, 0.42 um wide) and 0.1769 um2 (p, 0.61 um wide) that the finger's other terminal carries. Its run on the working tree after commit 4f9b58b, with the leakage bench's known-conductance floor (build/junction/th_sky130), read the figures below, and every row held. The item stays open in signoff/pending.

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| tswitch_pa | 1.88 | 1.88 | 1.88 | 1.88 | 1.88 |
| droop_mv | 0.0004 | 0.0085 | 0.0039 | 0.0092 | 0.031 |
| input_move_mv | 0.038 | 0.031 | 0.050 | 0.034 | 0.053 |
| leakage ratio | 2647 | 179 | 27537 | 45.5 | 67544 |
| floor_margin | 209 | 232 | 188 | 232 | 232 |

The kT/C noise of the 1 pF hold capacitor is not in a transient run. At 85 C it is 70.3 uV rms, which alone allows 73.1 dB for the sndr row's sine at 1.8 V and 72.2 dB at 1.62 V. Added to the worst transient figure (64.77 dB at fs, 1.62 V and the typical capacitor) it gives about 64.1 dB.

The comparison figures come from the same run.

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| tswitch_pa | 1.41 | 1.41 | 1.41 | 1.41 | 1.41 |
| plain_pa | 4981 | 337 | 51820 | 85.9 | 127084 |
| stack_pa | 2377 | 163 | 25938 | 49.1 | 77806 |
| droop_mv of th_tswitch | 0.0048 | 0.0046 | 0.0015 | 0.0050 | 0.027 |
| plain_droop_mv | 61.8 | 3.79 | 607 | 1.09 | 1016 |
| stack_droop_mv | 19.0 | 0.73 | 283 | 0.27 | 723 |
| plain_kohm | 5.93 | 12.46 | 3.65 | 7.36 | 9.41 |
| tswitch_kohm | 5.93 | 12.47 | 3.65 | 7.37 | 9.41 |

With out at agnd, the T-switch's current is the reverse current of the drain junctions on out, which the models set by process-independent parameters, so it is the same at every corner at 85 C. With out held away from agnd the current is larger and depends on the corner, because the hold-side device then has up to VDD/4 across it. The plain gate leaks most with the input at a rail, where its low-threshold pmos sees no gate-source voltage. The droop of th_plain and th_stack is far past the linear range at ff and fs, where the held value runs towards the rail within the hold time.

The widths and heights are those that `make layout` prints for the whole drawn cell, agnd pad included. The areas come from the sign-off run above.

| block | width x height | area |
|---|---|---|
| th_tswitch | 27.82 x 22.60 um | 628.7 um2 |
| th_plain | 27.45 x 22.60 um | 620.4 um2 |
| th_stack | 29.22 x 22.60 um | 660.4 um2 |

th_tswitch meets the specification's stretch goal of 800 um2. The two dummy inverters widened it by 1.72 um. The pad for the unused agnd port makes th_plain and th_stack larger than they would be.

## SNDR

The landed block (with the nmos dummy on hold_side_p and the pmos dummy on hold_side_n, and the hold-side gate driven by minimum-length inverters) missed the sndr row at every corner. Its held error at tt was +1.76, +1.62, +1.54, +1.55, +1.59, +1.38, +0.27, -0.45 and -0.62 mV at the nine levels from VDD/4 to 3VDD/4, so it stepped down by about 2 mV between 0.55 VDD and 0.65 VDD. The schematic's rose by about 1.5 mV in a nearly straight line.

Every attempt below was run with `signoff sim` on a copy of the sign-off configuration that pointed at a variant of the cells and sizes under build/, with capacitance-only extraction (as the landed configuration had), so only the attempt differs between rows. predicted is the held_error bench's predicted_sndr_db, and sndr is the sndr bench, both in dB at tt, ss, ff, sf and fs. A dash is a bench that was not run for that attempt.

| attempt | change | predicted | sndr |
|---|---|---|---|
| 0 | landed block | 58.5, 59.8, 57.4, 60.0, 57.5 | 57.8, 59.1, 56.8, 59.3, 56.9 |
| 1 | each dummy device on its own inverter, fed from the hold-side net of its type | 63.5, 67.1, 60.3, 66.8, 63.1 | - |
| 2 | 1, and pmos fingers 0.42 um wide | 63.3, 66.1, 61.5, 65.1, 63.3 | - |
| 3 | 2, and each hold-side driver two inverters in parallel | 61.4, 63.4, 59.6, 62.2, 61.4 | - |
| 4 | 2, and each hold-side driver three inverters in parallel | 61.6, 64.7, 59.7, 63.1, 62.1 | - |
| 5 | 2, and hold-side drivers 0.5 um long | 67.1, 67.0, 65.3, 70.2, 64.1 | 65.8, 64.7, 64.5, 68.1, 63.3 |
| 6 | 2, and hold-side drivers 0.7 um long | 68.0, 68.0, 63.0, 68.7, 64.5 | - |
| 7 | 2, and hold-side drivers 1.0 um long | 66.1, 69.0, 59.4, 64.6, 64.5 | - |
| 8 | 5, and the dummy inverters 0.5 um long as well | 66.0, 66.4, 65.3, 68.3, 63.7 | - |
| 9 | 5 with pmos fingers 0.63 um wide | 68.2, 69.9, 64.0, 70.7, 65.2 | 67.0, 67.8, 63.4, 69.2, 64.3 |
| 10 | 5 with pmos fingers 0.84 um wide, the landed width (chosen) | 67.8, 71.9, 62.7, 69.3, 65.1 | 66.8, 69.8, 62.1, 68.4, 64.2 |

On the schematic netlist, without wiring, the held error allowed 67.7, 73.3, 62.7, 73.6 and 66.3 dB for the landed block, 68.0, 73.3, 63.3, 73.7 and 66.5 dB for attempt 1 and 69.5, 77.7, 65.1, 74.9 and 69.0 dB for attempt 2. Making the nmos fingers 1.4 um wide, so that the nmos and pmos gate areas of attempt 2 are about equal, lowered it to 62.4, 69.2, 59.6, 67.2 and 61.1 dB.

The cause was found by simulation before the circuit was changed, in two steps.

- The nmos dummy was driven by hold_side_p, which rises before hold_side_n falls. At the lower levels the switch nmos still conducted when the dummy turned on, so the dummy drew its channel charge from the input through the switch and not from out. At the upper levels the switch nmos turns off early in the fall of hold_side_n, and the dummy compensated again. This is the step of the landed curve, and attempt 1 removed it.
- The rest follows the hold-side nets' coupling onto mid and out. On the extraction of attempt 2 at ff, deleting the eight wiring capacitors from hold_side_n, hold_side_p, dummy_n and dummy_p to out and mid raised the predicted SNDR from 61.5 to 65.1 dB, which is the schematic's figure. Deleting hold_side_n to mid (2.06 fF) alone or hold_side_p to mid (1.15 fF) alone raised it to 63.0 dB. Each of the four capacitors onto out alone moved it by less than 0.3 dB, and mid to out (4.2 fF) alone by 0.3 dB. Mid is kicked by these edges while the hold-side gate turns off, and how much of the kick reaches out depends on the level through the on-resistance of both gates. Stronger hold-side drivers made it worse (attempts 3 and 4), and drivers 0.5 um long made it better at every corner (attempt 5). Longer drivers helped at tt and ss but not at ff (attempts 6 and 7).

Attempt 5 missed 60 dB at ss and -40 C (59.2 dB), where the narrow pmos leaves a large on-resistance near VDD/4 and the tracking lag bends the held value. Attempt 9 read 60.9 dB there and attempt 10 62.5 dB, so attempt 10 was chosen. It keeps every size of the landed block and changes only the phase generator. Its figures with resistance extraction are in Results. The design target of 66 dB is not met at ff (62.64 dB) or fs (64.43 dB), nor for one seed under mismatch (64.97 dB).

The predicted SNDR is the held error at the nine still levels, read between them linearly and applied to the 64 samples of the sndr bench's sine. At tt it gives 68.16 dB against 67.10 dB from the sndr bench, 1.06 dB apart. It leaves out the tracking lag and the timing of the sampling instant, which the sndr bench includes.

## Half-width fault

The half_series_width fault keeps two of the four hold-side fingers per type, which multiplies the series resistance by (R_in + 2 R_h) / (R_in + R_h), always below 2. The tracking row (1000 ns) can therefore fail under the fault only if the healthy block settles in more than 1000 ns over that ratio, above 500 ns even with an ideal input-side gate, while the sndr rows need the same path to settle within the 1 us track. On this block the ratio is 1.42 (118.6 and 168.7 ns at ss), and settling_target catches the fault. The three attempts below were run on the rc extraction with `signoff sim` on layouts built from copies of the sizes (build/x17h), the faulted ones with the fault's patch applied to a copy of the templates. None made the tracking row catch the fault, so it is out of reach without weakening the block.

| attempt | sizes changed | healthy settle_ns at ss | faulted settle_ns at ss | ratio | tracking fails | other rows |
|---|---|---|---|---|---|---|
| 1 | input-side fingers three times as wide (1.26 and 1.83 um) | 83.4 | 133.6 | 1.60 | no | sndr 66.4 dB worst, equal_conductance 0.65 to 0.68 with the plain gate left at the unit finger |
| 2 | input-side fingers six times as wide (2.52 and 3.66 um) | 76.3 | 126.5 | 1.66 | no | input_valid 0.525 mV at fs, equal_conductance 0.57 to 0.59 |
| 3 | unit fingers longer, nmos 0.5 um, pmos 3.1 um | 618.3 | 890.9 | 1.44 | no | sndr 49.1 to 54.4 dB, 54.2 dB at ss and -40 C, input_valid 11.8 mV at ss |

In attempt 3 the track-only scan at ss gave 216.3, 408.1, 503.9, 599.0, 618.3 and 637.6 ns at pmos lengths of 1.0, 2.0, 2.5, 3.0, 3.1 and 3.2 um, and at its ratio the healthy block would need about 694 ns, which was not run because the block had already failed the sndr and input_valid rows.

## Crossings

The benches are also run at the crossings of the operating range that the corners of the specification do not reach. `make crossings KIT=sky130` runs bin/crossings on the built block (JOBS runs at a time, 2 unless given, one core each). It starts one `signoff sim` of the track, droop, phases, sndr, held_error, leakage and stack_leakage benches per crossing on the rc extraction, and one of the leakage and stack_leakage benches on the schematic netlists. It reads the figure lines that each run prints, judges them against the rows of the sign-off configuration and writes the generated table "th_tswitch at the crossings on SKY130", which names the command of every figure. A run that exits non-zero because a row is missed is read like any other. A missing log, an unread figure line or a bench that printed nothing stops the tool before the table is written.

The crossings are tt at 27 C, ss at 1.62 V and -40 C, ff at 1.62 V (the supply of the ss corner) and 85 C, ff at 1.98 V and -40 C, and ss with the low resistor and capacitor corner and ff with the high one, both at 85 C. For the last two the tool writes a copy of the configuration under build/crossings/sky130 whose limits file exchanges the passive corners of ss and ff. At 27 C and -40 C the hold-node currents are expected below the floor of the leakage bench, so the floor margin is not judged there, and the leakage ratio is formed only where the floor margin meets the leakage_floor row. A leakage sweep in which ngspice fell back to a transient operating point gives no DC reading. The figures of that bench then come from the crossing's schematic run, marked schematic in the table, and only if that run fell back as well does the tool count a failure. A figure missed at a crossing is no failure where a row of the configuration holds that figure at exactly that crossing (its corners and at), because the sign-off run judges that row; the tool prints it as kept.

The figures below come from `make crossings KIT=sky130 JOBS=3` (twelve runs in 538 s on three cores of a machine shared with the SG13G2 study) on the working tree after commit 9948487, with the block rebuilt by that command from the sizer's sizes. Each is the worst over the crossings at which its row is judged.

| row | figure | limit | worst over the crossings |
|---|---|---|---|
| tracking and settling_target | settle_ns | at most 1000 ns and 148 ns | 120.28 ns at ss, -40 C |
| droop | droop_mv | at most 1 mV | 0.0068 mV at ff, 1.62 V |
| input_valid | input_move_mv | at most 0.25 mV | 0.047 mV at ff, -40 C |
| nonoverlap | nonoverlap_ns | at least 1 ns | 3.37 ns at ff, -40 C |
| sndr | sndr_db | at least 60 dB | 64.06 dB at ss, -40 C |
| leakage_ratio | ratio | at least 20 | 238.6 at ss with the low passives, formed at the three crossings at 85 C |
| leakage_floor | floor_margin | at least 10 | 141.3 at ff with the high passives, judged at the three crossings at 85 C |
| held_error_bow (printed) | held_error_bow_mv | | 0.325 mV at ss, -40 C |
| held_error_sndr (printed) | predicted_sndr_db | | 66.43 dB at ss, -40 C |
| droop_plain (printed) | plain_droop_mv | | 522 mV at ff, 1.62 V |
| droop_stack (printed) | stack_droop_mv | | 271 mV at ff, 1.62 V |
| leakage_stack (printed) | stack_pa | | 25938 pA at ff with the high passives |

Every judged figure met its limit. At tt and 27 C the T-switch's current reads 0.0038 pA against a floor of 0.0090 pA (floor margin 0.42), and at -40 C 0.0008 pA or less, so the leakage ratio is no reading there. The specification judges both rows at 85 C, where the current is 1.41 pA. In the first run of the study, before the leakage decks allowed 500 iterations per operating point (itl1 and itl2), ngspice fell back to a transient operating point at two inputs of the leakage sweep at ss and -40 C, where both ammeters read -37 to -65 nA, and at one input of the stack_leakage sweep at ff and -40 C (85857 pA). The same benches at the five corners gave the same figures to the last digit with and without the raised limits (build/x18). No sweep of this run fell back. The schematic runs read stack_pa within 0.3 % of the rc extraction at four crossings, but 503.5 against 162.9 pA at ss with the low passives and 1.3e-5 against 4.4e-4 pA at ss and -40 C, far below the floor; the schematic's figures stand in for none of this table's.

The held_error bench reads nine levels. Its deck was also run once with 33 levels from VDD/4 to 3VDD/4 (steps of VDD/64) on the rc extraction of the sizer's sizes at the five corners, in a copy of the project at commit 26d5ccd whose deck and post script differed only in the level count. The curve was smooth between the nine levels, and its bow read 0.240, 0.185, 0.357, 0.144 and 0.305 mV at tt, ss, ff, sf and fs against 0.248, 0.169, 0.322, 0.121 and 0.311 mV from nine levels. The SNDR predicted from 33 levels was 68.2, 70.2, 66.1, 72.2 and 65.3 dB, so the nine-level figure reads 0.4 to 0.8 dB high. The same sweep on the hand-sized block (commit b63ca21) gave the same spread.
