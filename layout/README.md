# Layout

Every block (th_tswitch, th_plain, th_stack) is drawn by Magic from its built netlist, so a change to a schematic template or to the sizes reaches the GDS through `make netlist layout` with no edit here. `make layout` runs layout/block.tcl in batch Magic once for each block, with five variables in the environment:

| variable | value |
| --- | --- |
| CELL | the block's name, which also picks the nets that get probe labels |
| SIZES | build/KIT/sizes.tcl, whose `kit` entry selects layout/KIT.tcl |
| NETLIST | build/KIT/spice/CELL.spice |
| GDS | build/KIT/gds/CELL.gds |
| LEF | build/KIT/lef/CELL.lef, the abstract that Magic writes from the same cell |

Magic reads the rc file of the PDK that KIT names, set in the Makefile as MAGICRC_sky130 (sky130A.magicrc) or MAGICRC_sg13g2 (ihp-sg13g2.magicrc).

`make layout BUILD=FOLDER` puts the sizes, netlists, GDS and LEF under FOLDER in place of build/KIT. Each block prints a line with its width and height, the number of slices and the number of spine nets. The size is Magic's bounding box of the finished cell, so the device cells and the pad of an unused port are included.

## Floorplan

The netlist is flattened to unit transistors and one capacitor. Within each instance the nmos and pmos are paired in netlist order into slots, and each pair is turned so that a net held by both devices shares a column. The slots are split at instance boundaries into slices of about the capacitor's width. A slice holds a row of nmos over its ground rail, a routing channel, and a row of pmos in an nwell under the supply rail. Every other slice is drawn upside down, so neighbouring slices share a rail.

Every gate and every drain or source that is not on its row's supply gets a metal2 column. The nmos columns end on metal1 tracks in the lower band of the channel and the pmos columns in the upper band, so columns from the two rows never meet. A column that holds the same net in both rows is one wire through both bands. Tracks are packed by the left-edge method, and a net whose pins are all joined by such wires needs one track in either band.

Nets that join slices, rails of one supply, and nets with no common column climb a spine of metal2 lines left of the rows. The capacitor lies over all slices with its bottom plate on metal3, and the spare strip of that plate sits over the bottom-plate net's spine line, where via2 joins them. The top plate leaves on metal4 beyond the far edge of the plate and drops through a via stack to its own track.

The rail of each kind is the body that most of its devices share. Every nmos must sit on one substrate net. A pmos whose body is another net sits in an n-well of its own: the slots of each instance are ordered so that the rail's well comes first and each other well forms one run, neighbouring runs of different wells are kept `well_gap` apart, and such a well stops `well_gap` short of the rail's well. Its tap is a strip of ntap between the pmos row and the rail, joined to the well's net by one of the run's columns, which is stretched from its terminal to the strip. A slice that holds such a well is therefore taller by the gap and the tap. A device in such a well must have no terminal on the rail, and one of its devices must have a terminal on the well's net.

The nets that block.tcl names as phases and as quiet (mid and out) are kept apart where the kit's rules ask for it. A slot whose gate is a phase net and one of whose terminals is a quiet net gets columns at least `quiet_column_space` from its gate column, and `quiet_tracks` blank tracks are put between a quiet net's track and a phase net's track that would otherwise run side by side, also across the two bands. Both rules are off on SKY130, whose signed-off floorplan is kept as it is.

The nets that the testbenches probe get plain labels on their inner metal. A port that no device uses (agnd of th_plain and th_stack) is drawn as a metal2 pad left of the spine, so that every block has the same pins.

## Pins

Every port is brought out to the edge of the cell and labelled there, in netlist order, and `lef write -hide` turns the rest of the metal into obstructions. A port continues one of its own straight wires up to the edge at the wire's width: a track or rail runs on along metal1, and a column, spine line or pad runs on along metal2. Of these the shortest is taken whose path keeps `m1_space` or `m2_space` from every other net's metal and vias on its layer. The added wiring is nothing more than these continuations. The plates of the capacitor cover the cell on the metals above, so the pins stay on the two routing metals under them. The pin is the piece of the wire at the edge, vss carries USE GROUND and vdd USE POWER.

The edges are those of Magic's bounding box, which is also the LEF's SIZE. Positions below are the pin's centre in um from the lower left corner of the macro.

SKY130:

| block | in | out | clk | agnd | vdd | vss |
| --- | --- | --- | --- | --- | --- | --- |
| th_tswitch | met2 top, x 12.40 | met1 right, y 15.62 | met2 bottom, x 5.82 | met2 top, x 24.08 | met1 left, y 12.18 | met1 left, y 2.62 |
| th_plain | met2 top, x 17.22 | met1 right, y 16.96 | met2 bottom, x 6.86 | met2 left, y 3.12 | met1 right, y 11.30 | met1 right, y 3.12 |
| th_stack | met2 top, x 15.16 | met1 right, y 16.09 | met2 bottom, x 7.32 | met2 left, y 2.62 | met1 right, y 12.18 | met1 right, y 2.62 |

SG13G2:

| block | in | out | clk | agnd | vdd | vss |
| --- | --- | --- | --- | --- | --- | --- |
| th_tswitch | Metal3 top, x 11.89 | Metal2 right, y 19.72 | Metal3 bottom, x 6.25 | Metal3 top, x 20.25 | Metal2 left, y 12.68 | Metal2 left, y 1.48 |
| th_plain | Metal3 top, x 18.27 | Metal2 right, y 19.30 | Metal2 left, y 10.20 | Metal3 left, y 4.05 | Metal2 right, y 13.25 | Metal2 right, y 4.05 |
| th_stack | Metal3 top, x 14.36 | Metal2 right, y 19.55 | Metal3 bottom, x 7.25 | Metal3 left, y 2.15 | Metal2 right, y 12.86 | Metal2 right, y 2.15 |

Note that out leaves on its own track past the top plate's via stack, which adds 0.24 um of metal1 on SKY130 and 0.68 um of Metal2 on SG13G2. A port with no clear way to an edge stops the build.

## Kit file

layout/KIT.tcl defines the namespace `kit` that layout/common.tcl calls. All lengths are integers in nm.

| procedure | returns or does |
| --- | --- |
| `kit::classify MODEL` | `nmos`, `pmos`, `capacitor` or an empty string |
| `kit::transistor MODEL W L SIDE` | a generated unit device with its gate contact on SIDE (top or bottom), and its cell, bbox, diffusion box, gate contact and source/drain metal1 strips |
| `kit::capacitor MODEL W L` | a generated MIM capacitor, and its cell with the bottom plate, dielectric and top contact boxes |
| `kit::plate_via X Y` | a via from a metal2 line to the bottom plate |
| `kit::plate_stack X Y` | the vias from a metal2 pad to the top plate's metal |

The kit file also sets the variables `layers` (the Magic type for each role: li, m1, m2, m3, via1, ptap, ntap, nwell, plate_top and others) and `rules` (the spacings and sizes of the floorplan), which layout/common.tcl reads through `kit::layer` and `kit::rule`. Kit files call `layout::generate` for Magic's device generators, `layout::selected_box` to measure what a generator drew, and `layout::capacitor` for the MIM with its plate layer.

The routing assumes two metals under the capacitor, metal1 for tracks and metal2 for columns, with via1 drawn as a square cut whose metals stretch along their wires.

## SG13G2

SG13G2 has no local interconnect and its device contacts land on Metal1, so layout/sg13g2.tcl puts every role one metal higher than on SKY130.

| role | SKY130 | SG13G2 |
| --- | --- | --- |
| li (tap strips) | locali | Metal1 |
| mcon | mcon | Via1 |
| m1 (tracks, rails) | metal1 | Metal2 |
| via1 | via1 | Via2 |
| m2 (columns, spine, pads) | metal2 | Metal3 |
| m3 | metal3 (bottom plate) | Metal4 (plate via pads) |
| m4 | metal4 | Metal5 (bottom plate) |
| plate_top | metal4 | TopMetal1 |
| ptap, ntap | psubdiff, nsubdiff | psubdiff, nsubdiff |

The transistors are generated as sg13_lv_nmos and sg13_lv_pmos without their own vias, because the generator's Via1 stacks break the Metal1 and Metal2 spacing on 0.15 um fingers. `kit::transistor` places each device in a cell of its own (the device's name with `_vias`) and draws the Via1 stacks there. Every Metal2 piece that leaves on Metal3 must hold the 0.144 um2 minimum area by itself. The source and drain vias therefore sit at least 0.42 um from the gate's via, with Metal2 strips that run 0.51 um across the device and past it towards the rail. The gate's Metal2 runs 0.39 um towards the channel, and the column's via lands at its far end.

The taps are drawn as psubdiff and nsubdiff with the contact and Via1 in one 0.24 um strip. Magic's ptap and ntap types are not used, because they are written with SubCut and nBuLay and extracted as ptap1 and ntap1 devices.

The capacitor is a cap_cmim whose Metal5 bottom plate is 0.6 um larger than the MIM on every side. The strip on the spine side lies over the bottom plate's Metal3 line and is reached through Via3, a Metal4 pad and Via4 every 2 um. The top plate leaves on a TopMetal1 strap 1.64 um wide, kept 0.74 um from the MIM (MIM.e), and drops through TopVia1, Via4, Via3 and Via2 to its Metal2 track.

The Metal3 column ends of the two bands meet at one x, so the track pitch is 0.5 um (one via pad and one space). The plate is taller than the two slices, so every SG13G2 block is 27.00 um high.

The hold-side pmos of th_tswitch and th_stack sits in an n-well on mid and the pmos dummy in one on out (maktee::kits::bodies), 1.8 um (NW.b1) from each other and from the vdd wells. quiet_tracks is 1 and quiet_column_space 0.6 um on this kit. On the extracted th_tswitch they took the coupling of hold_side_n to mid from 3.7 to 2.0 fF and of hold_side_p to mid from 2.2 to 1.5 fF, and the SNDR that the held error allows from 60.6 to 63.4 dB at worst (held_error bench at the five corners in `signoff run`, the sign-off runs before and after the rules on the working tree after commit 4f9b58b, described in the SG13G2 block description).
