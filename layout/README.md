# Layout

Every block (th_tswitch, th_plain, th_stack) is drawn by Magic from its built netlist, so a change to a schematic template or to the sizes reaches the GDS through `make netlist layout` with no edit here. `make layout` runs layout/block.tcl in batch Magic once for each block, with four variables in the environment:

| variable | value |
| --- | --- |
| CELL | the block's name, which also picks the nets that get probe labels |
| SIZES | build/KIT/sizes.tcl, whose `kit` entry selects layout/KIT.tcl |
| NETLIST | build/KIT/spice/CELL.spice |
| GDS | build/KIT/gds/CELL.gds, the only file written |

Magic reads the rc file of the PDK that KIT names, set in the Makefile as MAGICRC_sky130 (sky130A.magicrc) or MAGICRC_sg13g2 (ihp-sg13g2.magicrc).

`make layout BUILD=FOLDER` puts the sizes, netlists and GDS under FOLDER in place of build/KIT. Each block prints a line with its width and height, the number of slices and the number of spine nets. The size is Magic's bounding box of the finished cell, so the device cells and the pad of an unused port are included.

## Floorplan

The netlist is flattened to unit transistors and one capacitor. Within each instance the nmos and pmos are paired in netlist order into slots, and each pair is turned so that a net held by both devices shares a column. The slots are split at instance boundaries into slices of about the capacitor's width. A slice holds a row of nmos over its ground rail, a routing channel, and a row of pmos in an nwell under the supply rail. Every other slice is drawn upside down, so neighbouring slices share a rail.

Every gate and every drain or source that is not on its row's supply gets a metal2 column. The nmos columns end on metal1 tracks in the lower band of the channel and the pmos columns in the upper band, so columns from the two rows never meet. A column that holds the same net in both rows is one wire through both bands. Tracks are packed by the left-edge method, and a net whose pins are all joined by such wires needs one track in either band.

Nets that join slices, rails of one supply, and nets with no common column climb a spine of metal2 lines left of the rows. The capacitor lies over all slices with its bottom plate on metal3, and the spare strip of that plate sits over the bottom-plate net's spine line, where via2 joins them. The top plate leaves on metal4 beyond the far edge of the plate and drops through a via stack to its own track.

Ports are labelled on metal in netlist order, and the nets that the testbenches probe get plain labels. A port that no device uses (agnd of th_plain and th_stack) is drawn as a metal2 pad left of the spine, so that every block has the same pins.

## Kit file

layout/KIT.tcl defines the namespace `kit` that layout/common.tcl calls. All lengths are integers in nm.

| procedure | returns or does |
| --- | --- |
| `kit::start` | sets Magic's units and turns interactive DRC off |
| `kit::classify MODEL` | `nmos`, `pmos`, `capacitor` or an empty string |
| `kit::layer ROLE` | the Magic type for a role (li, m1, m2, m3, via1, ptap, ntap, nwell, plate_top and others) |
| `kit::rule NAME` | a spacing or size used by the floorplan |
| `kit::transistor MODEL W L SIDE` | a generated unit device with its gate contact on SIDE (top or bottom), and its cell, bbox, diffusion box, gate contact and source/drain metal1 strips |
| `kit::capacitor MODEL W L` | a generated MIM capacitor, and its cell with the bottom plate, dielectric and top contact boxes |
| `kit::plate_via X Y` | a via from a metal2 line to the bottom plate |
| `kit::plate_stack X Y` | the vias from a metal2 pad to the top plate's metal |

The routing assumes two metals under the capacitor, metal1 for tracks and metal2 for columns, with via1 drawn as a square cut whose metals stretch along their wires.
