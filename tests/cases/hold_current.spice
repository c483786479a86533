.subckt leaky_out in out vdd vss at_vss=0 at_vdd=0 gmin_current=0
* current into out, linear in the input between its values at in = vss and in = vdd
bleak vss out i = {at_vss} + ({at_vdd} - {at_vss}) * v(in, vss) / v(vdd, vss)

* ngspice puts gmin across every diode junction, so a diode of no saturation current carries gmin times its bias
* the bias follows in to 1 V at in = vdd, where the current into out is gmin_current at gmin = 1e-15
bbias bias vss v = -v(in, vss) / v(vdd, vss)
vsense bias anode 0
dgmin anode vss junctionless
ffloor out vss vsense {gmin_current / 1e-15}
.model junctionless d is=1e-30
.ends leaky_out

.param plain_at_vss=0 plain_at_vdd=0 plain_gmin_current=0
.param stack_at_vss=0 stack_at_vdd=0 stack_gmin_current=0
.param tswitch_at_vss=0 tswitch_at_vdd=0 tswitch_gmin_current=0

.subckt th_plain in out clk agnd vdd vss
xleak in out vdd vss leaky_out
+ at_vss={plain_at_vss} at_vdd={plain_at_vdd} gmin_current={plain_gmin_current}
.ends th_plain

.subckt th_stack in out clk agnd vdd vss
xleak in out vdd vss leaky_out
+ at_vss={stack_at_vss} at_vdd={stack_at_vdd} gmin_current={stack_gmin_current}
.ends th_stack

.subckt th_tswitch in out clk agnd vdd vss
xleak in out vdd vss leaky_out
+ at_vss={tswitch_at_vss} at_vdd={tswitch_at_vdd} gmin_current={tswitch_gmin_current}
.ends th_tswitch
