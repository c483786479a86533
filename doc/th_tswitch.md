# th_tswitch: track-and-hold with the analog T-switch

The input reaches the hold node (out) through two complementary transmission gates in series. Their common node (mid) is tied to analog ground through a complementary shunt pair while the block holds. The hold-side gate therefore sees a reverse gate-source voltage of at least VDD/4 in hold, with at most VDD/4 across it, wherever the input lies between the rails. A complementary dummy of half the hold-side gate's width sits on out and is driven in antiphase, so that it absorbs part of the hold-side gate's channel charge. The hold capacitor is 1 pF of sky130_fd_pr__cap_mim_m3_1 with its top plate on out and its bottom plate on vss.

## Ports

| port | direction | function |
|---|---|---|
| in | input | analog input, VDD/4 to 3VDD/4 while tracking, anywhere between the rails in hold |
| out | output | hold node, top plate of the hold capacitor |
| clk | input | sample clock, high to track |
| agnd | input | analog ground, VDD/2 |
| vdd, vss | supply | 1.8 V |

The input must stay at the value to be held for 3 ns after clk falls (t_valid). After that it may move anywhere between the rails. On the extracted block the hold-side gate is off 1.55 ns after clk falls at the ss corner (1.58 ns at ss and -40 C), so t_valid holds a margin of about two. An input that moved 1 ns after clk falls changed the held value by 1.9 mV at ss, because the hold-side gate was still on.

## Devices

Every switch device is built from one unit finger per type. The hand sizes are kept in sizing/hand_sky130.tcl, which the netlist writer and the layout script both read.

| device | type | fingers per type | unit finger n / p (W/L, um) |
|---|---|---|---|
| input-side gate, in to mid | nfet_01v8_lvt, pfet_01v8_lvt | 4 | 0.42/0.15, 0.84/0.5 |
| hold-side gate, mid to out | same | 4 | same |
| shunt, mid to agnd | same | 1 | same |
| dummy, source and drain on out | same | 2 | same |
| hold capacitor | cap_mim_m3_1 | 22.2 x 22.2 um | |

The pmos unit finger is 0.5 um long, not the 0.35 um minimum. The off_current table of the device tables (char/sky130.tcl) gives the following for one 0.84 um finger of pfet_01v8_lvt at the fs corner (1.62 V, 85 C), where this device leaks most. With no gate-source voltage and the full supply from source to drain, a finger of minimum length leaks 0.69 uA. With the bias of the hold-side gate in hold, the gate VDD/4 above the source and VDD/4 from source to drain, it leaks 193 pA at 0.35 um and 20 pA at 0.5 um.

## Phase generator

The generator contains an inverter on clk, two NOR2 gates with cross-coupled feedback and two delay stages of long-channel inverters (L = 2 um), all of regular-threshold nfet_01v8 and pfet_01v8. When clk falls the hold-side gate opens first, the input-side gate one inverter pair later, and the shunt closes only after the input-side gate is off and the delay stage has passed. When clk rises the shunt opens first and the series gates close after the second delay stage. The non-overlap is read on the gate nodes: a series or shunt nmos counts as conducting once its gate is above 10 % of VDD, a pmos once its gate is below 90 % of VDD.

| net | drives |
|---|---|
| hold_side_n, hold_side_p | hold-side gate, and the dummy in antiphase |
| input_side_n, input_side_p | input-side gate |
| shunt_n, shunt_p | shunt |

These nets and mid are labelled in the layout, so the benches can probe them after extraction.

## Comparison cells

Two cells of the same ports, phase generator, capacitor and floorplan differ from th_tswitch only in the switch. Their layouts are drawn by the same script from their own netlists.

| cell | switch | dummy |
|---|---|---|
| th_plain | one transmission gate of two unit fingers per type, in to out, on the hold-side phases | one finger per type |
| th_stack | the input-side and hold-side gates of th_tswitch, with no shunt, so mid floats in hold | two fingers per type |

th_plain has half the width of each T-switch series gate, so its on-resistance equals that of the two series gates in series (Ishida et al., Section IV). The agnd port of th_plain and th_stack connects to nothing and is drawn as a pad beside the rows, so that the three blocks have the same pins.

## Benches

| bench | figures | method |
|---|---|---|
| track | settle_ns, settle_up_ns, settle_down_ns | input steps VDD/4 to 3VDD/4 and back in hold; time from the clk edge that opens tracking to the last exit from the band of 0.1 % of the step around the input |
| droop | droop_mv, input_move_mv, pedestal_mv | six copies of the block: held at VDD/4 and 3VDD/4 with the input moved to either rail t_valid after clk falls, and two with the input kept still; droop from 0.1 us to 10 us of hold, the input move's effect against the still copy at 0.1 us, and the pedestal of the still copies |
| phases | nonoverlap_ns, hold_gap_ns, track_gap_ns, hold_delay_ns | one hold and one track edge, thresholds as above |
| leakage | plain_pa, tswitch_pa, ratio, floor_pa, floor_margin | clk low, out of th_plain and th_tswitch held at agnd through an ammeter, input swept from VSS to VDD in steps of VDD/40; worst current magnitude over the sweep, and the sweep again at ten times gmin to read the floor |
| stack_leakage | stack_pa | the same sweep on th_stack alone |
| ron | plain_kohm, stack_kohm, tswitch_kohm, ratio | clk high, out held at agnd, input swept 1 mV either side of agnd; 2 mV over the change of current |
| droop (comparison) | plain_droop_mv, stack_droop_mv | the droop bench's four rail cases on th_plain and th_stack |

The stack has a bench of its own for leakage because its floating mid makes every DC point of the sweep fall back to ngspice's transient operating point, and with the stack in the same deck every point of the other two cells did so as well. The gmin floor is the largest change of the T-switch's current between gmin of 1e-15 S and 1e-14 S, divided by nine. Because it is millions of times below tswitch_pa, the leakage ratio is a reading and not a bound.

Every simulation runs with gmin of 1e-15 S and reltol of 1e-5, set in signoff/th_sky130.toml. At the default reltol of 1e-3 the droop of the extracted block at tt read 0.002, 0.045 and 0.016 mV with the input moved at 2, 3 and 5 ns, which is simulator noise. With 1e-5 it read 0.013 mV with the input moved at 3 ns. The waveforms are written by ngspice and measured by the Tcl post scripts beside each deck (benches/*.tcl), which fail on a missing, short or garbled file.

## Results

The figures below come from `signoff run signoff/th_sky130.toml`, as run by `bash .ci/run` on a clean clone pinned to two cores, on the extracted layout (Magic extraction with wiring capacitance), at 85 C and the corners of the specification. Each is the worst of its bench at that corner.

| row | limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| tracking and settling_target, settle_ns | at most 1000 ns (tracking) and 109 ns (settling_target) | 53.2 | 87.3 | 34.6 | 73.5 | 60.1 |
| droop, droop_mv | at most 1 mV | 0.013 | 0.020 | 0.020 | 0.022 | 0.065 |
| input_valid, input_move_mv | at most 0.25 mV | 0.039 | 0.031 | 0.050 | 0.034 | 0.061 |
| nonoverlap, nonoverlap_ns | at least 1 ns | 5.64 | 8.82 | 3.99 | 8.02 | 6.77 |
| leakage_ratio, ratio | at least 20 | 2610 | 222 | 21995 | 58.7 | 52221 |
| leakage_floor, floor_margin | at least 10 | 5.7e6 | 5.7e6 | 5.7e6 | 5.7e6 | 5.7e6 |
| equal_conductance, ratio | 0.9 to 1.1 | 1.0004 | 1.0008 | 1.0001 | 1.0004 | 1.0005 |
| pedestal_mv (printed) | | 1.76 | 1.67 | 1.88 | 1.42 | 1.96 |
| hold_delay_ns (printed) | | 1.04 | 1.55 | 0.78 | 1.16 | 1.32 |

The settling_target limit is 1.25 times the worst settling above (87.3 ns at ss). With the hold-side gate at half width (the half_series_width fault) the block settles in 122.5 ns at ss and fails it, while the tracking row's 1000 ns cannot catch that fault.

The comparison figures come from the same run.

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| tswitch_pa | 3.31 | 3.31 | 3.31 | 3.31 | 3.31 |
| plain_pa | 8650 | 736 | 72893 | 194 | 173064 |
| stack_pa | 4312 | 368 | 38564 | 116 | 109651 |
| droop_mv of th_tswitch | 0.013 | 0.020 | 0.020 | 0.022 | 0.065 |
| plain_droop_mv | 104 | 8.07 | 791 | 2.39 | 1176 |
| stack_droop_mv | 37.8 | 1.74 | 416 | 0.60 | 969 |
| plain_kohm | 4.09 | 13.41 | 2.10 | 4.42 | 10.04 |
| tswitch_kohm | 4.09 | 13.42 | 2.10 | 4.42 | 10.04 |

The T-switch's 3.31 pA is the reverse current of the drain junctions on out, which the models set by process-independent parameters, so it is the same at every corner at 85 C. The plain gate leaks most with the input at a rail, where its low-threshold pmos sees no gate-source voltage. The droop of th_plain and th_stack is far past the linear range at ff and fs, where the held value runs towards the rail within the hold time.

The widths and heights are those that `make layout` prints for the whole drawn cell, agnd pad included. The areas come from the sign-off run above.

| block | width x height | area |
|---|---|---|
| th_tswitch | 26.10 x 22.60 um | 589.9 um2 |
| th_plain | 27.45 x 22.60 um | 620.4 um2 |
| th_stack | 27.45 x 22.60 um | 620.4 um2 |

th_tswitch meets the specification's stretch goal of 800 um2. The pad for the unused agnd port makes th_plain and th_stack larger than th_tswitch.

## Crossings

The track, droop and phases benches were run once on the extracted block at the crossings that the operating range allows, with `signoff sim signoff/th_sky130.toml BENCH --corner C --at temp=-40` (or `--at vdd=1.62`), and with a copy of the configuration whose corners set the capacitor corner against the transistor corner. Every row held.

| crossing | settle_ns | droop_mv | input_move_mv | nonoverlap_ns | hold_delay_ns |
|---|---|---|---|---|---|
| ss, 1.62 V, -40 C | 84.8 | 0.0002 | 0.031 | 8.33 | 1.58 |
| ff, 1.62 V, 85 C | 50.1 | 0.032 | 0.043 | 6.25 | 0.99 |
| ff, 1.98 V, -40 C | 28.2 | 0.0003 | 0.047 | 3.32 | 0.74 |
| ss with low capacitor and resistor corner | 72.3 | 0.025 | 0.039 | 8.82 | 1.55 |
| ff with high capacitor and resistor corner | 41.8 | 0.016 | 0.040 | 3.99 | 0.78 |
