=======================================
Failures: folders, ring and comparators
=======================================

1 Fold testbench DC sweep
=========================

The first fold testbench swept the input with a DC analysis. Under the
simulator's HSPICE compatibility mode each of the 1581 points fell back to
gmin stepping, and one run took 9 minutes of CPU. The sweep was replaced by a
slow transient ramp (0.25 mV/ns), which takes about 13 s and lags the ring by
about 0.1 mV.

2 Fine comparator decided against a 1 mV input
==============================================

With the NAND set-reset latch on the StrongARM outputs directly, the comparator
resolved -1 mV as a one. The latch input whose series NMOS had its source
grounded loaded its output node more than the other, so the node pair was
unbalanced by the stored state and the comparator kept its last decision.
Two inverters now buffer each output, so the StrongARM sees equal loads
whatever the latch holds.

3 Coarse comparator output stuck
================================

The coarse comparator reused the fine comparator's buffer node names bp and bn,
which are also its input ports, so the buffers drove the second input pair and
q never changed. The internal nodes were renamed (bufp, bufn, setp, setn).

4 Kickback neutralization
=========================

Half-width dummy devices, gate on one input and source and drain tied to the
opposite drain, were added to cancel the gate-drain coupling. The differential
kickback fell only from 14.1 to 13.6 mV, while the comparator input load cut
the ring pole at ss_cold from 439 to 383 MHz, so the dummies were removed.
Waveforms show that the differential kick comes late in the regeneration, when
the latch current flows through the input devices in triode and lifts their
drains unequally. It scales roughly with the square of the input length (40 mV
at L = 0.6 um, 11 mV at L = 0.15 um), but the short devices raise the offset
sigma to 3.6 mV and cut the ring pole at ss_cold to 333 MHz.

5 Fine comparator offset at ff_hot
==================================

With 8 by 0.3 um input devices the offset sigma over eight seeds was 4.53 mV at
ff_hot, with one seed at 10.4 mV. Lengthening the latch and buffer devices of
that seed moved its offset by less than 1.3 mV, so the input pair dominates.
The input devices were widened to 12 um (3.6 um2), which gives 3.83 mV at
ff_hot. Their load cut the ring pole at ss_cold to 379 MHz, which was restored
to 433 MHz by lowering the ring resistors from 4.8 to 3.6 kohm.

6 Capacitance on the StrongARM drains
=====================================

A 2 by 2 um MIM capacitor on each input drain was tried, to let the pair
integrate longer before the latch takes over. The capacitor mismatch itself
raised the offset sigma at ff_hot to 5.2 mV, so it was removed.

7 Unbuffered latch with grounded set devices
============================================

To save the two buffer delays, the NAND latch was driven from the StrongARM
outputs directly, with each set input on the grounded device of its stack.
The -1 mV decision at ss_cold fell from 0.55 to 0.50 ns, but at ff_hot the
comparator again kept its last decision for 1 mV inputs of either sign, so the
buffers were restored.

8 Open at the end of the first cut
==================================

The items below miss their budgets and are not fixed yet.

- Folder gain at ff_hot is 1.31 (4.6 with a preamplifier gain of 3.5,
  against 6). The pairs run near weak inversion, so their gm falls with
  temperature, and the load resistors sit at their low corner. The load cannot
  simply grow, because the ring common mode at ss_cold is already 0.85 V.
  At tt the folder gain of 1.83 meets 6 only with a preamplifier gain of at
  least 3.3.
- Ring crossing error is up to 0.40 LSB (ff_hot). Most of it comes from the
  compressive folder shape at the quarter taps, and about 0.05 to 0.1 LSB is
  an output offset whose sign follows the slope.
- Fine comparator differential kickback through 2 kohm is 9.9 to 23.7 mV,
  against about 5 mV (0.1 LSB at a ring slope of 4.3 V/V).
- Fine comparator decision for -1 mV at ss_cold takes 0.55 ns, because q falls
  only after qb has risen through the second NAND gate.
- The strobe input loads the clock generator with 21 fF at tt, against the
  15 fF it assumes, mostly the 12 um tail device.
