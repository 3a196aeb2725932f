.. ===========================================================================
.. datasheet.rst  EDEFA converter datasheet
.. ===========================================================================

==============================================
EDEFA 6-bit 100 MS/s folding-interpolating ADC
==============================================

1 Description
=============

EDEFA converts a 0.8 Vpp differential input at a 0.3 V common mode into a
6-bit offset-binary code at 100 MS/s. A track-and-hold of NMOS-dominant
transmission gates and PMOS source followers in source-tied wells drives a
bus that sixteen differential-difference preamplifiers compare with a
32-segment res_high_po ladder. Four folding amplifiers of factor 4 and a
32-resistor ring interpolate by four for sixteen fine StrongARM comparators.
Two out-of-range preamplifiers, on the ladder's ends, give transitions 1
and 63 a real neighbour as fifth pairs of folders 3 and 0. Three coarse
comparators on the summed outputs of preamplifiers 3+4, 7+8 and 11+12
select the fold. A foreground search sets a 5-bit current DAC at the
sources of each preamplifier's pairs so that its folding zero crossing
lands on its own tap pair. In power-down the bias lines, tails and
preamplifier loads are switched off, and the trim registers keep their
codes.

2 Pins
======

The macro has the pins below. Every level is referred to VSS.

========== ========= =====================================================
Pin        Direction Function
========== ========= =====================================================
VDDA       supply    analog supply, 1.62 to 1.98 V
VDDD       supply    logic supply, equal to VDDA, always on
VSS        ground    analog and logic ground
VINP, VINN input     0.8 Vpp differential at 0.3 V, from 50 ohm a side
VREFH      input     1.2 V ladder top
VREFL      input     0.8 V ladder bottom
IBIAS      input     20 uA into the pin in every mode
CLK        input     100 MHz, 50% duty, rising edge samples
RST_N      input     asynchronous reset, clears the trim registers
PD         input     1 powers the analog blocks down at once
CAL        input     a rising edge requests the trim search, at least
                     25 us after power-up with PD low (section 3.2)
CODE[5:0]  output    offset binary, two clocks after the sampling edge
VALID      output    1 from 20 clocks after release, 0 in power-down
BUSY       output    1 while the search runs
========== ========= =====================================================

3 Operation
===========

3.1 Conversion
--------------

CLK rising holds the input. The comparators strobe at CLK falling and keep
their decisions, and the T/H tracks again from about 1.1 ns later (0.87 ns
at ff_hot and 1.55 ns at ss_cold). The logic registers the decisions at the
next rising edge and presents CODE one edge later. The fine word is a
32-state cyclic thermometer that gives f = (code - 2) mod 32, and the coarse
word picks the one value of f + 2 + 32h within 16 LSB of its estimate,
clipped to 0 and 63.

3.2 Calibration
---------------

A rising edge of CAL is held by a flop clocked by CAL itself, so a pulse
shorter than a clock or one given while CLK is stopped is kept, also through
power-down. The search starts once RST_N is high, PD is low and the wake
count has expired.

After power-up the DAC gate line needs up to 25 us with PD low to reach
its level, within 0.1%, where the DAC step lies within about 1% of its own
(the start-up rows of section 4 give each corner). A search that starts
earlier leaves wrong trim codes, and BUSY falls as usual. Raise CAL no
earlier than 25 us after VDDA, the references and IBIAS are up with PD low.

The search trims one preamplifier in each folder at once, in the five groups
of the table below, so that each of the comparators 0, 4, 8 and 12 reads one
member. Each member's signal pair is switched from the bus onto its own tap
pair, and the bus is parked on a tap pair at least 125 mV from every other
crossing.

===== ====================== ================ ===========
Group Members                Bus parked on    Bus level
===== ====================== ================ ===========
0     PL, 0, 1, 2            taps 2 and 30    -350 mV
1     3, 4, 5, 6             taps 10 and 22   -150 mV
2     7, 8, 9, 10            taps 18 and 14   +50 mV
3     11, 12, 13, 14         taps 26 and 6    +250 mV
4     13, 14, 15, PH         taps 30 and 2    +350 mV
===== ====================== ================ ===========

Each group waits for its members' inputs (4 clocks for the first group, 2
for the others), runs four successive approximations at once from the mid
code, then a second approximation over plus or minus 4 steps, and ends with
one check of one step per member while the other members hold their final
codes. A step ends on two agreeing decisions or a majority of three. The
trial codes are written to the trim registers at the end of the group, so
PD or RST_N during the search leave every register at its last complete
result. While BUSY is high every DAC adds half a step, which centres the
residual in conversion, the fixed outward sources of PL and PH are off, and
the twelve interpolating and three coarse comparators are held in reset.
The search takes 112 clocks when the first two decisions of every step
agree, and at most 162 when every step needs a third, as counted from the
search's state machine. The whole trim samples of the README (section 2)
took 112 to 120 clocks. BUSY marks the end of the search, and VALID stays
low for 8 clocks after BUSY falls.

The DAC step is 1.5 mV input-referred and the range is 23.25 mV either side.
All 18 DACs and the two end shifts hang on one gate line, whose current is
set by VREFH - VREFL across a string of the preamplifier's own degeneration
segments, so the step follows neither the resistor corner nor the
temperature. A keeper holds that line near its level through power-down.

3.3 Power-down and wake-up
--------------------------

PD switches the analog blocks off directly and clears VALID and the wake
counter at once, also with CLK stopped. Release is taken at the first rising
CLK edge that sees PD low, and VALID rises 20 clocks later. The trim codes
are kept through power-down.

4 Characteristics
=================

The table gives the main characteristics at the three corners: tt
(1.8 V, 27 C), ss_cold (1.62 V, -20 C) and ff_hot (1.98 V, 85 C). Every
figure comes from a schematic simulation with junction areas and estimated
wire loads, with fold_core extracted from its layout, in the signoff run of
the CI script on commit a9fcf11 (see the README, section 2).

============================================================================ ========= ========= ========= ===========
Parameter                                                                    tt        ss_cold   ff_hot    Limit
============================================================================ ========= ========= ========= ===========
Code error against the best-fit sine, 47.66 MHz, -0.56 dBFS, untrimmed (LSB) 1         1         1         at most 1
Gain error of that best-fit sine against the applied one, magnitude (%)      2.15      3.37      0.73      at most 5
SNDR of that sine, untrimmed (dB)                                            35.82     35.09     36.64     printed
Analog supply power (mW)                                                     11.96     -         13.63     16 at tt
Power-down current, CLK running (uA)                                         1.78      1.61      8.65      at most 10
Power-down current, CLK stopped (uA)                                         0.81      0.65      7.36      at most 10
Wake-up to valid codes (ns)                                                  256.3     256.4     256.3     at most 300
DAC gate line within 1% after power-up, PD low (us)                          16.85     18.20     15.63     printed
DAC gate line within 0.1% after power-up, PD low (us)                        21.39     22.77     20.19     printed
End transitions 1 to 4, 60 to 63 (LSB)                                       0.29      0.44      0.22      at most 0.5
Search clocks, logic bench count                                             112       -         -         at most 120
Trim DAC step, 8 seeds (mV)                                                  1.47-1.52 1.42-1.48 1.50-1.54 1.2 to 1.8
Half step, 8 seeds (mV)                                                      0.71-0.79 0.69-0.78 0.73-0.80 0.6 to 0.9
Comparator offset sigma, 8 seeds (mV)                                        2.36      1.98      2.75      at most 4
Crossings before trim, 8 seeds (LSB)                                         1.18      1.34      1.05      printed
Crossings after trim, no mismatch (LSB)                                      0.061     0.066     0.107     at most 0.3
============================================================================ ========= ========= ========= ===========

The code error is the largest distance of 128 codes from the quantised
best-fit sine, on a sine at 61/128 of the clock (47.66 MHz) and -0.56 dBFS,
with every trim code at mid-scale and no search. The best-fit sine differs
from the applied one by the gain error of the next row. At ss_cold 3.37% of
the 375 mV peak is 1 LSB, so against the ideal codes of the applied input a
code near the ends of the range can lie more than 1 LSB off.

The start-up rows ramp VDDA, VDDD, the references and IBIAS from zero in
20 ns with PD low, CLK stopped and no initial condition, and time the line
from the end of the ramp against its operating point.

The wake-up time is the later of VALID and settled codes after a release
from the power-down operating point, worst of a release with CLK running
(206.3 to 206.5 ns in the same run) and one with CLK restarted 60 ns after
release. The crossings after
trim come from one whole trim sample without mismatch at each corner
(trim_nominal bench). The eight mismatch samples of each corner run only
their first ramp in CI, because a whole sample takes about 37 CPU minutes.
Two whole samples at ff_hot on seeds outside CI's gave 0.252 and 0.163 LSB
after trim (README, section 2). INL, DNL, SFDR and SNDR after calibration
are not in this table, because the behavioural model is not built.

5 Curves
========

The first three curves come from schematic runs at tt of the first netlist,
before the present preamplifier, search order and drawn fold_core, and are
not yet remade. The last is the layout of fold_core.

.. image:: img/sine_tt.png

.. image:: img/wakeup_tt.png

.. image:: img/trim_tt.png

.. image:: img/fold_core_layout.png
