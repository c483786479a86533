# maktee

maktee sizes leakage-suppressed analog switches and signs off the blocks built from them on the SKY130 and SG13G2 open PDKs. The first block, th_tswitch, is a track-and-hold whose sampling switch is a complementary analog T-switch after Ishida et al., "Managing Subthreshold Leakage in Charge-Based Analog Circuits With Low-VTH Transistors by Analog T-Switch (AT-Switch) and Super Cut-off CMOS (SCCMOS)", Section III. Two transmission gates in series carry the input to a 1 pF MIM hold capacitor. In hold their common node is tied to analog ground by a shunt pair, so the hold-side gate sees a reverse gate-source voltage whatever the input does. A phase generator of static CMOS gates inside the block derives the gate phases from clk with break-before-make timing. Two cells of the same frame, th_plain (a plain transmission gate of equal conductance) and th_stack (the two series gates without the shunt), are signed off beside it for comparison. The blocks are built on both kits from the same templates and benches, and are described in doc/th_tswitch.md (SKY130) and doc/th_sg13g2.md (SG13G2).

## Set-up

The tools listed under Tools and both PDKs under $PDK_ROOT must be in place. `make test` and `make signoff` do the rest of the set-up, so on a fresh machine they are the only commands needed. Both begin by checking the distribution packages that the steps use, tcl (tclsh and tcltest) and tcllib (math::fourier, for the sndr bench). A missing package is installed with `apt-get install -y -qq`, as the CI script does. Without apt-get, or when make does not run as root, they stop with a message that names the missing packages. `make datasheet` also checks for gnuplot and installs gnuplot-nox when it is missing. `bash .ci/run` installs the distribution packages it needs, runs the tests, builds both kits from source and signs both off.

## Commands

| command | what it does |
|---|---|
| `make signoff` | sizes the switch from sizing/th_sky130.tcl, writes the netlists, draws the layout with Magic and runs `signoff run signoff/th_sky130.toml` |
| `make signoff KIT=sg13g2` | the same on SG13G2, with signoff/th_sg13g2.toml |
| `make crossings KIT=sky130` | runs the benches at the crossings of the operating range on the built block, JOBS at a time, and writes the generated table doc/crossings_KIT.md; it prints each figure that misses at a crossing where a row of the configuration holds it, and exits non-zero when any other figure fails its row or a sweep finds no DC point on the rc extraction and the schematic |
| `make datasheet KIT=sky130` | writes the datasheet doc/datasheets/th_tswitch_KIT.md and its plots (doc/datasheets/KIT/*.svg) from the sign-off run in build/signoff/th_KIT, which `make signoff` leaves; it refuses a run made from other files than those in the tree |
| `make test` | runs the tests under tcltest (tests/run.tcl): the configuration reader, sizes, netlist writer, layout, bench measurements, spectrum arithmetic and device tables; the last line reads `N passed, N failed` |

A case listed in tests/known_misses.txt is skipped in that count and printed with its reason, and `tclsh tests/run.tcl -misses` runs those cases alone. `tclsh tests/run.tcl PATTERN` runs the cases whose names match a glob, and fails when no case matches.

`make size`, `make netlist` and `make layout` run the steps one at a time. `make size` runs the sizer (doc/sizer.md) on the kit's specification, or on the file given as SPECIFICATION, and writes build/KIT/sizer/sizes.tcl with a report beside it. The block is built from build/KIT/sizes.tcl, a copy of the sizer's file, on both kits. `make bench-sizer` times the sizer against an ngspice search on the track bench. `make char` regenerates the committed device tables of char/ for both kits (char/README.md). Everything else they write goes under build/, which is never committed. Besides the commands that make echoes, the steps and the bench print the following.

| command | prints |
|---|---|
| `make size` | the sizer's report, which is also written to build/KIT/sizer/sizes.txt: the unit finger and the width of each gate, the capacitor, the figures of the chosen design at every corner, the worst figure of each limit with its corner, the binding limit with its spare, the designs tried and the time taken, and the search grid |
| `make netlist` | nothing of its own when every netlist is written |
| `make layout` | Magic's log for each cell, ending in the line `layout: CELL is W um x H um in N slices, M nets on the spine` |
| `make bench-sizer` | each ngspice trial of the search with its settling, then the time, unit finger and settling of the sizer and of the search, the number of ngspice runs, the ratio of the two times and whether the search reached the sizer's finger |

Before its first step every build checks that the sizes files already in build/KIT give the kit named by KIT, and a goal that draws the layout (`make layout`, `make signoff`, `make junction-check`) also checks that PDK_ROOT holds the kit's PDK for Magic. A build that fails either check stops with a message that names the kit or PDK_ROOT and writes nothing. The sizing step checks the kit of the specification in the same way. A specification that is refused, by that check or by the sizer, removes build/KIT/sizes.tcl and the netlists and layouts built from it, so that no later step can use the block of an earlier specification.

## Sign-off

`signoff` is the project's sign-off tool. It checks DRC and LVS, extracts the layout and runs the benches of benches/ on the extracted netlist at every corner of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, the project's one list of open items, which CI prints.

`make signoff` ends in SIGNOFF OPEN today on both kits, because signoff/pending still holds rows: the next release's blocks, on SG13G2 the leakage ratio at ff and -40 C (leakage_ratio_cold, a row of the crossing study), on both kits the half_series_width_tracking fault, which analysis and three attempts put out of the tracking row's reach, and the junction area that the rc extraction drops, for which `make junction-check` stands in. The per-corner figures of a run are in build/signoff/NAME/spec/table.md and spec/values.csv beside it, and every run's deck and log below build/signoff/NAME/.

## Tools

| tool | used for |
|---|---|
| signoff | sign-off: DRC, LVS, extraction and the specification's rows |
| ngspice 45 | every simulation |
| Magic 8.3 | layout from Tcl scripts with the PDK's device generators, extraction |
| Netgen | LVS, through signoff |
| KLayout | DRC, through signoff |
| Tcl 8.6 with tcltest | the maktee package, the netlist writer, the characterisation driver, the measurements and the tests |
| tcllib | math::fourier, the spectrum of the sndr bench |
| gnuplot | the datasheets' plots |
| xschem | the cells' symbols (cells/*.sym) |
| GNU Make | the steps |

The SKY130 (sky130A) and IHP SG13G2 (ihp-sg13g2) PDKs are expected under $PDK_ROOT.

## Layout of the repository

| folder | contents |
|---|---|
| bin/ | the commands size (specification to sizes), netlist (sizes and templates to a netlist), kit_check (the kit of a sizes file or specification against KIT), characterise (device tables), junction_check, bench_sizer, crossings (the crossing study) and datasheet |
| cells/ | schematic templates and xschem symbols, one of each per cell; a symbol's pins follow the ports of its template |
| char/ | characterisation decks and the generated device tables |
| sizing/ | the sizer's specification per kit |
| maktee/ | the Tcl package: kit descriptions, configuration and sizes readers, sizer, netlist writer, measurements, spectrum arithmetic, table reader |
| layout/ | Magic Tcl scripts, one kit file per PDK |
| benches/ | ngspice testbenches, their Tcl post-processing and the t_valid of each kit |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tests, stand-in cells (tests/cases/) and planted faults (tests/faults/) |
| doc/ | block descriptions, the sizer description, the design review table, the generated crossing tables and the generated datasheets (doc/datasheets/) |
