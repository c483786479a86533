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

The input must stay at the value to be held for 1 ns after clk falls (t_valid). After that it may move anywhere between the rails. The hold-side gate is off 0.33 ns after clk falls at the slow corner, so t_valid holds a margin of three.

## Devices

Every switch device is built from one unit finger per type. The hand sizes are kept in sizing/hand_sky130.tcl, which the netlist writer and the layout script both read.

| device | type | fingers per type | unit finger n / p (W/L, um) |
|---|---|---|---|
| input-side gate, in to mid | nfet_01v8_lvt, pfet_01v8_lvt | 4 | 0.42/0.15, 0.84/0.5 |
| hold-side gate, mid to out | same | 4 | same |
| shunt, mid to agnd | same | 1 | same |
| dummy, source and drain on out | same | 2 | same |
| hold capacitor | cap_mim_m3_1 | 22.2 x 22.2 um | |

The pmos unit finger is 0.5 um long, not the 0.35 um minimum. At the minimum length the low-threshold pmos of the fs corner leaks about 0.4 uA at zero gate-source voltage at 85 C, and the reverse bias of VDD/4 left about 18 pA per finger in the hold-side gate. At 0.5 um the same bias leaves a tenth of that.

## Phase generator

The generator contains an inverter on clk, two NOR2 gates with cross-coupled feedback and two delay stages of long-channel inverters (L = 2 um), all of regular-threshold nfet_01v8 and pfet_01v8. When clk falls the hold-side gate opens first, the input-side gate one inverter pair later, and the shunt closes only after the input-side gate is off and the delay stage has passed. When clk rises the shunt opens first and the series gates close after the second delay stage. The non-overlap is read on the gate nodes: a series or shunt nmos counts as conducting once its gate is above 10 % of VDD, a pmos once its gate is below 90 % of VDD.

| net | drives |
|---|---|
| hold_side_n, hold_side_p | hold-side gate, and the dummy in antiphase |
| input_side_n, input_side_p | input-side gate |
| shunt_n, shunt_p | shunt |

These nets and mid are labelled in the layout, so the benches can probe them after extraction.

## Benches

| bench | figures | method |
|---|---|---|
| track | settle_ns, settle_up_ns, settle_down_ns | input steps VDD/4 to 3VDD/4 and back in hold; time from the clk edge that opens tracking to the last exit from the band of 0.1 % of the step around the input |
| droop | droop_mv, input_move_mv, pedestal_mv | six copies of the block: held at VDD/4 and 3VDD/4 with the input moved to either rail t_valid after clk falls, and two with the input kept still; droop from 0.1 us to 10 us of hold, the input move's effect against the still copy at 0.1 us, and the pedestal of the still copies |
| phases | nonoverlap_ns, hold_gap_ns, track_gap_ns, hold_delay_ns | one hold and one track edge, thresholds as above |

Every bench sets gmin to 1e-15 S. The waveforms are written by ngspice and measured by the Tcl post scripts beside each deck (benches/*.tcl), which fail on a missing, short or garbled file.
