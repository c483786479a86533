Design review findings
======================

Each finding of the design review of the track-and-hold plan, and each case of the second reading, is listed with the test or run that covers it. A finding that is still open names the step that will cover it. From 13 on, the rows carry the numbers of the review of the SG13G2 body tie. Rows 17.1 to 17.4 are cases found while the SG13G2 block was mended at ss and −40 °C and sized by the sizer, rows 18.1 and 18.2 cases of the crossing study, and rows 19.1 to 19.5 cases found while the datasheets and views were written.

.. list-table::
   :header-rows: 1
   :widths: 4 26 6 32 32

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A plain gate at the kit's minimum width needs a dummy of half that width, which has no model and no legal layout.
     - high
     - Every switch device is drawn from unit fingers of at least 0.42 um. Series gates are four fingers per type, the dummy two.
     - tests/run.tcl, sizes tests: the former hand sizes (tests/cases) and a copy with a width under 0.42 um, and every kit transistor of the built netlist at 0.42 um or wider. Sizer tests: every size the sizer writes for the SKY130 specification and for both kits at the lowest targets is at or above the kit's minimum (sizer.minimum_widths_every_sizing), and the series gate is exactly twice the plain gate by the finger counts (sizer.paper_rule). Signoff's lvs compares the drawn widths of all three cells, th_plain's one-finger dummy among them, and the droop and leakage benches run th_plain at every corner.
   * - 2
     - The switch that meets the sndr row settles far inside 1000 ns, so halving a series gate does not fail the tracking row.
     - high
     - A project row, settling_target, on track.settle_ns at 1.25 times the worst extracted settling. The half_series_width fault must fail it. The second entry, half_series_width_tracking, names the tracking row and is listed in signoff/pending because tracking cannot catch it.
     - signoff faults check in CI on both kits, entries half_series_width and half_series_width_tracking (settling_target 148 ns on SKY130 and 395 ns on SG13G2).
   * - 3
     - A failed crossing would add a whole cold corner, whose leakage ratio can never close.
     - high
     - Only the failed figure is kept as a row with its own temperature and supply, or listed as pending.
     - ``make crossings KIT=sky130`` and ``make crossings KIT=sg13g2`` run every bench of the study, the leakage and stack_leakage sweeps among them, at the crossings on both kits and write the generated tables "th_tswitch at the crossings on SKY130" and "... on SG13G2" (block descriptions, sections Crossings), with tests/crossings.test for the runner. SKY130 meets every judged figure. On SG13G2 two figures missed, each kept alone as a project row of signoff/th_sg13g2.toml at its crossing, run by CI: sndr_cold at ss and -40 C (met since, 61.72 dB) and leakage_ratio_cold at ff and -40 C (7.65 against 20, open in signoff/pending with its reason).
   * - 4
     - Settling predicted from the small-signal resistance overstates the transient by about 1.5 times.
     - medium
     - Characterisation sweeps the large-signal current and the sizer integrates it.
     - The large_signal table (char/, made by ``make char``) and its check in tests/char.test against the slope of a 1 pF discharge (4.214e-5 A from the table, 4.21e-5 A from the transient, SKY130 pfet at tt). The sizer integrates t = C ∫ dv / I over the step from the large_signal table (doc/sizer.md), and tests/sizer.test compares its worst settling with the track bench on the schematic of the sized block within 20 % (96.0 ns predicted against 100.1 ns on the sizer's sizes, and 70.1 against 76.9 ns on the former hand sizes). On the extraction the sizer's sizes settled in 118.6 ns at ss.
   * - 5
     - The droop budget is 89 pA at the ff corner with the low capacitor corner, not 100 pA, and SG13G2 gate current is not counted.
     - medium
     - The droop row is read at every corner of the limits file, among them ff with the low capacitor corner (0.88 pF). The SG13G2 part waits for that block.
     - signoff spec check, droop row at ff on both kits. On SG13G2 the extracted block drooped 0.667 mV at ff with the bcs capacitor (about 60 pA out of the hold node, against a budget of about 91 pA), most of it the forward current of row 13, against 0.742 mV predicted by the sizer (th_tswitch on SG13G2, section Droop and forward current). The gate_current table of SG13G2 (tests/char.test checks it against the droop of 1 pF with the gate high and low) gives 0.24 pA at tt and 1.6 pA at ff into the gate of one 0.15/0.13 um sg13_lv_nmos at VDD with source and drain at VDD/4 (85 C), the dummy's bias in hold, and 0.52 pA and 2.4 pA out of one sg13_lv_pmos gate at 0 with source and drain at 3VDD/4.
   * - 6.1
     - The input may move at the clk edge, before the hold-side gate is off, and the droop row reads only from 0.1 us on.
     - medium
     - The port table states a valid time of 3 ns after clk falls, twice the hold-side gate's turn-off delay at ss after extraction. The droop bench moves the input to a rail exactly then and compares the held value with a copy whose input stays still. At a valid time of 1 ns the extracted hand-sized block missed the input_valid row at ss (SKY130 block description, section Ports).
     - Project row input_valid (droop.input_move_mv at most 0.25 mV) at every corner.
   * - 6.2
     - The 1 ns non-overlap between series and shunt conduction was required but never measured.
     - medium
     - The phases bench reads the gap on the extracted gate nodes at both clock edges.
     - Project row nonoverlap (phases.nonoverlap_ns at least 1 ns) at every corner.
   * - 7
     - The landed extracted block missed the sndr row at every corner: 57.8 dB at tt, 59.1 at ss, 56.8 at ff, 59.3 at sf and 56.9 at fs on the project's sndr bench (capacitance-only extraction). Its held error sat near +1.6 mV from VDD/4 to about VDD/2 and fell by about 2.3 mV above it, while the schematic's rose almost in a straight line. At ss and -40 C the external decks read about 54 dB.
     - high
     - Each dummy device is driven by an inverter of its own from the hold-side gate net of its type, so that it turns on after that device is off. The nmos dummy had been on hold_side_p, which moves before hold_side_n, so it drew its channel charge through a still conducting switch at the lower levels. The two hold-side drivers are 0.5 um long, which slows the hold-side edges that couple onto mid and out. The search, with the figure of every attempt, is in the block description, section SNDR.
     - Binding rows sndr and sndr_mismatch in signoff run at every corner and eight seeds (64.77 dB worst, at fs, and 67.36 dB worst under mismatch, on the sizer's sizes), the printed held_error_bow and held_error_sndr rows, and tests/sndr.test for the arithmetic. The crossings at ss and -40 C, at ff with 1.62 V and at ff and -40 C were run once outside CI (block description, section Crossings), where the sizer's sizes read 64.06 dB at worst.
   * - 13
     - The sizer cannot see the forward current of the hold-side pmos's junction on out, which is about 50 of the 52 to 58 pA that leave out at ff held at 3VDD/4 once that pmos sits on mid.
     - high
     - The junction tables run into forward bias to 0.3 VDD at every corner, a hold_current_tied table gives the hold-side device with its body at VDD/2, and the sizer's droop and SNDR relations take the forward current of the junctions on out for the bodies of the kit description.
     - tests/char.test, char.check_forward_junction_sg13g2 and char.check_tied_hold_current_sg13g2 (table against the droop of 1 pF at ff within 0.2 %), and tests/sizer.test, sizer.droop_against_schematic_sg13g2 (0.742 mV predicted against 0.716 mV on the schematic at ff held at 3VDD/4). The droop row in signoff run reads 0.667 mV at ff (the SG13G2 block description, section Results).
   * - 14
     - With the hold-side pmos on mid the series path is stronger than the plain gate, and th_plain cannot take a pmos of its own width within the whole-finger rule.
     - medium
     - th_plain keeps two fingers per type with rail bodies, at finger widths that the sizer solves for the series conductance from the device tables, the hold-side pmos on mid from on_resistance_tied.
     - Project row equal_conductance in signoff run at every corner (0.937 at worst, at fs), the sizer's conductance_tolerance limit, tests/sizer.test, sizer.plain_width_by_hand, sizer.conductance_row_refuses and sizer.resistance_halves_sg13g2 (pmos half of the T-switch 24.93 kOhm against 24.97 predicted at tt).
   * - 15
     - An isolated p-well for the hold-side nmos would form a vertical npn that neither netlist contains.
     - medium
     - The hold-side nmos stays in the substrate.
     - tests/netlist.test, netlist.kit_bodies, and tests/layout.test, layout.one_substrate, which refuses an nmos body off the substrate net. Signoff's lvs compares every body of the three cells.
   * - 16
     - With every body on a rail the leakage ratio could reach 20 only near a width ratio W_n/W_p of 8, where the dummy nmos's gate current breaks the droop row at ff.
     - low
     - The hold-side pmos sits in an n-well on mid and the pmos dummy in one on out (layout/README.md, SG13G2), and the rejected routes are recorded with their figures.
     - Binding row leakage_ratio in signoff run at every corner (140.4 at worst, at ss) and leakage_floor (17.6 at worst, at tt), both again in bin/junction_check in CI. The block description, section Rejected routes, gives the former 5.53 at ss.
   * - 17.1
     - The SG13G2 block missed the project's sndr_cold row at ss and −40 °C (56.75 dB), where both devices of each series gate conduct weakly near VDD/2 and the 1 us track did not settle the step from the previous sample.
     - high
     - The input-side gate's fingers are three times as wide as the hold-side gate's. Its junctions lie on in and mid, so the width costs neither droop nor leakage ratio.
     - Project row sndr_cold in signoff run (61.72 dB), and the sizer's ss_cold corner with its own margin (tests/sizer.test, sizer.limit_checks_just_past and sizer.crossing_corner_skipped). The SG13G2 block description, section Rejected routes, records the widths tried.
   * - 17.2
     - The sizer wrote no SG13G2 sizes that the block could be built from: it had no relation for equal_conductance, read the hold-side pmos on mid with its body on the rail, and left the cold crossing out.
     - high
     - The plain gate's finger is solved for the series conductance, conductance_tolerance limits the ratio at every corner, the device tables hold on_resistance_tied, and the SG13G2 specification holds ss_cold. The hand sizes are removed.
     - signoff run on the block built by make size KIT=sg13g2 (every row met), tests/sizer.test, sizer.plain_width_by_hand, sizer.conductance_row_refuses and sizer.resistance_halves_sg13g2, and tests/char.test for on_resistance_tied.
   * - 17.3
     - The sizer refused a SKY130 specification with droop at 0.0875 mV that its own landed design meets, because the coarse grid held no passing design and the fine grid was not searched. It also passed over designs with a longer nmos than one that settled too slowly, which can settle faster.
     - high
     - The fine grid is searched when the coarse pass finds nothing. A refusal names every row that no design meets with its limit and best figure, and the report gives the binding row and the search. A slow design rules out only designs of the same nmos length.
     - tests/sizer.test, sizer.droop_found_off_coarse_grid, sizer.droop_fine_grid_edges, sizer.better_both_orders, sizer.refusal_best_both_orders, sizer.binding_both_orders and sizer.settling_longer_nmos_faster.
   * - 17.4
     - The tracking row cannot catch a half-width hold-side gate on either kit without a block slow enough to miss the sndr rows.
     - medium
     - settling_target catches it, and the analysis with three attempts per kit is recorded in each block description and in the fault's pending reason.
     - Fault half_series_width in signoff run on both kits. The fault half_series_width_tracking stays in signoff/pending.
   * - 18.1
     - On SG13G2's rc extraction the stack_leakage sweep at 27 C and -40 C fell back to transient operating points, which read tens of nanoamperes, because th_stack's mid floats in hold as 21 nodes joined by ohmic resistors.
     - medium
     - The crossing runner runs the leakage sweeps on the schematic as well, and its figures stand in, marked, where the rc sweep fell back; a sweep that falls back on both is a failure. Solver settings that were tried are recorded in the SG13G2 block description, section Crossings.
     - tests/crossings.test, crossings.schematic_stands_in, crossings.schematic_fallbacks_read, crossings.folder_matches and crossings.transient_sweep_fails, and the SG13G2 table (30.4, 0.0067 and 0.62 pA from the schematic).
   * - 18.2
     - On SG13G2 at ff and -40 C the T-switch's hold-node current (0.481 pA) stands 72 times above the floor, so the leakage ratio is a reading there, and it misses (7.65 against 20): the current is the dummies' gate current, which the T-switch does not suppress.
     - medium
     - The figure alone is the project row leakage_ratio_cold at ff and -40 C. The runner keeps a figure missed at a crossing that such a row holds and reports it.
     - signoff run on SG13G2 (the row fails and stays in signoff/pending with its analysis); tests/crossings.test, crossings.row_covers and crossings.missed_figure_kept_by_row.
   * - 19.1
     - A user of the block could not tell what agnd must supply, because no bench read the agnd current.
     - medium
     - The agnd bench reads the peak current that agnd sinks and sources at the hold edge, the charge of one edge, and the average and hold currents; the datasheet gives them.
     - Stretch rows agnd_sink, agnd_source, agnd_charge, agnd_average and agnd_hold in signoff run on both kits; tests/agnd.test, with a stand-in of known charge and the hand tables of tests/garbled.test.
   * - 19.2
     - The on-resistance was read only at analog ground, so its change over the input range was nowhere in the sign-off.
     - low
     - The ron_sweep bench reads the series path of th_tswitch and th_plain at levels from VSS to VDD, and the datasheet plots it at every corner.
     - Stretch rows ron_range, ron_range_plain and ron_spread in signoff run; tests/ron.test (ron_sweep.*) and tests/garbled.test; at VDD/2 it agrees with the ron bench (SKY130 description, section Benches).
   * - 19.3
     - Every port was a label on an inner track, so no abstract could be handed to the level above.
     - high
     - Each port runs on its own wire to the nearest cell edge and is labelled there; Magic writes the LEF beside the GDS, and the configurations list it.
     - Signoff's lef check on both kits in CI, and tests/layout.test, layout.pin_escapes and layout.pins_on_edges.
   * - 19.4
     - clk reaches only gates, so a long wire on it at the level above can break the antenna rule.
     - low
     - No diode is drawn in the cell. The datasheet gives clk's gate area and leaves the repair to the level above.
     - The datasheets, section Ports (gate area from the extracted netlist, tests/datasheet.test, datasheet.gate_area).
   * - 19.5
     - A symbol whose pins differ in order from the subcircuit's ports would netlist a wrong instance without any error.
     - medium
     - One xschem symbol per cell, with the pins in the order of the template's ports.
     - tests/symbols.test, which reads each symbol and template and refuses swapped, missing and garbled pins.
   * - 28.1
     - The SKY130 documents omitted the input frequency and source impedance behind the sndr figures, stated the hold-node current without out at agnd, and overstated the t_valid margin.
     - medium
     - Both documents and the valid-time deck state these conditions.
     - tests/datasheet.test, datasheet.kit_notes.
