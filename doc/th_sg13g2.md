# th_tswitch on SG13G2

The SG13G2 block is the circuit of the SKY130 block (th_tswitch: track-and-hold with the analog T-switch) drawn with sg13_lv_nmos and sg13_lv_pmos at 1.2 V and a 1 pF cap_cmim hold capacitor. Its templates, phase generator, benches and comparison cells (th_plain, th_stack) are those of the SKY130 block, whose description covers the circuit, the phases and the benches. Two things differ in the circuit. The hold-side pmos sits in an n-well of its own tied to mid, and the pmos dummy in one tied to out. The sizes, the kit file of the layout script, the input's valid time and the settling_target limit differ as well, and the configuration adds one row for the slow and cold crossing.

## Ports

| port | direction | function |
|---|---|---|
| in | input | analog input, VDD/4 to 3VDD/4 while tracking, anywhere between the rails in hold |
| out | output | hold node, top plate of the hold capacitor |
| clk | input | sample clock, high to track |
| agnd | input | analog ground, VDD/2 |
| vdd, vss | supply | 1.2 V |

The input must stay at the value to be held for 4 ns after clk falls (t_valid, benches/valid_sg13g2.sp). On the extracted block the input_valid row, which moves the input to a rail exactly then, read at most 0.019 mV (results below). The hold delay of the phases bench (10 % to 90 % of the whole edge) is 3.25 ns at ss.

## Devices

The sizes are hand sizes in sizing/hand_sg13g2.tcl (see the sizer description, section SG13G2, for what the sizer writes on this kit).

| device | type | fingers per type | body n / p | unit finger n / p (W/L, um) |
|---|---|---|---|---|
| input-side gate, in to mid | sg13_lv_nmos, sg13_lv_pmos | 4 | vss / vdd | 0.15/0.2, 0.15/0.4 |
| hold-side gate, mid to out | same | 4 | vss / mid | same |
| shunt, mid to agnd | same | 1 | vss / vdd | same |
| dummy, source and drain on out | same | 2 | vss / out | same |
| hold capacitor | cap_cmim | 25.8 x 25.8 um | | |

The phase generator uses 0.3/0.13 um nmos and 0.6/0.13 um pmos inverters, 1.2 um pmos in the NOR gates, 0.15/2 um delay inverters and hold-side drivers 0.43 um long. th_plain keeps every body on a rail. th_stack has the bodies of th_tswitch, so that it still differs from it only in the shunt.

The bodies come from the kit description (maktee::kits::bodies), which the netlist writer puts into the templates. At the leakage row's condition, out and mid both sit at analog ground, so the junctions of the hold-side pmos on out carry no bias, and the dummy's junctions carry none at any time. In hold, out stays within VDD/4 of mid. Above analog ground the hold-side pmos's p+ on out is therefore forward-biased into the mid well by up to VDD/4 (0.33 V at ff), and that current discharges out. At ff it is about 52 of the 55 pA that leave out held at 3VDD/4 (sizer description, section Forward bias). Below analog ground the junction is reversed, so the error is one-sided and bends the held sine as well as drooping it.

The body tie takes the body effect off the hold-side pmos while tracking, so with the pmos of the former 0.13 um length the series path read 0.854 times the plain gate's resistance at ss (schematic, `signoff sim --schematic`). The pmos finger is 0.4 um long, which lowers the pmos share of the conductance and meets equal_conductance at every corner (0.915 at ss, results below). The nmos stays at the kit's minimum width, because its dummy's gate current sets the droop held at VDD/4.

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

The figures below come from `signoff run signoff/th_sg13g2.toml -j 5` on an eight-core machine, on the files of commit 50fa382 (the run read them before they were committed), which ended SIGNOFF OPEN with only sndr_cold and the half_series_width_tracking fault open. The runs are at 85 C and the corners of the specification, on the layout extracted with wiring resistance and capacitance. DRC, LVS and extraction pass for the three cells. Each figure is the worst of its bench at that corner.

| row | limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|
| tracking and settling_target, settle_ns | at most 1000 ns (tracking) and 395 ns (settling_target) | 182.0 | 316.1 | 108.0 | 211.0 | 230.2 |
| droop, droop_mv | at most 1 mV | 0.302 | 0.143 | 0.667 | 0.243 | 0.172 |
| input_valid, input_move_mv | at most 0.25 mV | 0.015 | 0.013 | 0.019 | 0.014 | 0.014 |
| nonoverlap, nonoverlap_ns | at least 1 ns | 5.88 | 8.51 | 4.49 | 6.70 | 7.16 |
| leakage_ratio, ratio | at least 20 | 2292 | 140.4 | 4983 | 250.1 | 4604 |
| leakage_floor, floor_margin | at least 10 | 17.6 | 19.4 | 75.4 | 79.3 | 29.2 |
| equal_conductance, ratio | 0.9 to 1.1 | 0.957 | 0.915 | 0.970 | 0.931 | 0.963 |
| stack_conductance, stack_ratio | 0.99 to 1.01 | 0.9999 | 1.0000 | 0.9998 | 1.0000 | 0.9999 |
| sndr, sndr_db | at least 60 dB | 60.75 | 60.44 | 60.66 | 61.23 | 61.36 |
| held_error_bow_mv (printed) | | 0.205 | 0.231 | 0.246 | 0.220 | 0.187 |
| predicted_sndr_db (printed) | | 63.47 | 63.44 | 65.52 | 63.51 | 63.52 |
| pedestal_mv (printed) | | -2.99 | -2.55 | -3.43 | -2.68 | -2.74 |
| hold_delay_ns (printed) | | 2.29 | 3.25 | 1.75 | 2.71 | 2.69 |

Under mismatch at tt (sndr_mismatch, at least 60 dB) the eight seeds read 60.25, 60.84, 61.11, 60.58, 60.97, 61.27, 61.45 and 60.36 dB. The project row sndr_cold, the sndr row at ss and -40 C, read 56.75 dB. The sndr rows are met with 0.25 dB to spare at worst, which is the weakest margin of the block.

The leakage bench reads its floor from the known conductance that its second sweep adds on out (the SKY130 description, section Benches), because ngspice applies no gmin inside the OSDI PSP devices. On the rc extraction the shift read 5.77 fA at tt against the 6.0 fA that 1e-14 S carries at 0.6 V, the same at every point of the sweep, and a third sweep identical to the first repeated its currents to the last digit (a copy of the run's tt deck with that sweep added). On the schematic the ammeter reads these currents in steps of 2^-49 A (1.78 fA), and `signoff sim signoff/th_sg13g2.toml leakage --schematic --samples 0` read the 5.4 fA at 1.08 V as 5.33 or 7.11 fA, which is why the post allows 40 %. The T-switch's own current is about 0.1 pA at tt and ss, because at the row's condition neither the hold-side gate nor any junction on out carries bias, so floor_margin there is below 20.

The settling_target limit is 1.25 times the worst settling above (316.1 ns at ss). With the hold-side gate at half width (the half_series_width fault) the block settled in 454.1 ns at ss, 331.0 at fs, 303.1 at sf, 261.9 at tt and 155.4 at ff in the same run, so it fails settling_target at ss while the tracking row's 1000 ns cannot catch it. The shunt_on_sample_clock fault drooped 1.32 mV at tt, 0.09 at ss, 37.2 at ff, 0.45 at sf and 6.83 at fs, and fails the droop row.

The kT/C noise of the hold capacitor at 85 C (67 uV rms on the 1.1 pF of the wcs corner) alone allows 69.1 dB for the sndr row's sine at 1.08 V. Added to the 60.44 dB at ss it gives about 59.9 dB.

The comparison figures come from the same run.

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| tswitch_pa | 0.102 | 0.103 | 0.485 | 0.422 | 0.156 |
| plain_pa | 233 | 14.5 | 2419 | 106 | 718 |
| stack_pa | 1005 | 76449 | 3291 | 112 | 4097 |
| plain_droop_mv | 2.64 | 0.157 | 30.1 | 1.05 | 8.03 |
| stack_droop_mv | 1.42 | 0.096 | 40.0 | 0.53 | 7.30 |
| plain_kohm | 11.98 | 38.50 | 6.38 | 21.90 | 13.35 |
| tswitch_kohm | 11.47 | 35.24 | 6.19 | 20.40 | 12.86 |

th_stack leaks far more than before, because its mid floats in hold and follows the input towards a rail, which forward-biases the hold-side pmos's junction on out into the mid well by up to VDD/2. The tie to mid needs the shunt.

Magic's resistance extraction writes zero junction area and perimeter on one side of each dummy finger here too, and bin/junction_check (the SKY130 description, section Results) runs on this block in CI. Its run on the same tree (build/junction/th_sg13g2) filled 10 terminals and met every row: droop 0.302, 0.143, 0.667, 0.243 and 0.172 mV, a leakage ratio of 2112, 130.4, 5091, 245.5 and 4868 and a floor_margin of 19.1, 20.9, 73.8, 80.8 and 27.7 at tt, ss, ff, sf and fs. Each filled terminal takes the 0.1005 um2 that the finger's other terminal carries, which is the diffusion drawn in the GDS (a 0.3 x 0.3 um contact pad and a 0.07 um neck beside the 0.15 um gate).

## Open rows

| row | figure | reason |
|---|---|---|
| sndr_cold | 56.75 dB at ss and -40 C | The series path is weakest near VDD/2 at 1.08 V and -40 C, and the tracking lag of the hold capacitor bends the held sine. The tie to mid raised the figure from 42.63 dB. Wider or shorter fingers carry more forward junction current and gate current onto out, which the droop at ff and the sndr rows at 85 C bound. |
| faults:half_series_width_tracking | 454.1 ns at ss | the tracking row's 1000 ns cannot catch the half-width gate, so half_series_width fails settling_target instead |

## Rejected routes

| route | figure | why it was left |
|---|---|---|
| every body on a rail (the former block) | leakage ratio 5.53 at ss on the extraction (commit 4f9b58b) | The T-switch's current at ss was the gate-edge part of the p+ junctions on out, 0.33 to 0.48 pA per 0.15 um edge, which grows with the pmos width as the plain gate's channel current grows with the nmos width. A ratio of 20 would need a width ratio W_n/W_p near 8, where the dummy nmos's gate current breaks the droop row at ff (design review, finding 16). The sizer's scan of every size that met droop and sndr reached 5.2. |
| pmos dummy on mid | droop 1.20 mV at ff on the schematic with 0.13 um pmos fingers, 1.18 mV on the rc extraction with 0.4 um fingers | the dummy's junctions and its inverted channel on out are forward-biased into the mid well at 3VDD/4 |
| pmos dummy on vdd | leakage ratio 11.3 at ss on the schematic with 0.13 um pmos fingers | the dummy's junctions on out carry VDD/2 of reverse bias at the leakage row's condition |
| pmos fingers 0.13 um long | equal_conductance 0.854 at ss, 0.918 at ff on the schematic | the hold-side pmos has no body effect, so the series path is stronger than the plain gate |
| nmos fingers 0.3/0.2 um with 0.13 um pmos | equal_conductance 0.875 at sf, droop 0.83 mV at ff on the schematic | the nmos share grows too little, and the dummy nmos's gate current grows with its area |
| pmos fingers 0.3 to 0.36 um long | equal_conductance 0.897 at ss (0.3 um, schematic); 0.907 at ss and sndr 61.04 dB at worst (0.35 um, rc extraction) | below 0.3 um the row misses, and from 0.3 to 0.36 um the layout script's transistor cell breaks M1.b between the gate's Metal1 pad and a source or drain pad |
| pmos fingers 0.5 um long | sndr 61.90 dB at ff on the schematic | more pmos channel charge, for no need of the row |
| layout without the quiet-net rules | sndr 58.73 dB at tt, 58.44 dB under mismatch, held_error_sndr 60.60 dB at worst (rc extraction, 0.4 um pmos) | hold_side_n and hold_side_p coupled 3.7 and 2.2 fF onto mid, which reaches out through the hold-side gate while it turns off; with those couplings taken out of the extracted netlist by hand the bow fell from 0.296 to 0.104 mV at tt |
| an isolated p-well for the hold-side nmos | not drawn | design review, finding 15 |

The schematic figures come from `signoff sim --schematic` on copies of the configuration pointing at netlists of the named sizes, and the extraction figures from `signoff sim` on layouts built the same way from the working tree after commit 4f9b58b. None of these runs is part of the project's record beyond the figures above.

## Droop and forward current

The droop row holds with 0.667 mV at ff, where the bcs capacitor corner gives about 0.9 pF and the budget of 1 mV over 9.9 us is about 91 pA. Held at 3VDD/4 the droop corresponds to about 60 pA out of the hold node, nearly all of it the forward current of the hold-side pmos's junction on out. Held at VDD/4 the droop is 0.318 mV the other way, from the gate current of the dummy nmos, whose channel is on in hold. The sizer predicted 0.742 mV at 3VDD/4 and 0.353 mV at VDD/4 for these sizes, against 0.716 and 0.334 mV on the schematic (tests/sizer.test, sizer.droop_against_schematic_sg13g2).

## Crossings

The track, droop, phases, sndr and held_error benches were run once on the rc extraction of the same tree at the crossings of the operating range, with `signoff sim signoff/th_sg13g2.toml BENCH --corner C --at temp=-40` (or `--at vdd=1.08`), and with a copy of the configuration whose limits set the bcs capacitor and resistor corner against ss and wcs against ff. The slow and cold crossing misses the sndr row, and that figure is the project row sndr_cold, which is open. The crossing with the bcs passives at ss also misses it, by 0.42 dB. The smaller capacitance there makes the same injected charge a larger error (held_error_sndr 61.63 dB against 63.44 at ss). It is listed in signoff/pending under the crossing study and is not mended. Every other row held.

| crossing | settle_ns | droop_mv | input_move_mv | nonoverlap_ns | hold_delay_ns | sndr_db |
|---|---|---|---|---|---|---|
| ss, 1.08 V, -40 C | 247.4 | 0.0028 | 0.013 | 6.07 | 2.64 | 56.75 |
| ff, 1.08 V, 85 C | 151.6 | 0.422 | 0.016 | 5.73 | 2.26 | 60.29 |
| ff, 1.32 V, -40 C | 88.7 | 0.115 | 0.019 | 3.09 | 1.35 | 63.04 |
| ss with bcs capacitor and resistor corner | 262.8 | 0.172 | 0.015 | 8.51 | 3.25 | 59.58 |
| ff with wcs capacitor and resistor corner | 129.7 | 0.554 | 0.016 | 4.49 | 1.75 | 62.17 |

The held_error deck was also run once with 33 levels from VDD/4 to 3VDD/4 at the five corners, in a copy whose deck and post script differed only in the level count (build/lead/sweep33). The curve was smooth between the nine levels (no second difference above 0.017 mV), and its bow read 0.217, 0.258, 0.283, 0.247 and 0.205 mV at tt, ss, ff, sf and fs against 0.205, 0.231, 0.246, 0.220 and 0.187 mV from nine levels. The SNDR predicted from 33 levels was 63.20, 63.07, 65.27, 63.27 and 63.22 dB, so the nine-level figure reads 0.2 to 0.4 dB high.
