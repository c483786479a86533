# Device characterisation

The sizer works from device tables measured with ngspice. `make char` runs bin/characterise once per kit. The driver reads the corners from the kit's limits file, writes one run folder per corner and deck under build/char/KIT/, runs the decks of this folder in parallel with one ngspice thread each, and reduces the results to char/sky130.tcl and char/sg13g2.tcl. Both files are generated, committed and byte-stable, so a rerun on an unchanged PDK leaves git clean.

Every device of a kit is simulated at one reference width and stored per µm of it. All lengths of a kit share one netlist and one sweep, so a deck runs once per corner.

| kit | devices | lengths (µm) | reference width (µm) |
|---|---|---|---|
| sky130 | nfet_01v8_lvt | 0.15, 0.3, 0.5 | 0.84 |
| sky130 | pfet_01v8_lvt | 0.35, 0.5, 1.0 | 0.84 |
| sg13g2 | sg13_lv_nmos, sg13_lv_pmos | 0.13, 0.2, 0.5 | 0.3 |

The corners are every `[[corner]]` of signoff/th_KIT.limits.toml at its own supply and 85 °C, and tt_27, which is the tt corner at 27 °C. Every run uses gmin = 1e-15 S. SKY130 instances are given drain and source areas for a 0.29 µm diffusion (ad = as = 0.29 W), because the model has no junction otherwise. SG13G2 instances take the areas the kit's subcircuit computes.

## Tables

| table | axes | unit | bias |
|---|---|---|---|
| off_current | vgs (−VDD/2 to 0), vds (0 to VDD) | A/µm | source and body at the off rail |
| junction | v (0 to VDD) | A/µm | one junction, drain and source together at v from the body, gate at the source |
| on_resistance | vin (0 to VDD in 50 mV steps) | Ω·µm | source at vin, drain 1 mV above, gate and body at the rails |
| large_signal | vs (0 to VDD), vds (0 to VDD/2) | A/µm | gate and body at the rails |
| channel_charge | vin (0 to VDD) | C/µm² | gate charge between the off and on rails, source and drain at vin, less the overlap charge |
| overlap | vin | F/µm | gate to source and drain, channel deep off |
| released_charge | vin | C/µm² | charge leaving source and drain together as the gate turns off, less the overlap charge |
| gate_current | vg (0, VDD/2, VDD), vs and vd (0 to VDD in VDD/8 steps) | A/µm | SG13G2 only, absolute voltages, body at its rail |

For the pmos, off_current is mirrored (vgs is the source-gate voltage, vds the source-drain voltage, and the current flows from source to drain), and in large_signal the source is the upper terminal. Currents are positive in the conducting direction. The gate current is the current into the gate, signed. The on-resistance is taken from half the difference of drain and source current, which removes the junction current of an off device.

The channel charge follows its definition and so contains the gate-to-body part, which ends in the body rather than on the hold node. The released charge is the part that reaches source and drain, which is the one that sets the pedestal.

## Commands

| command | what it does |
|---|---|
| `make char` | both kits with JOBS parallel runs (2 unless given) |
| `bin/characterise KIT -jobs N` | one kit into char/KIT.tcl |
| `bin/characterise KIT -corner NAME -table NAME` | one corner and one table into build/char/KIT.tcl |

`-output PATH` and `-work FOLDER` move the table and the run folders. A run that is restricted to a corner or a table never writes char/. The driver fails, and writes nothing, when ngspice cannot start, exits with an error, or leaves a data file that does not fill the expected grid.

## Reading

`package require maktee` provides the reader.

| procedure | returns |
|---|---|
| `maktee::char::load KIT ?PATH?` | the table of char/KIT.tcl (or PATH), checked |
| `maktee::char::value KIT TABLE DEVICE CORNER LENGTH COORDINATE...` | the value, linear in every axis and in length |
| `maktee::char::axes KIT TABLE DEVICE CORNER LENGTH` | the axes of one entry |
| `maktee::char::corners KIT` | the corners the tables are made at |

A missing kit, table, device or corner, a length or coordinate outside the table, and a file that is garbled or incomplete all stop with an error that names what is missing. Nothing is extrapolated.

## Verification

tests/char.test compares one point of each table with a second ngspice run at tt, within 5 %. The on-resistance is checked against the time constant of 1 pF, the off-current and the junction current against the droop of 1 pF, the channel charge and the released charge against the step the gate leaves on 1 pF, the large-signal current against the slope of a 1 pF discharge, and the SG13G2 gate current against the droop of 1 pF with the gate high and low. The drift tests regenerate on_resistance (SKY130) and gate_current (SG13G2) at tt into build/tests/ and compare every value with the committed file within 1 %.

## Limitations

The per-µm values depend on width, so a device far from the reference width is predicted less well. The table below gives per-µm figures at tt relative to the reference width, at the shortest length. They come from one ngspice run outside the tests and are not regenerated by make.

| device | width (µm) | mid-rail conductance | off-current (vgs = 0, vds = VDD) |
|---|---|---|---|
| nfet_01v8_lvt | 0.42, 1.68, 3.36 | 0.89, 1.11, 1.18 | 0.78, 2.27, 2.94 |
| pfet_01v8_lvt | 0.42, 1.68, 3.36 | 0.99, 0.99, 1.00 | 1.67, 0.91, 0.77 |
| sg13_lv_nmos | 0.15, 1.0, 2.0 | 1.97, 1.17, 1.36 | 1.47, 1.32, 1.60 |
| sg13_lv_pmos | 0.15, 1.0, 2.0 | 1.65, 1.09, 1.09 | 0.48, 1.01, 0.93 |

Currents below about 1 fA per device are set by gmin and carry no information.
