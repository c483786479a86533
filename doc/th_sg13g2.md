# th_tswitch on SG13G2

The SG13G2 block is the circuit of the SKY130 block (th_tswitch: track-and-hold with the analog T-switch) drawn with sg13_lv_nmos and sg13_lv_pmos at 1.2 V and a 1 pF cap_cmim hold capacitor. Its templates, phase generator, benches and comparison cells (th_plain, th_stack) are those of the SKY130 block, whose description covers the circuit, the phases and the benches. The sizes, the kit file of the layout script, the input's valid time and the settling_target limit differ, and the configuration adds one row for the slow and cold crossing.

## Ports

| port | direction | function |
|---|---|---|
| in | input | analog input, VDD/4 to 3VDD/4 while tracking, anywhere between the rails in hold |
| out | output | hold node, top plate of the hold capacitor |
| clk | input | sample clock, high to track |
| agnd | input | analog ground, VDD/2 |
| vdd, vss | supply | 1.2 V |

The input must stay at the value to be held for 4 ns after clk falls (t_valid, benches/valid_sg13g2.sp). On the extracted block at ss the input moved to a rail 1.75 ns after clk falls changed the held value by 0.374 mV, and at 2 ns by 0.017 mV, so the hold-side gate is off between 1.75 and 2 ns and t_valid holds a margin of about two. The hold delay of the phases bench (10 % to 90 % of the whole edge) is 3.12 ns there, against 0.73 ns on the schematic, because the small hold-side drivers also charge the wiring of the hold-side nets.

## Devices

The sizes are hand sizes in sizing/hand_sg13g2.tcl, because the sizer finds no size that meets every limit on this kit (the sizer description, section SG13G2). They are the sizer's unit finger with the leakage_ratio limit set aside.

| device | type | fingers per type | unit finger n / p (W/L, um) |
|---|---|---|---|
| input-side gate, in to mid | sg13_lv_nmos, sg13_lv_pmos | 4 | 0.15/0.2, 0.15/0.13 |
| hold-side gate, mid to out | same | 4 | same |
| shunt, mid to agnd | same | 1 | same |
| dummy, source and drain on out | same | 2 | same |
| hold capacitor | cap_cmim | 25.8 x 25.8 um | |

The phase generator uses 0.3/0.13 um nmos and 0.6/0.13 um pmos inverters, 1.2 um pmos in the NOR gates, 0.15/2 um delay inverters and hold-side drivers 0.43 um long.

## Layout

The layout script draws the cells with Magic's SG13G2 device generators one metal above the SKY130 roles, because the device contacts land on Metal1 (layout/README.md). The MIM lies over the device rows with its bottom plate on Metal5 and its top plate on TopMetal1. The sizes are those that `make layout KIT=sg13g2` prints, and the areas come from the sign-off run below.

| block | width x height | area |
|---|---|---|
| th_tswitch | 29.90 x 27.00 um | 807.3 um2 |
| th_plain | 30.47 x 27.00 um | 822.7 um2 |
| th_stack | 31.40 x 27.00 um | 847.8 um2 |

th_tswitch meets the specification's stretch goal of 1000 um2.

## Results

The figures below come from `signoff run signoff/th_sg13g2.toml` on an eight-core machine, on the tree of commit ef6edc0 before two changes of the layout script's structure that leave the GDS identical (KLayout XOR empty on every layer). `bash .ci/run` on a clean clone of commit ef6edc0, pinned to two cores with an empty HOME, gave the same row figures to the printed digits and took 40 minutes for both kits, of which the SG13G2 spec check took 794 s and its faults 180 s. The runs are at 85 C and the corners of the specification, on the layout extracted with wiring resistance and capacitance. DRC, LVS and extraction pass for the three cells. Each figure is the worst of its bench at that corner.

| row | limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| tracking and settling_target, settle_ns | at most 1000 ns (tracking) and 170 ns (settling_target) | 65.0 | 135.7 | 38.3 | 71.7 | 93.1 |
| droop, droop_mv | at most 1 mV | 0.095 | 0.041 | 0.372 | 0.059 | 0.090 |
| input_valid, input_move_mv | at most 0.25 mV | 0.012 | 0.010 | 0.015 | 0.011 | 0.011 |
| nonoverlap, nonoverlap_ns | at least 1 ns | 5.71 | 8.24 | 4.37 | 6.52 | 6.94 |
| leakage_ratio, ratio | at least 20 | 69.7 | 5.53 (open) | 450 | 72.0 | 238 |
| leakage_floor, floor_margin | at least 10 | 67730 | refused | refused | 57834 | refused |
| equal_conductance, ratio | 0.9 to 1.1 | 1.0002 | 1.0002 | 1.0004 | 1.0002 | 1.0002 |
| stack_conductance, stack_ratio | 0.99 to 1.01 | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 |
| sndr, sndr_db | at least 60 dB | 67.60 | 62.31 | 79.09 | 66.51 | 65.60 |
| held_error_bow_mv (printed) | | 0.149 | 0.207 | 0.083 | 0.159 | 0.159 |
| predicted_sndr_db (printed) | | 67.47 | 64.05 | 72.51 | 66.88 | 65.66 |
| pedestal_mv (printed) | | -4.94 | -4.13 | -5.92 | -4.44 | -4.50 |
| hold_delay_ns (printed) | | 2.19 | 3.12 | 1.68 | 2.60 | 2.59 |

Under mismatch at tt (sndr_mismatch, at least 60 dB) the eight seeds read 68.51, 68.37, 66.63, 67.81, 67.18, 68.42, 67.49 and 67.95 dB. The project row sndr_cold, the sndr row at ss and -40 C, read 42.63 dB.

The leakage post refuses a run whose gmin floor reads zero, and prints none of its figures, so the leakage ratio at ss, ff and fs was read once from the data files of the same run (worst current over the sweep, th_plain over th_tswitch). At those three corners a tenfold gmin changed no digit of the T-switch's current. Since gmin carries nothing measurable at out there, the ratio is a reading, but the row cannot show it.

The settling_target limit is 1.25 times the worst settling above (135.7 ns at ss). With the hold-side gate at half width (the half_series_width fault) the block settled in 194.6 ns at ss, 133.0 at fs, 101.0 at sf, 92.0 at tt and 53.4 at ff in the same run, so it fails settling_target at ss while the tracking row's 1000 ns cannot catch it. The shunt_on_sample_clock fault drooped 0.99 mV at tt, 0.06 at ss, 15.1 at ff, 1.02 at sf and 3.53 at fs, and fails the droop row.

The capacitance-only extraction read the T-switch's current as 3.21 pA at tt against 3.34 pA with "rc", so the junction area that the SKY130 extraction loses with "rc" is not lost here, and the junction check of the SKY130 block is not run on this one.

The kT/C noise of the hold capacitor at 85 C (67 uV rms on the 1.1 pF of the wcs corner) alone allows 69.1 dB for the sndr row's sine at 1.08 V. Added to the 62.31 dB at ss it gives about 61.5 dB.

The comparison figures come from the same run (the leakage currents at ss, ff and fs from its data files).

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| tswitch_pa | 3.34 | 2.62 | 5.37 | 2.85 | 3.02 |
| plain_pa | 233 | 14.5 | 2418 | 205 | 718 |
| stack_pa | 181 | 7.23 | 1907 | 173 | 586 |
| plain_droop_mv | 2.63 | 0.156 | 30.1 | 2.44 | 8.02 |
| stack_droop_mv | 0.97 | 0.059 | 16.9 | 0.95 | 4.05 |
| plain_kohm | 9.67 | 38.49 | 4.63 | 15.11 | 12.71 |
| tswitch_kohm | 9.67 | 38.49 | 4.63 | 15.12 | 12.71 |

## Open rows

| row | figure | reason |
|---|---|---|
| leakage_ratio | 5.53 at ss | At ss and 1.08 V the plain gate leaks 14.5 pA. The T-switch's 2.62 pA is the junctions on out and the gate current of the dummy, both of which grow with the finger width as fast as the plain gate's channel current. The sizer's scan of every size that meets the droop and sndr limits reached 5.2 at most. |
| leakage_floor | refused at ss, ff and fs | the gmin floor reads 0.0 pA there |
| sndr_cold | 42.63 dB at ss and -40 C | The plain gate's resistance at VDD/2 rises to about 180 kOhm at 1.08 V and -40 C (6.4 kOhm near VDD/4, from the device tables), and the tracking lag of the hold capacitor bends the held sine. The held error alone allows 63.0 dB there. Lowering the resistance about sevenfold would take about seven times the finger width, and with it the junction and gate currents on out, which would carry the droop at ff past 1 mV. |
| faults:half_series_width_tracking | 194.6 ns at ss | the tracking row's 1000 ns cannot catch the half-width gate, so half_series_width fails settling_target instead |

## Droop and gate current

The droop row holds with 0.372 mV at ff, where the bcs capacitor corner gives about 0.9 pF and the budget of 1 mV over 9.9 us is about 91 pA. The droop corresponds to about 34 pA out of the hold node. The sizer predicted 0.428 mV there, of which its gate_current table puts 31.8 pA in the gates on out (most of it the dummy, whose channel is on in hold), and the schematic read 0.385 mV.

## Crossings

The track, droop, phases, sndr and held_error benches were run once on the rc extraction at the crossings of the operating range, with `signoff sim signoff/th_sg13g2.toml BENCH --corner C --at temp=-40` (or `--at vdd=1.08`), and with a copy of the configuration whose corners set the capacitor and resistor corner against the transistor corner, on the same tree as the results above. The slow and cold crossing missed the sndr row, so the figure is kept as the project row sndr_cold at ss and -40 C, which is open. Every other row held.

| crossing | settle_ns | droop_mv | input_move_mv | nonoverlap_ns | hold_delay_ns | sndr_db |
|---|---|---|---|---|---|---|
| ss, 1.08 V, -40 C | 136.8 | 0.0028 | 0.010 | 5.86 | 2.54 | 42.63 |
| ff, 1.08 V, 85 C | 52.7 | 0.161 | 0.013 | 5.58 | 2.17 | 70.68 |
| ff, 1.32 V, -40 C | 31.0 | 0.117 | 0.015 | 3.01 | 1.29 | 69.47 |
| ss with bcs capacitor and resistor corner | 114.0 | 0.049 | 0.012 | 8.24 | 3.12 | 61.21 |
| ff with wcs capacitor and resistor corner | 45.0 | 0.306 | 0.013 | 4.37 | 1.68 | 80.48 |

The held_error deck was also run once with 33 levels from VDD/4 to 3VDD/4 at the five corners, in a copy of the project whose deck and post script differed only in the level count. The curve was smooth between the nine levels, and its bow read 0.174, 0.244, 0.092, 0.193 and 0.171 mV at tt, ss, ff, sf and fs against 0.149, 0.207, 0.083, 0.159 and 0.159 mV from nine levels. The SNDR predicted from 33 levels was 67.2, 63.7, 72.3, 66.5 and 65.4 dB, so the nine-level figure reads 0.2 to 0.4 dB high.
