# Device characterisation

The sizer works from device tables measured with ngspice. `make char` runs bin/characterise once per kit. The driver reads the corners from the kit's limits file, writes one run folder per corner and deck under build/char/KIT/, runs the decks of this folder in parallel with one ngspice thread each, and reduces the results to char/sky130.tcl and char/sg13g2.tcl. Both files are generated, committed and byte-stable, so a rerun on an unchanged PDK leaves git clean. Values are written to four significant digits, which keeps each file under 1.4 MB (1.18 MB for SKY130 and 1.35 MB for SG13G2).

Every device of a kit is simulated at three widths and three lengths, and every value is stored per µm of the width it was simulated at. All widths and lengths of a kit share one netlist and one sweep, so a deck runs once per corner. The widths and lengths are listed in the kit description in maktee/char.tcl and in the devices entries of each generated file. `make char JOBS=3` took 95 s for SKY130 and 471 s for SG13G2 on a machine shared with other runs, in the run that made the tables of commit fc0c57d. Most of the SG13G2 time went into the hold_current sweep at ss. The SG13G2 file of commit 15bd77e was regenerated with on_resistance_tied by `bin/characterise sg13g2 -jobs 3` in 504 s on a shared machine, of which the off_current deck at ss took about 460 s, and every other table came out byte-identical.

| kit | devices | widths (µm) | lengths (µm) |
|---|---|---|---|
| sky130 | nfet_01v8_lvt | 0.42, 0.84, 1.68 | 0.15, 0.3, 0.5 |
| sky130 | pfet_01v8_lvt | 0.42, 0.84, 1.68 | 0.35, 0.5, 1.0 |
| sg13g2 | sg13_lv_nmos, sg13_lv_pmos | 0.15, 0.3, 1.0 | 0.13, 0.2, 0.5 |

The smallest SG13G2 width is the minimum the kit allows.

The corners are every `[[corner]]` of signoff/th_KIT.limits.toml at its own supply and 85 °C, tt_27, which is the tt corner at 27 °C, and ss_cold, which is the ss corner at its supply and −40 °C, the cold end of the operating range. The limits file is read with the package's TOML reader, and every corner must give a name, a process, vdd and temp. A name or process is one word of letters, digits and `_ . + -`, vdd is a decimal number above zero and temp a decimal number above −273.15 °C. A name given twice, the names tt_27 and ss_cold and a file without a tt corner are refused. Every run uses gmin = 1e-15 S. SKY130 instances are given drain and source areas for a 0.29 µm diffusion (ad = as = 0.29 W at each width), because the model has no junction otherwise. SG13G2 instances take the areas the kit's subcircuit computes.

## Tables

| table | axes | unit | bias | values accepted |
|---|---|---|---|---|
| off_current | vgs (−VDD/2 to 0), vds (0 to VDD) | A/µm | source and body at the off rail | magnitude up to 0.01 |
| junction | v (−0.3 VDD to VDD) | A/µm | one junction, drain and source together at v from the body, gate at the source, negative v forward | magnitude up to 0.01 |
| hold_current | v (0 to VDD) | A/µm | gate and body at the off rail, drain at VDD/2, current into the source (the hold node) at v, its junction included | magnitude up to 0.01 |
| hold_current_tied | v (VDD/5 to 4VDD/5 in VDD/80 steps) | A/µm | as hold_current, with the body at the drain's VDD/2 | magnitude up to 0.01 |
| on_resistance | vin (0 to VDD in 50 mV steps) | Ω·µm | source at vin, drain 1 mV above, gate and body at the rails | above 0 |
| on_resistance_tied | vin (0 to VDD in 50 mV steps) | Ω·µm | SG13G2 only, as on_resistance with the body at the source | above 0 |
| large_signal | vs (0 to VDD in VDD/20 steps), vds (0 to VDD/2 in VDD/20 steps) | A/µm | gate and body at the rails | magnitude up to 0.01 |
| channel_charge | vin (0 to VDD) | C/µm² | gate charge between the off and on rails, source and drain at vin, less the overlap charge | above 0 |
| overlap | vin | F/µm | gate to source and drain, channel deep off | above 0 |
| released_charge | vin | C/µm² | charge leaving source and drain together as the gate turns off, less the overlap charge | any |
| gate_current | vg (0, VDD/2, VDD), vs and vd (0 to VDD in VDD/4 steps) | A/µm | SG13G2 only, absolute voltages, body at its rail | magnitude up to 0.01 |

The last column is what the reader accepts. No device of either kit carries 10 mA per µm of width, and a resistance, channel charge or overlap capacitance of zero or below cannot be physical. Currents near zero carry either sign, because gmin and the junctions of an off device set them.

For the pmos, off_current, hold_current and hold_current_tied are mirrored (vgs is the source-gate voltage, vds the source-drain voltage, and the current flows from source to drain), and in large_signal the source is the upper terminal. Currents are positive in the conducting direction. The gate current is the current into the gate, signed. The on-resistance is taken from half the difference of drain and source current, which removes the junction current of an off device. A channel current below 1 fA, which gmin sets (nfet_01v8_lvt near the supply at ss_cold), is read as 1 fA, and a channel current below −1 fA stops the driver.

The hold_current table is the hold-side device of the T-switch in hold. Its source is the hold node and its drain the shunted common node at VDD/2, and its body sits at the rail, so the source-body voltage raises the threshold. The off_current table keeps the source on the body and gave 14 times the hold-node current of the schematic's droop bench at fs.

The junction table is positive in reverse bias and negative in forward bias, where current flows from the p side into the n side. Its axis steps by VDD/20 from 0 to VDD and by VDD/80 from 0 down to −0.3 VDD, which covers VDD/4 + 50 mV of forward bias at every supply of 1 V and above. The finer steps are needed because the forward current is exponential. More than VDD/16 into forward bias, the current of neighbouring points differs by at most 1.9 times at 85 °C (nfet_01v8_lvt at ff), so a value read halfway between them is at most 5 % high. In hold_current_tied the channel current and the junction current cancel near VDD/2, so a reading there carries a larger relative error, on currents of a few pA/µm.

The hold_current_tied table is the SG13G2 hold-side pmos, whose body sits on the shunted common node (maktee::kits::bodies). Its source is forward-biased into the body when v is below VDD/2, by up to 0.3 VDD at VDD/5, and reverse-biased above. The deck makes it for every device of both kits. The junction forward sweep and this table run at an abstol of 1e-15 A in place of 1e-16 A, because at 1e-16 A no operating point was found for the 1 µm pmos in forward bias at fs. The forward sweep is one DC sweep from −VDD/80 down, so that each point starts from the one before.

The on_resistance_tied table is the SG13G2 hold-side pmos while the switch tracks. Its body is tied to the common node (maktee::kits::bodies), so it sits at the source and the device has no body effect, whereas on_resistance holds the body at the rail. Read at VDD/2 over every width and length, the tied pmos gives 0.51 to 0.60 times on_resistance at tt and 0.06 to 0.23 times at ss_cold, so on_resistance would overstate the series resistance of the T-switch. The nmos of the deck has its body on its source as well, so the table is defined for both devices, and at the rail where the body of a device sits on its source anyway the two tables agree.

The channel charge follows its definition and so contains the gate-to-body part, which ends in the body rather than on the hold node. The released charge is the part that reaches source and drain, which is the one that sets the pedestal.

## Commands

| command | what it does |
|---|---|
| `make char` | both kits with JOBS parallel runs (2 unless given) |
| `bin/characterise KIT -jobs N` | one kit into char/KIT.tcl |
| `bin/characterise KIT -corner NAME -table NAME` | one corner and one table into build/char/KIT.tcl |

`-output PATH` and `-work FOLDER` move the table and the run folders. A run that is restricted to a corner or a table never writes char/. The table is written to PATH.new beside the output and renamed to PATH only after it loads through the reader, so a table that fails its own checks never takes the place of the one before. An output that is a folder or cannot be written is refused before the first ngspice run.

The driver fails, and leaves the output as it was, when the limits file is refused, when ngspice cannot start, exits with an error or leaves a data file that does not fill the expected grid, and when the table made does not load. An error about the limits file, the output or the table names the file and the field at fault.

## Reading

`package require maktee` provides the reader.

| procedure | returns |
|---|---|
| `maktee::char::load KIT ?PATH?` | the table of char/KIT.tcl (or PATH), checked |
| `maktee::char::value KIT TABLE DEVICE CORNER WIDTH LENGTH COORDINATE...` | the value, linear in width, length and every axis |
| `maktee::char::axes KIT TABLE DEVICE CORNER WIDTH LENGTH` | the axes of one entry |
| `maktee::char::corners KIT` | the corners the tables are made at |

Widths and lengths are in µm. KIT must be one of the kits of maktee/char.tcl, and a table is loaded only under the kit named in its own kit field. Its devices must be devices of that kit, with the kit's model and polarity.

A table is checked in full when it is loaded, and a table that fails is not kept. Its corners, devices and data must not be empty at any level. Every corner needs a process, vdd above zero and temp above −273.15 °C, and every device needs widths and lengths above zero. Every entry of data must name a table of the list above, a device and a corner of the file, and a width and a length of its device. Its axes must rise and have two points or more, and its values must fill the grid and lie within the bounds of the table.

Every number, in the file and in the arguments of `value` and `axes`, must be a finite decimal number. Hexadecimal, Inf, NaN and integers with a leading zero (which Tcl reads as octal) are refused. A missing kit, table, device or corner, a width, length or coordinate outside the table, and a file that is garbled or incomplete all stop with an error that names the file and what is missing, or the value and the range it falls outside. Nothing is extrapolated.

## Verification

tests/char.test compares one point of each table with a second ngspice run at tt, within 5 %. These checks use the middle width of the device (0.84 µm on SKY130, 0.3 µm on SG13G2) and its shortest length, except the gate current, which is checked at a length of 0.5 µm. The on-resistance is checked against the time constant of 1 pF, for on_resistance_tied with the body of the pmos on the input, the off-current and the junction current against the droop of 1 pF, the channel charge and the released charge against the step the gate leaves on 1 pF, the large-signal current against the slope of a 1 pF discharge, and the SG13G2 gate current against the droop of 1 pF with the gate high and low. The width checks read on_resistance at mid-rail and tt between two table widths (nfet_01v8_lvt at 1.26 µm, sg13_lv_nmos at 0.6 µm, both at the shortest length) and compare it with a direct ngspice run at that width, within 10 %. The drift tests regenerate on_resistance (SKY130) and gate_current and on_resistance_tied (SG13G2) at tt into build/tests/ and compare every value at every width with the committed file within 1 %. A further check reads both on-resistance tables of the committed SG13G2 file at every corner, width and length, and requires on_resistance_tied to lie below on_resistance at VDD/2 and to agree with it within 0.1 % at the rail where the body sits on the source.

The forward bias is checked at ff, where it matters most, also within 5 %. The junction table at VDD/4 of forward bias (sg13_lv_pmos and nfet_01v8_lvt) and hold_current_tied at VDD/4 from the off rail (sg13_lv_pmos) are compared with the droop of 1 pF. Each run starts half of its 2 mV droop beyond the grid point, so that the table is read at a grid point and not between two forward points. In the run of `tclsh tests/run.tcl 'char*'` that accompanied the tables, the three agreed within 0.2 % (−5.812e-11 against −5.809e-11 A, 2.310e-7 against 2.306e-7 A and −2.889e-11 against −2.888e-11 A).

The reader is tested on hand tables in tests/cases/, loaded under a kit named small that the tests add to the kits, and on a junction entry with forward points and a hold_current_tied entry written by the tests. The driver is tested on a copy of the project with a stand-in for ngspice first on PATH, which writes the data of both on-resistance decks and the large_signal and off_current decks at a current the test chooses. These tests run in seconds and cover the limits file, the output checks, the rename of the table, a junction sweep one forward point short, a missing hold_current_tied file and a missing or garbled on_resistance_tied file, all of which the driver refuses, and a SKY130 run asked for on_resistance_tied, which is refused before ngspice starts.

## Limitations

The per-µm values are not linear in width, so a finger between two table widths carries an interpolation error. It is expected to be largest where the per-µm values change fastest with width, as for SG13G2 fingers between 0.15 and 0.3 µm, and where a device is near threshold, as for on_resistance near the rail at which the device stops conducting and for off_current and large_signal at small vds. The width checks of section Verification bound it only for the mid-rail on-resistance of nfet_01v8_lvt at 1.26 µm and sg13_lv_nmos at 0.6 µm, within 10 %. Elsewhere it is not measured, nor is the error in vds of a large_signal value between grid points.

The gate_current grid has VDD/4 steps in source and drain voltage, so a bias between grid points is interpolated coarsely. The hold-state bias (source and drain at VDD/4) is a grid point.

At the 1.08 V corners VDD/2 lies between the grid points 0.5 V and 0.55 V, where the pmos on-resistance falls by up to 7 times at ss_cold. A linear reading there is high. For sg13_lv_pmos at 0.15 µm and ss_cold, a direct operating point at 0.54 V (one ngspice op of four such devices with the gate at 0 V, the source at 0.54 V and the drain 1 mV above it, the body on the rail and on the source, at lengths of 0.2 and 0.5 µm; a one-off deck in the working tree of commit 15bd77e, not committed) gave 385 and 220 kΩ·µm for on_resistance at lengths of 0.2 and 0.5 µm against 596 and 324 kΩ·µm read from the table, and 41.9 and 45.7 kΩ·µm for on_resistance_tied against 49.5 and 49.6 kΩ·µm. At tt, where VDD/2 is a grid point, the same run agreed with the table to four digits.

Currents below about 1 fA per device are set by gmin and carry no information.
