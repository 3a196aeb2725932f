===================================================
Front end: design failures met in simulation
===================================================

1 Track-and-hold
================

1.1 Follower gain limited by drain-induced barrier lowering
-----------------------------------------------------------

The first follower (pfet_01v8_lvt, W=40, L=0.35) gave a gain of only 0.91
at tt, although its body is tied to its source. The drain sits at VSS, so the
drain-source voltage moves with the signal and the short channel's output
conductance takes about 8% of the gain. The length was raised to 1.5 um and
the width to 550 um to keep the source-gate voltage near 0.7 V.

1.2 Track settling lost with a large follower
---------------------------------------------

With L=2 and W=700 the gain passed 0.985 at every corner, but the bus
overshot and settled to only 5 mV (12 mV at ss_cold) after 4.0 ns. The
follower's gate-source capacitance (about 8 pF) no longer bootstraps at the
speed of the step and couples the bus back into the 250 fF hold node. The
gate area was cut to 825 um² (W=550, L=1.5), which settles to under 1 mV at
every corner and costs 0.0006 of full-scale gain at ss_cold.

1.3 Follower current set by the bias line's device width
--------------------------------------------------------

Driven from the bias cell, the followers drew 1.09 mA instead of 0.9 mA. The
bias cell's vbp_th diode is 20 um wide, while the earlier testbench line came
from a 4 um diode, and pfet_01v8 at L=1 needs about 20 mV more source-gate
voltage for 2.5 uA/um in the wide bins than at 4 um. The current sources were narrowed to
180 um and the testbenches now take vbp_th from the bias cell.

2 Clock generator
=================

2.1 Track delay four times too long
-----------------------------------

The first delay line loaded each of three L=0.5 inverters with a 33 fF MIM
capacitor and delayed the rise of trk by 3.9 ns after CLK fell at tt, which
would have left 1.1 ns to track. The capacitors were removed, and the three
long-channel stages alone give 0.91 ns at tt and 1.34 ns at ss_cold.

3 Bias
======

3.1 Wake-up of the switched lines limited by the vbn line
---------------------------------------------------------

After release every switched line settles to 5 mV in 122 to 152 ns, against
a budget of 60 ns. When the cascode lines rise, about 1000 um of unit sources
on vbn leave triode and return their excess gate charge to vbn. The vbn line
rises by 51 to 72 mV and recovers only with the reference diode's time
constant (about 40 ns for 20 uA into some 9 pF), and every line fed from vbn
follows it. With the load's unit sources moved to an ideal vbn, the same lines
settle in 42 to 68 ns at tt, so vbp_bleed and vcn_dac would still need more
feed current.

A poly link of 1.5 kohm in series with the reference diode made this worse
and was replaced by a wide, short link, which brought the settling time at tt
from 168 to 140 ns. A capacitor driven from a replica tail or from an
inverter on vcn_pre can cancel the returned charge, but the result swung
between 60 and 180 ns for a 10% change in the capacitor, so it was left out.
A helper diode of 80 uA on vbn, fed through a mirror from a separate
reference node and switched in 15 ns after release, brought the lines to 50
to 74 ns at tt. Its mirror error left vbn 15 mV low, and at ss_cold vbn took
270 ns, so it was not kept either. The fix needs a lower impedance on vbn
during wake-up that does not move its DC value, for example a cascoded helper
feed or a vbn buffer with a stability check. Either changes how vbn is made
and must be agreed for the shared interface.

3.2 Cascode bias stack below the unit's saturation voltage
----------------------------------------------------------

With the stack's triode device scaled from a 4 um design, vcn_pre and
vcn_fold left the unit sources at 0.184 V drain-source voltage at tt, at their
saturation voltage. The narrow-width effect moves the threshold between bins,
so the ratio does not carry over. The triode devices were narrowed to 4 and
3.3 um, which gives 0.20 V at tt, 0.17 V at ss_cold and 0.23 V at ff_hot.
