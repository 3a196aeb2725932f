Preamplifier, trim DAC, ladder and calibration mux
==================================================

1. Trim DAC binary ratio
------------------------

The first DAC used one source per bit with widths of 1 to 16 um at L = 4 um. At
0.3 uA/um the narrow sources ran weaker than the wide ones, so bit 2 weighed
5.2 units and bit 3 11.2 units, and the steps at codes 3 to 4 and 7 to 8 were
1.9 and 2.7 times the others. Every bit is now built from separate W = 2 um
unit instances, which gives steps within 2% of each other at tt.

2. Gain away from the ladder common mode and over corners
---------------------------------------------------------

With 85 uA per pair and 2 kohm of degeneration per side, each pair is only
linear to about 0.35 V, so at a level shift of 0.25 V the gain falls to about
0.7 of its value at zero shift. At a bus common mode of 0.75 V the lower gate
of preamplifiers 0 and 15 sits at 0.56 V, its tail drops into triode and the
gain falls to about 0.4 of nominal. Over corners the gain at zero shift runs
from 2.5 (ff_hot) to 4.0 (ss_cold), because the device 1/gm and the output
conductance of the bleed sources (21 uS each at tt, which sit only 55 mV above
Vdsat) are a large share of the transfer. More degeneration needs a larger
load for the same gain, which lowers the pole further, so a fix needs about
twice the tail current, a cascoded bleed, or a bus common mode held closer to
1.0 V. It is not fixed in the first cut.

3. Tail headroom at tap 1
-------------------------

At the crossing of preamplifier 0 the sources of the pair on tap 1 sit at
0.27 V at tt, while the unit tail (nfet_01v8 L = 1 um at 5 uA/um) needs a
Vdsat of about 0.18 V and its cascode about 0.14 V. No choice of cascode gate
voltage gives both devices 50 mV of margin. Doubling the input width gains
only 15 mV and costs a quarter of the pole. A tail unit at a lower current
density or a higher ladder common mode is needed. It is not fixed in the
first cut.

4. Output pole
--------------

The 21 kohm loads with about 55 fF of output capacitance (bleed PMOS drains,
input device overlap, folder, coarse and DAC loads, wire) put the pole at
115 to 185 MHz against 600 MHz. Gain, load drop and current fix the load
resistance, so the pole follows from the current budget.

5. Calibration switches at mid-range taps
-----------------------------------------

The first mux used nfet_01v8 and pfet_01v8 transmission gates. At ss_cold
(1.62 V, -20 C) both halves are nearly off for signals near 0.9 V, because the
NMOS threshold with 0.8 V of source-bulk bias and the PMOS threshold together
exceed the supply, so the bus took over 20 ns to fall from tap 31 to tap 1
and stopped 160 mV short. The switches are now nfet_01v8_lvt (W = 4 um) and
pfet_01v8_lvt (W = 8 um, L = 0.35 um), which settle within 0.1 mV at every
corner.

6. Testbench reference drop
---------------------------

The ladder and mux benches first compared taps with their ideal voltages,
which hid a 0.6 mV drop across the 10 ohm reference source resistances in
every figure. Both benches now measure against the settled tap voltages.
