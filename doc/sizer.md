# Sizer

The sizer chooses the unit finger of the T-switch from a written specification and the device tables of char/. It is Tcl in the maktee package (maktee/sizer.tcl) and runs no simulator. `make size` runs bin/size on sizing/th_KIT.tcl and writes build/KIT/sizer/sizes.tcl with a report beside it (build/KIT/sizer/sizes.txt) that gives every figure at every corner. The netlist writer and the layout script read build/KIT/sizes.tcl, which is the sizer's file unless the kit has hand sizes in sizing/hand_KIT.tcl, as SKY130 has until the sizer's designs meet every row. The sizes file names its generator in its first line.

Every switch device of th_tswitch, th_plain and th_stack is built from one nmos and one pmos unit finger. The sizer picks the finger's width and length per type. The finger counts are fixed by the cells.

| part | fingers per type |
|---|---|
| series gate, input side and hold side | 4 |
| plain gate of th_plain | 2 |
| dummy of th_tswitch | 2 |
| dummy of th_plain | 1 |
| shunt | 1 |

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
| sine_samples, sine_bin | | the sndr row's sine, coherently sampled |
| track_time, hold_time | µs | the sndr row's clock |
| droop | mV | droop row, over the hold time less 0.1 µs |
| leakage_ratio | | the leakage row's ratio, multiplied by 1 + margin |
| margin | | the tracking time and the droop are divided by 1 + margin |

A missing or unknown field, a kit that maktee does not know, a corner that the tables do not hold, and a value that is zero, negative, not a finite decimal number, or not a whole number where one is needed, stop the sizer with a message that names the file and the field. A specification that no size can meet stops it with the field that cannot be reached and the best figure found, or, when each limit is reached alone but not together, with the best figure of each.

Both specifications list the five corners of the limits file. The SKY130 file adds ss_cold, the ss corner at −40 °C, which the tables hold for this purpose, so that the sizer covers the slow and cold crossing of the operating range. Only the sndr, settling and shunt limits apply there, because the leakage at −40 °C lies below the gmin floor. The SG13G2 file leaves it out, because with it no size met the droop and sndr limits together (best 59.2 dB at ss_cold with 0.78 mV of predicted droop).

## Relations

| figure | relation |
|---|---|
| settle_ns | t = C · ∫ dv / I over the step from VDD/4 to 3VDD/4 and back, to the band. I is the large_signal current through the two series gates, with mid solved so that both carry the same current. Below the first drain step of the table (VDD/20) the current rises from the on_resistance slope to the table value along a parabola |
| ron_kohm | plain gate (two fingers per type) at VDD/2 from on_resistance, equal to the two series gates of four by the finger counts |
| flatness | largest over least plain-gate resistance over the signal range |
| held error | ρ · (Q_p − Q_n) / (2C), where Q is the released_charge of the hold-side gate's four fingers per type and ρ the dummy residual of the corner's process |
| held_error_bow_mv | largest deviation of the held error from the best straight line, at nine levels from VDD/4 to 3VDD/4 |
| sndr_db | the sndr row's 64 samples, each the input plus the held error less C · R(v) · dv/dt, with R the plain-gate resistance at the sample's level and dv/dt the sine's slope at the sampling instant; signal bin over every other bin but DC, from sums over the samples |
| leakage_pa | current into out in hold at VDD/4 and 3VDD/4 with mid at VDD/2, the larger magnitude, from the hold_current table of the hold-side gate and the junction table for the dummy's four other diffusion strips per type |
| leakage_ratio | the leakage bench's ratio: th_plain's current into out at VDD/2, worst over the input from 0 to VDD in steps of VDD/20, over th_tswitch's. Plain's current is the channel of its two fingers per type (hold_current less the input-side junction) and half of th_tswitch's junction strips. th_tswitch's is the sum of the magnitudes of its nmos and pmos junctions on out, because the extracted junctions came out larger than the tables' signed sum (3.31 pA against 1.79 pA on the hand-sized block) |
| gate_pa | SG13G2 only, gate_current of the hold-side gate (gate at its off rail, source at the held level, drain at VDD/2) and of the dummy (gate at its on rail, source and drain at the held level), all counted against out |
| droop_mv | (abs(leakage) + gate current) over the hold time less 0.1 µs, on the corner's capacitance |
| shunt_ns | time for mid to come from VDD/4 off analog ground to the tracking band through the shunt, with mid's capacitance taken as twice the overlap capacitance of the nine fingers per type on it |
| shunt_drop_mv | the input-side gate's leakage with the input at a rail, through the shunt, printed only |

The search walks designs in order of the hold-side gate area (W_n L_n + W_p L_p), first on a coarse grid of every sixth width and then on every 0.01 µm width with less area than the coarse choice, and takes the first that meets every limit at every corner, because channel charge and leakage grow with the area. Lengths are those of the tables, widths run between the kit's minimum and the widest table width. Settling is computed only for designs that meet the other limits, and a design no wider and no shorter than one that settled too slowly is passed over.

The n/p ratio is not fixed by a rule of its own. Flattening R(v) alone always asked for the widest pmos of the tables (the flatness at ss with 0.5 µm pmos fingers was 11.0 at 0.42 µm and 3.25 at 1.68 µm), which multiplies the pmos channel charge. The sndr relation weighs the two, because the tracking lag grows with R(v) and the held error with the charge.

The dummy residual ρ was fitted on the schematic held_error bench of the hand-sized block (nmos 0.42/0.15 µm, pmos 0.84/0.5 µm), as that bench's bow over the relation's bow at ρ = 1 at each corner. SG13G2 has no block yet and takes 1, the largest SKY130 value.

| process | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| ρ, SKY130 | 0.556 | 0.147 | 0.995 | 0.238 | 0.988 |

What made the held error flat on SKY130 is kept as rules that the sizer writes into every sizes file. Each dummy device has its own inverter, fed from the hold-side gate net of its type, which is a property of the cells, and the two inverters that drive the hold-side gate are 0.5 µm long (driver_length). SG13G2 takes the same ratio of driver length to logic length (0.43 µm). The phase generator's other sizes are fixed per kit in the sizer's rules. The SG13G2 values are not yet simulated.

The capacitor is a square plate whose side gives the specified capacitance at the typical corner from the kit's area and edge capacitance, rounded up to 0.1 µm. The capacitance at each corner follows from the capacitor corner of the limits file.

## Results

### SKY130

The sizer made three designs from sizing/th_sky130.tcl, each signed off on its layout with `signoff run`, `bin/junction_check` and the crossings of the block description. None met every row that the hand-sized block meets, so th_tswitch keeps its hand sizes (nmos 0.42/0.15 µm, pmos 0.84/0.5 µm) and the item is open in signoff/pending (maktee:sizer).

| attempt | change | unit finger n, p (µm) | failed |
|---|---|---|---|
| 1 | margin 0.25, no leakage_ratio relation | 0.42/0.3, 0.42/0.5 | leakage_ratio 15.7 at sf on the capacitance-only extraction (rc run: every row met, sndr 63.69 dB worst, 62.24 dB at ss and −40 °C) |
| 2 | leakage_ratio relation added | 0.42/0.15, 0.83/0.35 | input_valid 0.311 mV at fs |
| 3 | margin 0.5 | 0.83/0.15, 0.54/0.5 | sndr 59.96 dB at ff and 1.62 V, 59.37 dB at ff and −40 °C |

Attempt 3 met every row of the junction check (leakage ratio 30.4 at sf). Its rc sign-off run is in build/sizer, not kept.

The predicted figures are compared with the benches on the schematic netlist (`signoff sim signoff/th_sky130.toml track ron droop held_error leakage --schematic`) at one point each. tests/sizer.test repeats the first three rows on the block's own sizes.

| figure | point | design | predicted | schematic | ratio |
|---|---|---|---|---|---|
| settle_ns | ss | hand | 70.1 | 76.9 | 1.10 |
| settle_ns | ss | attempt 3 | 103.8 | 108.2 | 1.04 |
| ron_kohm | tt | hand | 4.10 | 4.09 | 1.00 |
| hold-node current without junctions, pA | fs, 3VDD/4 | attempt 1 | −2.61 | −2.68 | 1.03 |
| held_error_bow_mv | ff | attempts 1, 2, 3 | 0.190, 0.171, 0.251 | 0.365, 0.321, 0.415 | 1.9, 1.9, 1.7 |
| plain leakage, pA | tt | hand | 8650 | 8652 | 1.00 |

The held-error relation is the weak part of the sizer. Its dummy residual was fitted on the hand-sized block and did not carry over to the other fingers, and on every attempt the relation over-rated the SNDR at ff, where the block's own SNDR is lowest. The bow comparison is kept in the tests as a listed miss. The schematic netlist carries no diffusion areas, so the hold-node current is compared without the junctions, which the sizer takes from its tables.

### SG13G2

`make size KIT=sg13g2` stops without writing sizes. No size meets the droop, sndr and leakage_ratio limits together, although each is met alone. With the predicted droop within 0.8 mV, a scan of the table widths (0.15, 0.3, 0.5 and 1.0 µm) and lengths gave a leakage ratio of 5.2 at most against 25. Before the leakage_ratio relation was added, the sizer chose nmos fingers of 0.15/0.2 µm and pmos fingers of 0.15/0.13 µm, with a predicted worst sndr of 67.3 dB at ss and droop of 0.43 mV at ff.

## Benchmark

`make bench-sizer` times the sizer and then an ngspice search on the track bench of the schematic at the sizer's worst settling corner. With the sizer's lengths and n/p ratio held, the search bisects the nmos finger width for the narrowest one that settles within 1.2 times the sizer's prediction. One run on attempt 1's sizer gave 4.6 s for the sizer and 6.1 s for the search, a ratio of 1.34. The search needed one ngspice run, because the sizer's finger was the narrowest of the grid and settled in 144.2 ns against the target of 165.3 ns, so this ratio says little. With a fixed finger of nmos 0.84/0.15 µm and pmos 1.26/0.5 µm in place of the sizer's, the same search made 9 runs in 51 s and stopped at 0.82 µm.

## Limitations

- The held error's bow was 1.7 to 1.9 times the prediction on every sizer design (table above).
- The tables hold lengths at three values per device, and the sizer does not interpolate between them.
- The settling figure leaves out the phase generator's delay from the clock edge, which the track bench includes.
- The gate current of the hold-side device is counted whole against out, although part of it flows to mid.
- Mid's junction capacitance is not in the tables, so the shunt time is an estimate. It is below 2 ns on both kits against a limit of 100 ns.
- A search where the tracking limit binds computes the settling of many candidates and takes many minutes, so the tests take the target just inside reach on the droop.
