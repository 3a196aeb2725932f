.. ===========================================================================
.. failures.rst  design failures met in simulation, with cause and fix
.. ===========================================================================

=====================
EDEFA design failures
=====================

Each note gives a failure that a simulation showed, its cause and its fix,
or says that it is still open. The figures come from schematic simulations
at the corner named.

1 Whole converter
=================

1.1 Held charge dragged by the follower gate
--------------------------------------------

The first whole-converter run read every code 1 to 2 LSB off, high on a
rising input and low on a falling one. The T/H followers were 550 um by
1.5 um, and their gate capacitance (about 4.7 pF, bootstrapped by the source
in its own well) was twenty times the 250 fF hold capacitor. While the source
was still settling after the switch opened, it pulled the held charge along,
so the hold node kept moving for several nanoseconds. Under the 112 mV/ns
slope of the test sine the held bus moved 137 mV between hold and strobe at
tt (th_hold bench). The followers are now 200 um by 0.7 um and the hold
capacitors about 1 pF, so the gate is a fifth of the hold capacitor. The bus
moves at most 0.63 mV from 1.5 ns after hold to the strobe at every corner.
The price is a T/H gain of 0.97 against the 0.985 budget.

1.2 Simulation cost of the whole converter
------------------------------------------

The first whole-converter transient took about 31 CPU seconds per clock at
tt, against the 1.9 s per clock that the CPU budgets assume. About 2,800
transistors of the kit's BSIM4 models cost 5 to 10 us each per Newton
iteration, and every clock takes some 1,100 iterations, most of them while
the 19 comparators regenerate at scattered times. The trim DAC units were
merged into multi-finger devices and steered against the cascode line
instead of through local inverters, the coarse input dummies became single
gates, the trim bits are driven by kit inverters instead of buffers, and the
largest time step during quiet parts of a clock was raised to 0.2 ns. This
brought the rate to about 20 s per clock with five runs sharing the machine,
still about ten times the budget. The budgets of the sine, wake-up and trim
benches are therefore missed, and the trim bench stops each sample of the
sign-off run at a budget of 6,000 timepoints.

1.3 Merged DAC sources broke the binary ratio
---------------------------------------------

When the W = 2 um trim DAC units were first merged into single wide devices,
the least step at tt fell from 1.50 to 1.22 mV, because the wide devices fall
in other model bins than the unit. Each merged source is now one device of
W = 2 um fingers (nf), which keeps the unit's bin, and the least step is
1.42 mV at tt.

1.4 Bus off its tap pair at the first decisions at ss_cold
----------------------------------------------------------

In the full nominal trim run at ss_cold the bus stood up to 19.6 mV from
its tap pair at the first ten decisions of the search, against 0.6 mV,
while the calibration mux alone settles within 0.09 mV there. The bus
record of a nominal trim run at ss_cold shows the cause. When BUSY rises
the followers turn off and the bus first jumps, then creeps onto the tap
pair with a time constant of about 13 ns, the switch resistance of the mux
at 1.62 V and -20 C into the gates of the eighteen preamplifiers. From
3 clocks it took about 80 ns to come within 0.6 mV. The first wait of the
search is now 13 clocks, and the nominal trim run at ss_cold puts the bus
0.032 mV from its tap pair at the first decisions.

1.5 Trim registers never reset in the testbenches
-------------------------------------------------

The first trim and wake-up runs read every crossing 24 mV off and the
mid-scale code two LSB low. Those benches held RST_N low from time zero, and
in the trim bench CLK was stopped, so the asynchronous reset never saw a
falling edge and every trim register kept its start value of zero, which is
the DAC's far end. Every bench now raises RST_N at time zero and pulls it
low once.

1.6 Strobe gating did not shorten the search
--------------------------------------------

The twelve interpolating and three coarse comparators are held in reset
while BUSY is high, because the search reads only comparators 0, 4, 8 and
12. A nominal trim run at tt took 118,935 iterations with the gating and
118,528 without it. ``rusage`` shows why: 75% of the analysis time is
spent loading the device models, about 6.3 ms an iteration for every
transistor of the converter, and the idle comparators cost no more to load
than the active ones. The gating was kept because it removes the kickback
of fifteen comparators from the ring during the search.

1.7 Solver options move decisions that sit at a tie
---------------------------------------------------

With ``.options klu xtrtol=7`` the nominal trim run at tt gave 0.139 LSB
after trim, against 0.196 LSB with the sparse solver and the default
truncation tolerance. Every crossing before trim was equal to 0.001 LSB,
and preamplifiers 2 and 3 each ended one DAC code lower, so two decisions
of the search lay within the simulator's truncation error of their
threshold. KLU alone reproduced 0.4457, 0.196 LSB and 0.53 mV exactly in
1,642 CPU s against 2,309 s, so the trim deck uses KLU alone. The sine at
tt with KLU and xtrtol=7 kept its code error (1 LSB) and power
(11.06 mW), moved the SNDR from 35.79 to 35.75 dB and two of 128 codes by
one, and took 843 CPU s against 2,096 s, so the sine, wake-up, power-down
and transfer decks use both options.

The present netlist, with each DAC bit one instance, was compared again on
the nominal trim run at tt, both runs side by side with about nine runs
sharing the machine. KLU and xtrtol=7 gave 0.1181 LSB before and 0.126 LSB
after trim and 0.036 mV on the bus in 34,632 timepoints and 4,585 CPU s.
KLU alone gave 0.1181 LSB, 0.126 LSB and 0.033 mV in 64,026 timepoints and
7,780 CPU s, with every one of the 16 trimmed crossings equal to 0.001 LSB.
The trim deck now uses both options as well.

1.8 Device bypass flattened the slow ramps
------------------------------------------

With ``bypass=1`` added, the nominal trim run at tt kept its figures
(0.1183 and 0.1278 LSB, preamplifier 7 one code apart) and cut the device
load time from 3,478 to 2,308 s. At ss_cold the same options left folder 0
within 0.1 mV of zero over tens of millivolts of the first ramp, so the
bench found six crossings where four exist. Bypass skips devices whose
terminal voltages move less than the tolerance between time points, which
is exactly what a slow ramp does. It is off in every deck.

1.9 Outer crossing at the turn of the trim ramp
-----------------------------------------------

With the DAC unit set from the ladder, the end code moves the crossings of
PL and PH 22.7 mV outwards at tt instead of 23.5 mV. In three of the 24
trim samples of CI (tt samples 1 and 3, ss_cold sample 3) the crossing of
PH then lay within a few millivolts of the top of the bus swing, the
lagging ring crossed it twice after the turn of the ramp, and the bench
refused a sixth crossing of folder 0. The bench now drops every crossing
beyond transition 63 on the outer side of folders 0 and 3. Rerun on the
records of those three samples, it gives 0.72, 0.91 and 0.98 LSB before
trim, and a rerun of the eight tt samples gave every one a figure (0.52 to
1.41 LSB).

1.10 Repeated times in a whole trim record
------------------------------------------

Whole trim sample 3 at ff_hot, run outside CI, printed no figure because
the record's time did not increase. ngspice had taken steps below 10 fs
near 1.746 us, and wrdata prints nine digits, so several points carried
the same time. The reader now keeps the last point of each repeated time
and still refuses a time that goes back. The saved record then gave
0.884 LSB before trim and 0.196 LSB after.

1.11 Trimmed crossings at ff_hot (open)
---------------------------------------

Whole trim sample 1 at ff_hot, run outside CI, left preamplifier 3 at
-0.337 LSB against the row's 0.3 LSB. The four crossings of folder 3
(preamplifiers 3, 7, 11 and 15) sat at -0.337, +0.042, -0.150 and
+0.218 LSB, alternating with the folder slope, so they share an offset at
the input of comparator 12. The ring difference r12 - r28 at the last
decisions of those four preamplifiers averages +9.1, +13.9 and +11.2 mV at
tt, ss_cold and ff_hot in the same draw. The search nulls the decision of
comparator 12, while the row measures the zero crossing of the folder, so
about 10 mV of comparator offset on the ring stays in the figure. Over the
preamplifier and folder gain of about 4.44 at ff_hot (the preamplifier's
measured 3.30 times the folder's 1.35) it gives 2.3 mV at the bus
(0.18 LSB), against a mean of 0.187 LSB for the four crossings with the
slope sign taken out. The same draw gives comparators 0, 4 and 8 about
-8, -7 and +3.5 mV at ff_hot. 10 mV is about 2.4 sigma of the 4.3 mV that
16 draws outside the row's seeds give the comparator at ff_hot (note 4.9),
and the budget of plan section 8 allows 0.5 mV sigma at the folder input.

Samples 1 to 8 at ff_hot and 1 to 7 at ss_cold now have whole runs. At
ff_hot sample 4 also misses, with preamplifier 3 at -0.307 LSB and the
crossings of folder 3 at -0.248 LSB on average with the slope sign taken
out. Over the eight draws at ff_hot that folder averages -0.082 LSB (sigma
0.090 LSB from draw to draw), while folders 0 to 2 average within
0.013 LSB of zero, and at ss_cold it averages -0.048 LSB over seven draws.
So folder 3 carries a systematic part of 0.05 to 0.08 LSB besides the
random offset of its comparator. Its two ring taps differ most in the
extracted wire capacitance of the drawn core (35.8 fF on r12 against
28.1 fF on r28), and r12 alone runs next to the tap tracks of folders 0 and
2 (4.8 and 4.9 fF), whose comparators decide with a fixed sign while
preamplifiers 3 to 15 are searched. That cause has not been simulated on
its own. The next drawing of fold_core should run the two tracks of each
folder side by side between shields.

The fixes of the search (odd, even and odd passes, the half step, the
13-clock first wait), the saturated tails of note 3.4 and the off devices
of note 4.13 removed the systematic terms that the nominal runs showed.
What remains is mainly the comparator offset over the gain, whose three
redesigns (note 4.12) and three attempts at the folder gain (note 4.5) are
recorded, so the row stays open at ff_hot. Every whole sample above ran on
the netlist before the RC track delay line of note 2.5, whose devices
moved the seeded draws, so the present netlist has no whole sample. The
search by folder groups of plan section 6 replaces this search, and no
more whole samples of it are run.

1.12 Logic supply node taken for the parameter of the same name
-----------------------------------------------------------------

After the top level was split, every kit cell of edefa_analog sat unpowered
and the first sine held code 11. ngspice substituted the corner parameter
vddd for the node of that name on the long instance lines of edefa_analog
(143 pins), so the cells' supply became a floating node. The logic supply
is now called vdig inside edefa_analog and edefa, and the trim bench's ramp
deck names its own node vdig.

1.13 Die check at the start of the search run
---------------------------------------------

The trim bench first compared the ring of the search run 9 ns after its
start with the first ramp's, and found 2.3 mV between them even without
mismatch. The search deck starts from an operating point in which the logic
has not yet reset its trim bits, so the DAC line and the preamplifier
sources were still settling. The search deck now holds its input and a
stopped clock for 3 us after the reset before the comparison.

1.14 Comparator trip points in place
------------------------------------

The trim bench reads the trip point of comparators 0, 4, 8 and 12 from their
last eight decisions of each group, as the ring level between the highest
one decided low and the lowest one decided high. In the whole samples
without mismatch (trim_nominal) comparator 4 trips 3.3 to 5.2 mV off zero
and comparator 8 up to 5.5 mV, where the comparator bench sees no offset at
all, and in the two whole samples at ff_hot on seeds outside the row's the
trip points spread from -9.7 to +10.3 mV, three times the comparator bench's
sigma of 2.75 mV at ff_hot. The comparator in place decides on a ring tap
of a few kilohms, while its bench drives it from 2 kohm with no neighbours,
so its own kickback (11.8 to 31.7 mV through 2 kohm, open item) and the
kick of the three comparators beside it on the ring move the level it
decides on. The in-place spread over the 24 samples was not measured,
because the 24 whole samples do not fit in CI.

1.15 Device bypass in the search run
------------------------------------

Device bypass cut the search run by about 20% (1,464 s against 1,926 s of
analysis at tt), but it left preamplifier 10 one code lower at tt and put
the search deck's ring 18.3 mV from the first ramp's at ss_cold, where the
die check stopped the run. The search run keeps the options of the other
whole-converter decks.

1.16 Whole trim samples in CI (open)
------------------------------------

A whole trim sample of the grouped search is three runs of about 37 CPU
minutes together with eight simulations sharing the machine: two ramps of
51 to 59 s and a search run of 1,845 to 1,928 s of analysis (about 19,000
timepoints and 97,000 iterations for about 170 clocks, a 3 us settling
hold and 30 clocks after BUSY falls). The converter is not lighter than
before (note 3.16 and the open item light_converter), so the 24 samples of
the trim row need about 15 CPU hours. CI runs the first ramp of each and one
whole sample without mismatch at every corner.

1.17 Benches left on the old top level
--------------------------------------

The first CI run of the split top level ended in two bench errors after
77 minutes. The transfer bench finished its 32 minutes of analysis and then
failed to write the bus, which it still probed as xdut.vtp at the top of
edefa instead of xdut.xanalog.vtp, and the mux_settle bench still
instantiated the bias cell with the DAC cascode pin that the light DAC had
removed. Neither bench had been run on the merged netlist before CI. Both
were fixed and rerun at every corner with `signoff sim`.

1.18 A middle code one high at ss_cold (open)
---------------------------------------------

With the input selectors and the light trim DAC, the transfer bench at
ss_cold reads code 7 for a held input at the centre of code 6 (-328.6 mV,
untrimmed die at the mid codes), so transition 7 lies more than half an LSB
low there. tt and ff_hot read every middle code right. The cause has not
been analysed yet and no fix has been tried.

1.19 Search requested right after power-up
------------------------------------------

Every search bench starts from an operating point, where the DAC gate line
already sits at its level. In a run by hand at tt on one mismatch sample,
outside the benches and not repeated for this note, CAL came 50 ns after a
20 ns power-up ramp with PD low. The search ran while the line rose from
0.018 to 0.094 V, left every DAC at code 0 or 31, and the settled converter
then put the folding zero crossings up to 1.84 LSB from their tap pairs.
BUSY fell as usual. The line holds the gates of every DAC unit and is
charged only by the output mirror of the DAC reference, at about 6 uA.
The start-up bench ramps the supplies, references and IBIAS from zero with
PD low and no initial condition. The line comes within 1% of its operating
point 16.85, 18.20 and 15.63 us after the ramp at tt, ss_cold and ff_hot,
and within 0.1% after 21.39, 22.77 and 20.19 us (schematic, CI run of
commit a9fcf11). Two mismatch samples at ss_cold (`signoff sim --samples 2
--seed 300`) moved both figures by less than 0.4 us. A DC sweep by hand of
one DAC half unit at each corner's line level moved its current 8.6 to 13
times as much as its gate in relative terms, so 1% on the line is 9 to 13%
on the DAC step and 0.1% about 1%. The circuit is unchanged. The
datasheet asks for CAL no earlier than 25 us after the supplies,
references and IBIAS are up with PD low, and both start-up times are
printed at every corner.

2 Track-and-hold, clock generator and bias
==========================================

2.1 Follower gain and track settling
------------------------------------

A follower of 40 um by 0.35 um gave a gain of only 0.91 at tt, although its
body is tied to its source. The drain sits at VSS, so the drain-source
voltage moves with the signal and the short channel's output conductance
takes the gain. A follower of 700 um by 2 um then passed 0.985 at every
corner, but its 8 pF gate no longer bootstrapped at the speed of a full-scale
step, and the bus settled to only 5 mV after 4.0 ns. The 550 um by 1.5 um
follower that followed settled in time, but failed in the whole converter
(note 1.1).

2.2 Follower current set by the width of the bias diode
-------------------------------------------------------

Driven from the bias cell, the followers drew 1.09 mA instead of 0.9 mA,
because the wide vbp_th diode needs about 20 mV more source-gate voltage at
2.5 uA/um than the 4 um diode of the first testbench. The current sources
were narrowed to 180 um, and the T/H testbenches take vbp_th from the bias
cell.

2.3 Track delay four times too long
-----------------------------------

The first delay line loaded three long-channel inverters with 33 fF
capacitors and raised trk 3.9 ns after CLK fell at tt, which would have left
1.1 ns to track. Without the capacitors the line gives 0.91 ns at tt and
1.34 ns at ss_cold.

2.4 Wake-up of the switched bias lines (open)
---------------------------------------------

After release every switched line settles to 5 mV in 122 to 152 ns, against
a budget of 60 ns. When the cascode lines rise, about 1,000 um of unit
sources on vbn leave triode and return their gate charge to vbn, which rises
by 51 to 72 mV and recovers with the reference diode's time constant of
about 40 ns. A wide, short link on vbn brought tt from 168 to 140 ns. A charge
canceller and a switched helper diode were tried and removed. The whole
converter still settles its codes well before VALID rises (wakeup bench).

2.5 Track delay short at the fast corners
-----------------------------------------

The three long-channel inverters of note 2.3 started tracking 0.727 ns after
CLK fell at ff_hot and at ff_passives_high, against the 0.8 ns that the
track_after_strobe row asks at ss_cold. An inverter chain spreads about 1.9
times over the corners, and channels of 0.6 um gave 0.846 ns at ff_hot but
1.609 ns at ss_cold, which takes the time from tracking.

The line now charges a 50 fF MIM capacitor from a 4 um PMOS through a
6.2 kohm poly resistor, read by an inverter with a strong PMOS and a weak
0.8 um NMOS that trips later in the charge at ff and 1.98 V. The clockgen
bench (schematic) puts the start of tracking at the times below after CLK
falls.

================ ==========
Corner           Start (ns)
================ ==========
tt               1.090
ss_cold          1.553
ff_hot           0.873
sf               1.097
fs               1.100
ff_hot_low       1.063
ss_cold_high     1.121
ss_passives_low  1.347
ff_passives_high 1.110
================ ==========

The track window at ss_cold falls from 3.81 to 3.65 ns, where a full-scale
step still settles to about 0.38 mV against 1 mV (a copy of the th_track
bench with a window measurement). The resistor and capacitor corners follow
the device corners at ss_cold and ff_hot, so the line saves only about
0.09 ns at ss_cold against a longer chain.

The resistor and capacitor also moved the seeded mismatch draws of every
whole-converter bench, so the crossings before trim of the trim row's seeds
changed (0.720 to 0.592 LSB for sample 1 at tt in a CI run of the line).
The line was first held back for that reason while whole trim samples of
the earlier draws were still running outside CI. Those samples stopped
when the search by folder groups was chosen to replace the present one,
and the line went back into the netlist.

2.6 Track-and-hold against the real bus load (open)
---------------------------------------------------

The T/H benches loaded the bus with 0.4 pF. With the real load (18
preamplifier inputs behind their selectors, the park switches and 60 fF of
wire, about 1.4 pF a line) the held bus moves 19.7, 17.9 and 23.7 mV from
0.3 ns after hold to the strobe at tt, ss_cold and ff_hot against 1.25 mV,
and the track settling error at 4 ns is 10.5, 16.5 and 4.7 mV against the
plan's 1 mV (th_hold and th_track benches). With the preamplifiers on the
bus directly, as before the selectors, th_hold gives 8.4 mV at tt, so the
estimate had hidden it. The follower's output resistance is 277 ohm at tt
and its gate is bootstrapped against the hold capacitor in hold. Current
sources 2.5 times wider still gave 8.5 mV at tt. The follower needs a
redesign, which is open.

2.7 Parked bus dragged by the T/H at BUSY
-----------------------------------------

The bus stood 45 mV off its park taps 2 clocks after BUSY rose at ss_cold.
The follower current-source gate line (about 3 pF) took about 15 ns to turn
off, and the rising hold nodes coupled into the bus through the follower
gate meanwhile. The BUSY pull-ups in the T/H were widened from 1 to 8 um
(gate line) and 4 um (hold nodes).

3 Preamplifier, trim DAC, ladder and calibration mux
====================================================

3.1 Trim DAC binary ratio
-------------------------

The first DAC used one source a bit with widths of 1 to 16 um at L = 4 um.
At 0.3 uA/um the narrow sources ran weaker than the wide ones, and the steps
at codes 3 to 4 and 7 to 8 were 1.9 and 2.7 times the others. The bits are
now built from W = 2 um units (note 1.3).

3.2 Calibration switches at mid-range taps
------------------------------------------

With nfet_01v8 and pfet_01v8 transmission gates, both halves were nearly off
near 0.9 V at ss_cold, and the bus stopped 160 mV short of tap 1 after 20 ns.
Low-threshold switches (nfet_01v8_lvt 4 um, pfet_01v8_lvt 8 um by 0.35 um)
settle within 0.1 mV at every corner.

3.3 Preamplifier gain off the ladder common mode
------------------------------------------------

With 85 uA a pair and 2 kohm of degeneration a side, the first pairs were
linear to only about 0.35 V, so at a level shift of 0.25 V the gain fell to
about 0.7 of its value at zero shift, and at a 0.75 V bus the tail of the
tap-1 pair dropped into triode. The preamplifier now uses lvt pairs of
40 um by 0.3 um in source-tied wells, 3.96 kohm of degeneration a side and
22 kohm loads, and its least gain over bus common modes of 0.75 to 1.25 V
is 3.46, 3.51 and 3.30 at tt, ss_cold and ff_hot (preamp_gain bench).

3.4 Tail headroom at tap 1
--------------------------

A cascoded tail at 5 uA/um needs about 0.46 V, while the source of the
tap-1 pair sits at 0.19 V at ff_hot. Each input device now has one tail of
60 um by 1 um in weak inversion on a local gate line fed from the bleed
line, and the least margin is 145, 136 and 67 mV at tt, ss_cold and ff_hot
(preamp_headroom bench). Such tails have only 110 to 210 kohm of output
resistance, so the crossing of a trimmed preamplifier moved 0.73 to 1.0 mV
with the level shift at ff_hot. L = 2 um, wider inputs and L = 4 um gave
0.98, 1.0 and 0.40 mV (the last too large an area). W = 60 um balances the
two effects that move the crossing, and the move is 0.06, 0.45 and 0.40 mV
(preamp_shift bench, 0.5 mV allowed).

3.5 Trim current at the preamplifier output
-------------------------------------------

The first DAC injected at the preamplifier outputs, so a search at zero
level shift left Vos (1 - A(0)/A(L)) in conversion. The DAC now steers its
units between the sources of each pair, across the degeneration, where
with split tails and source-tied wells it acts as an exact input offset
whatever the gain. Each bit takes half its units from each pair, because a
unit carries about 3% more at a source of 0.64 V than at 0.27 V and a bit
on one pair broke the binary ratio. Fingers made with nf gave 18.5 units
for 16 in these models, so every unit is its own instance. Steering against
the fixed cascode line failed with the sources at 0.2 to 0.7 V, where both
sides conduct in triode, so local inverters drive both sides.

3.6 Preamplifier load drop and pole (open)
------------------------------------------

The bleed sources need about 0.4 V to stay saturated, and with a load drop
of 0.24 V the gain fell to about 1.3. The load drop is therefore 0.54 to
0.57 V against 0.35 V, and the output pole 130 to 150 MHz against 600 MHz.

3.7 Power-down current of the new preamplifier
----------------------------------------------

With the new preamplifier the converter drew 42.6 uA in power-down at
ff_hot against 10 uA. Probing each block's supply showed 1.2 uA a
preamplifier 300 ns into power-down, flowing through the loads and the
pairs into the trim DAC, whose unit gate line decays only through its own
diodes. A thick-oxide footer under the tails and pull-ups on the pair
sources were tried first and did not help, because the current did not
pass through the tails. A PMOS header between VDDA and the two loads, off
in power-down, brings the preamplifier to 9 nA and the converter to
7.55 uA at ff_hot. The idle-strobe NOR of the clock generator also leaked
about 1.5 uA through its 32 um PMOS devices, and now takes the clock
generator's hold request, so both are off in power-down.

3.8 DC sweeps under signoff
---------------------------

signoff runs ngspice in its HSPICE compatibility mode, where every DC point
of a deck with the new preamplifier fell into gmin stepping, and the
headroom bench took 117 s against 3 s run directly. The headroom bench uses
a few operating points instead of sweeps. The gain and DAC sweeps are still
slow (1 to 4 CPU minutes a corner).

3.9 DAC step against the resistor corner
----------------------------------------

The unit current was mirrored from IBIAS, while the step is that current
times the degeneration, so the step followed the resistors: 1.05 mV at
ss_passives_low and 2.10 mV at ff_passives_high against 1.2 to 1.8 mV, the
half step with it (dac_step bench, crossed corners). The unit is now set by
a new block, dacref, which holds VREFH - VREFL across a string of 24
degeneration segments between two followers kept at equal current, so the
step is a ratio of like resistors times the bench reference.

3.10 DAC step against the supply
--------------------------------

With 1 um long PMOS mirrors in dacref the step rose about 10% from 1.62 V to
1.98 V at ss and 7% at ff, and ff_passives_high read 1.809 mV against
1.8 mV (dac_step bench, 25 segments). Mirrors of 4 um length cut the
supply term to about 3.5% (operating points of dacref and one DAC at five
corners), and 24 segments recentred the step.

3.11 DAC reference start-up and power-down leakage
--------------------------------------------------

The first dacref pulled its loop node to VSS and its mirror gate to VDDA in
power-down. The low follower then conducted backwards into the loop node,
and 5.6 uA flowed through the string at tt (bias bench). After release the
string had floated up to the follower thresholds, and the loop took over a
microsecond to start at tt and ss_cold (vbd at 45 mV and 7 mV 300 ns after
release). The sinks now sit on a footer, the loop node is pulled up, the
mirror gate is left free, and a 2 uA sink on vbn below the low end carries
the string current at release. The mirror gate area was cut four times
because its slew at the string current set the start. The reference now
leaks 38 nA at ff_hot and its line settles to 5 mV in 95 to 141 ns at the
nine corners (bias bench), still slower than the other lines.

3.12 Preamplifier gain at the crossed corners (open)
----------------------------------------------------

The least gain of preamplifiers 0 and 15 is 2.75 at ff_hot_low (bus at
1.25 V) and 2.79 at ss_passives_low (bus at 0.75 V) against 3 to 4
(preamp_gain bench). At
1.62 V the outputs sit at about 1.03 V, so with the bus at 1.25 V the
device on 1.44 V keeps only 0.12 V across it at ff_hot_low, while with the
bus at 0.75 V the tail under the 0.56 V gate keeps 48 mV at ss_passives_low.
The input Vgs would have to exceed 0.49 V at fast and hot and stay below
0.44 V at slow and cold. Three changes were tried on preamplifier 0 at the
three bus common modes (a deck of the gain bench's stimulus, least gain):

==================================== =========== =============== ======
Change                               ff_hot_low  ss_passives_low tt
==================================== =========== =============== ======
none                                 2.74        2.79            3.46
bleeders 28 um (outputs higher)      2.96        1.76            3.22
input devices 80 um                  2.35        3.09            3.47
both                                 3.00        2.26            3.30
==================================== =========== =============== ======

None holds both ends, and the preamplifier is left as it was.

3.13 Preamplifier offset and tail mismatch (open)
-------------------------------------------------

The new preamp_offset bench gives an offset sigma of 5.80, 6.19 and 5.44 mV
at tt, ss_cold and ff_hot over eight seeds against 4 mV, and a mismatch of
the tails of pair 1 against those of pair 2 of 0.96, 1.07 and 0.86% sigma
against 0.3%, on a systematic -4.7% between the pairs of preamplifier 0.
The same bench with the first dacref, whose extra devices changed the
draws, gave 4.27, 4.64 and 3.93 mV and 0.70, 0.77 and 0.63%, which shows how
loose a sigma of eight seeds is. The split tails run in weak inversion,
where a 60 um by 1 um device mismatches by about 1.5% sigma, and each
tail's error reaches the input as its current times the 3.96 kohm segment,
about 2.5 mV. A 0.3% tail needs about 2000 um2 in weak inversion or some
0.3 V of source degeneration, more than the 0.2 V of compliance.

A sensitivity run of the bench's operating point (1 mV on each gate in turn)
splits the offset at tt into 3.72 mV from the two bleeders, 3.15 mV from the
four input devices and 2.77 mV from the four tails, so the tails alone
cannot bring it under 4 mV. Three changes were run on the preamp_offset,
preamp_gain, preamp_headroom, preamp_shift and dac_step benches at tt,
ss_cold and ff_hot, with the tail and input copies of the headroom bench
resized to match. The table below gives the worst corner of each row.

========================================== ======= ====== ====== ======== ===== =========
Change                                     offset  tails  gain   headroom shift DAC step
                                           (mV)    (%)           (mV)     (mV)  (mV)
========================================== ======= ====== ====== ======== ===== =========
none                                       6.19    1.07   3.28   66.6     0.44  1.38-1.54
tails 240 um by 4 um, diode 28.24 um by 4  5.94    0.27   3.28   65.6     0.25  1.40-1.55
as above, inputs 80 um, bleeders 57.9 by 2 3.68    0.27   3.40   100.6    0.39  1.41-1.56
as above, feed 21.6 um, diode 319.4 by 4   (3.19)  (0.23) (3.70)
========================================== ======= ====== ====== ======== ===== =========

The second change meets every preamplifier row, but it breaks the wake-up.
The tail line now carries about 10 pF, which its 5 uA feed charges at about
0.5 V/us, and a transient of 18 preamplifiers released from power-down at tt
left the line 0.36 V short of its value 600 ns after release (the first cut
settles within 1 mV in 185 ns). The larger bleeders also slow the shared bleed
line from 212 to 467 ns to within 1 mV. The third change was run only as
operating points and that transient. Its figures in parentheses are sigmas
from the sensitivities and the gain at the ladder common mode, not bench
figures. A 16 times wider feed gives only 11 times
the current because of the narrow-width shift of the 1.35 um device, the tail
line still takes 560 ns, the bleed line 566 ns, and the output common mode
moves by up to 47 mV across the corners. None of the three is kept. The
preamplifier needs a tail line that wakes within the 60 ns budget while
carrying about 1000 um2 a tail, or a tail that matches to 0.3% in less area.

3.14 Shift bench found no crossing
----------------------------------

The shift bench looked for the trimmed crossings only within 2 mV of the
ideal one, and at fs and ff_passives_high it printed no figure. The window
is now 6 mV either side, and the bench reads 6.38 mV at fs and 1.69 mV at
ff_passives_high against 0.5 mV (preamplifiers 0 and 15, opposite signs).
At fs the tail of the tap-1 pair is out of saturation on the 847 mV bus
(note 3.4 and the headroom bench), so these are design misses and not
bench faults. ss_passives_low reads 0.504 mV.

3.15 Preamplifier at the crossed corners (open)
-----------------------------------------------

At fs the lvt input devices run slow while the PMOS followers of the T/H run
fast, so the bus sits at 847 mV and the tap-1 device of preamplifier 0 needs
553 mV of Vgs at 46 uA. Its source is left at 106 mV against a tail Vdsat of
110 mV (preamp_headroom bench). The trimmed crossings move with the level
shift mainly because the tails of the low and the high pair sit 0.375 V
apart in Vds, so the degenerated pairs differ in transconductance. The move
grows faster than L, and at fs the tap-1 tail also leaves saturation. The load
drop is set by the bleeders, which need about 0.4 V on the present bleed
line, and the pole by the 22 kohm loads, whose 136 MHz at tt implies about 50 fF
on each output.

Six changes were run on the schematic with the preamplifier benches, at
the crossed corners through benches/crossed.toml. The shifts of
the unchanged design at tt, ss_cold and ff_hot are those of the CI run. The first
three aim at the headroom and the shift, and the last three at the load
drop and the pole. The table below gives the headroom margin and the
crossing shift at the corners concerned.

============================================ ======= ======== ======== ======= ======= ======= =======
Change                                       margin  shift    shift    shift   shift   shift   shift
                                             fs      fs       ff_pass. ss_pass tt      ss_cold ff_hot
                                             (mV)    (mV)     high     low     (mV)    (mV)    (mV)
============================================ ======= ======== ======== ======= ======= ======= =======
none                                         -3.5    6.38     1.69     0.504   0.066   0.444   0.402
tails 240 um by 1 um, diode 28.24 um         16.1    2.50     0.40     1.08    0.11    0.39    1.43
T/H followers 120 um instead of 200 um       56.8    1.30     0.47     1.09    0.046   0.43    0.35
both followers 120 um and tails 120 by 2 um  61.1    0.89     0.30     1.40    0.12    0.35    0.43
============================================ ======= ======== ======== ======= ======= ======= =======

Wider tails lower the tail Vdsat from 110 to 91 mV at fs, which is not
enough, and they lose the balance of note 3.4 at ff_hot. They also cut the
least gain at ff_hot_low from 2.75 to 2.57 and at ss_passives_low from 2.79
to 2.72, and the local tail line took 392 ns instead of 208 ns to settle
within 1 mV after power-down at tt. Narrower followers lift the bus by 59 to
81 mV at every corner (1042, 1173 and 898 mV at tt, ss_cold and ff_hot), so
every corner keeps at least 56.8 mV of headroom. The larger L at the slow
corners then doubles the shift at ss_passives_low. The longer tails did not
help there, so the slow-corner shift does not come from the tail output
resistance alone. None of the three is kept.

The second table gives the preamp_gain bench figures of preamplifier 7 and
the least gain of preamplifiers 0, 7 and 15.

=============================================== ====== ====== ====== ====== ====== ====== ======
Change                                          drop   drop   pole   pole   gain   gain   current
                                                tt     ff_hot tt     ff_hot tt     ff_hot tt
                                                (mV)   (mV)   (MHz)  (MHz)                (uA)
=============================================== ====== ====== ====== ====== ====== ====== ======
none                                            565    577    136    149    3.46   3.28   181
bleed line at a third of the density, bleeders  297    277    86     97     2.97   2.63   177
87 um, feed 4.6 um
loads and degeneration halved, twice the        559    567    230    250    3.34   3.18   350
current (tails 120 um, bleeders 50 um)
as the first, with inputs 100 um and tails      292    296    68     74     3.00   2.82   177
240 um
=============================================== ====== ====== ====== ====== ====== ====== ======

A bleed line at a third of the density lets the bleeders saturate on less
than 0.35 V, but their output resistance and drain capacitance take the gain
below 3 and the pole below 100 MHz, and after power-down the bleed line took
210 ns instead of 92 ns to settle within 1 mV at tt. Wider inputs and tails
on that line also bring the fs headroom to 61.7 mV, but the least gain at
ff_hot falls to 2.82. Halving the loads and the degeneration
at twice the current keeps the gain and raises the pole to 230 to 250 MHz.
By estimate, 600 MHz on 50 fF needs loads near 5 kohm and some 100 uA in
each input device to stay linear over 2L, about 400 uA a preamplifier
against the 170 uA of the plan. None of the three is kept.

3.16 Trim DAC units switched on and off
---------------------------------------

A first cut of the light DAC switched its units on and off into one side.
Four DACs turning their top bit moved the shared gate line by 16 mV, and the
line took microseconds to recover. Every unit is now steered between the two
sides and stays on.

3.17 Shared DAC line kicked at release
--------------------------------------

At release the preamplifier sources rise and the DAC units leave triode,
which lifts the shared line by 53 to 70 mV, and the line recovers only over
microseconds. The keeper holds the line 53 to 67 mV below its level in
power-down, so that the kick brings it back (dac_wake bench, 0.85, 0.72 and
0.93 mV from settled at tt, ss_cold and ff_hot). The two effects are tuned
for 18 DACs and two end shifts on the line, and were not checked over
seeds.

3.18 Half step into VDDA in power-down
--------------------------------------

A half-step unit dumped into VDDA while unused drew about 1.5 uA in
power-down at tt (dac_wake bench). It is now steered by a local inverter.

3.19 End shift of PH larger than PL's
-------------------------------------

PH's end shift came out 3.8% larger than PL's at tt, and ss_cold missed
22.09 mV. PH's source now hangs on the sources of its other pair, so that
the steered part sits on the low pair at both ends, and the source is built
from 32 steered half units.

3.20 Level-shift error of the light DAC (open)
----------------------------------------------

The light DAC steers its units on pair 1 and holds a fixed balance on pair
2. preamp_shift then reads 0.626 mV at ss_cold against 0.5 mV (0.45 mV with
the old DAC), preamplifier 0 at -0.63 and preamplifier 15 at +0.50 mV.
Balance sources of a quarter of the area gave 0.865 mV, and half units
0.626 mV.

3.21 Bus parking at ss_cold
---------------------------

Between 0.8 and 0.9 V at ss_cold both halves of a park switch are weak. With
4 and 10 um switches the first park needed 33.9 ns, against 30.6 ns with 8
and 20 um, and the rest is the ladder's slowest mode (about 10 ns at
ss_cold), which the bus's common-mode step excites. The logic's first wait
is therefore 4 clocks (mux_settle bench, first_park_settle row).

4 Folders, ring and comparators
===============================

4.1 Fine comparator kept its last decision
------------------------------------------

With the NAND set-reset latch on the StrongARM outputs directly, the
comparator resolved -1 mV as a one, because the latch loaded its two input
nodes unequally according to the stored state. Two inverters now buffer each
output. A later trial without them, with each set input on the grounded
device of its stack, again held its last decision for 1 mV at ff_hot.

4.2 Coarse comparator output stuck
----------------------------------

The coarse comparator reused the node names bp and bn for its buffers, which
are also its input ports, so the buffers drove the second input pair. The
internal nodes were renamed.

4.3 Fine comparator offset at ff_hot
------------------------------------

With 8 um by 0.3 um input devices the offset sigma over eight seeds was
4.53 mV at ff_hot. The input devices were widened to 12 um, which gives
3.83 mV, and the ring resistors were lowered from 4.8 to 3.6 kohm to keep
the ring pole at ss_cold above 400 MHz. A MIM capacitor on each StrongARM
drain was tried and removed, because its own mismatch raised the sigma to
5.2 mV.

4.4 Fold testbench DC sweep
---------------------------

A DC sweep of the folders fell back to gmin stepping at every one of its
1,581 points and took 9 CPU minutes. A slow transient ramp takes 13 s and
lags the ring by about 0.1 mV.

4.5 Folder gain at ff_hot (open)
--------------------------------

Preamplifier times folder gain is 6.46 at tt and 8.33 at ss_cold but 4.60
at ff_hot against 6. The folder pairs run near weak inversion, so their gm
falls with temperature, and the load resistors sit at their low corner.
Three attempts missed. Pairs of 8 um lost gain at tt (5.87). Loads of
3.66 kohm dropped the ring common mode to 0.64 V at ss_cold, where the
pairs went into triode (gain 5.72 at ss_cold, 4.51 at ff_hot). Pairs of
32 um reached 4.76 at ff_hot but put the ring pole at 319 MHz at ss_cold. A
tail bias whose current tracks the load resistance and the thermal voltage
is the likely fix.

4.6 Ring pole with the drawn fold_core (open)
---------------------------------------------

With the extracted fold_core, the comparator of note 4.10 and 5 fF of
estimated top-level wire on each ring tap, the fold bench puts the ring
pole at 357 MHz at ss_cold against 400 MHz (412 at tt, 480 at ff_hot). The
ring resistance and the tap capacitance set it, and a lower ring
resistance loads the folder outputs. Ring resistors at 0.8 of their length
gave 387 MHz at ss_cold with a total gain of 6.10 at tt. At 0.7 of their
length the pole reached 403 MHz, but the gain fell to 5.96 at tt. The
resistors were kept at full length, because the gain row also divides the
comparator offset in the trimmed crossings, and 357 MHz is still nine time
constants within the 4 ns settling window.

4.7 Balancing tails offset folders 1 and 2
------------------------------------------

At the preamplifier's saturated swing the folder pairs still leave a few
percent of their current on the far side, so a full-unit balancing tail
offset folders 1 and 2 by 0.14 LSB at ff_hot. PL and PH now make folders 0
and 3 five-pair folders, which balance themselves, and the balancing tails
of folders 1 and 2 run at 0.97 of a unit.

4.8 Ring crossings pulled towards the folder crossings
------------------------------------------------------

With equal ring segments the folds flatten between crossings, and the
quarter-tap crossings moved 0.2 to 0.25 LSB towards the folder crossings
(0.40 LSB at ff_hot). Narrower folder pairs made it worse (0.31 and
0.36 LSB at tt for 8 and 4 um), because the balancing offset of note 4.7
grows as the pairs steer less completely. The ring segments are now
weighted 1.5 : 1 : 1 : 1.5 at the same 14.4 kohm a step, and the worst
ring crossing is 0.079, 0.152 and 0.117 LSB at tt, ss_cold and ff_hot.

4.9 Comparator offset judged on eight seeds
-------------------------------------------

The eight fixed seeds of the offset row read 3.83 mV at ff_hot, while 16
other draws (seed 100) gave 4.91 mV, because one seed dominated the small
sample. The regenerative pair was widened from 2 to 6 um with 2 um reset
switches and a tail of 8 um, which gives 2.36, 1.98 and 2.75 mV on the
row's seeds and 4.32 mV (ff_hot) and 4.14 mV (ss_cold) on the 16 other
draws. Nearly all of the remaining offset is the input pair. Twice its
area gives 3.09 mV on 16 draws but puts the ring pole at 292 MHz at
ss_cold, so the 4 mV limit and the 2.3 mV needed at the folder input are
still missed on a fair sample. Regenerative pairs of 4 to 24 um, a narrower
tail, a pre-charged tail and a regular-threshold regenerative pair were
tried and removed.

4.10 Comparator decision at ss_cold
-----------------------------------

The NAND set-reset latch set q low one gate later than it set it high, so
a -1 mV input took 0.555 ns at ss_cold against 0.5 ns. The buffered
StrongARM outputs now drive q and qb directly with a weak keeper, and the
decision takes 0.49 ns rising and 0.45 ns falling at ss_cold. With a
regenerative pair of 16 um the 1 um reset switches no longer cleared the
latch and left a -6 mV memory, hence the 2 um switches.

4.11 Open items of the folders and comparators
----------------------------------------------

- Fine comparator kickback through 2 kohm is 11.8 to 31.7 mV differential
  over corners, against about 5 mV. Neutralising dummies and an extra
  pull-down on the winning latch node were tried and removed (slower ring
  and slower decision).

4.12 Comparator offset at the folder input (open)
-------------------------------------------------

The comparator offset over the preamplifier and folder gain must stay
within 0.5 mV sigma, which asks about 3.1, 4.0 and 2.3 mV of the comparator
at tt, ss_cold and ff_hot on a fair sample, with its kickback within 0.1 LSB
at the input and no more input capacitance on the ring. The kit's matching
constant is 5.456 mV um for the lvt input device and 3.356 mV um for the
regular one, and the present 12/0.3 lvt pair alone gives about 4.1 mV. The
capacitance on the ring holds a regular-threshold pair to about 8/0.6
(2.2 mV). Three redesigns were simulated at the three corners on the
comparator and comparator_offset benches (schematic) and removed:

- The present StrongARM with an 8/0.6 regular-threshold pair decided in
  0.90 ns at ss_cold, with 25 to 67 mV of kickback.
- A double-tail comparator with that pair met kickback (1.4 to 1.5 mV) and
  decided in 0.44 ns at ss_cold, but its latch PMOS pair gave offsets of
  -17.4 to +18.6 mV over 16 draws at ff_hot. With a current-limited input
  tail the ff_hot estimate fell to 2.4 to 2.8 mV, and ss_cold took 0.72 to
  0.99 ns.
- A double-tail comparator with its input tail mirrored from vbn (100 uA),
  a stronger latch and buffered outputs gave 3.16, 2.72 and 3.23 mV over
  24 draws (8 row seeds and 16 of seed 100), kickback of 5.6, 4.2 and
  6.3 mV, a ring pole of 358 MHz at ss_cold, and 0.64 ns at ss_cold.

A strobe-switched boost of the input tail, weaker or gated latches, a tail
pre-charged in reset and wider pairs of the same area were tried within the
last two. At ss_cold the input pair carries only about 50 uA at the 0.85 V
ring common mode, and an earlier latch release, the only change that reached
0.5 ns, cuts the first stage's gain at ff_hot to 4 or 5, where the latch
offset is no longer divided. The comparator stays as it was.

4.13 Trimmed crossings of folders 1 and 2 one step off
------------------------------------------------------

The nominal trim run at tt, made before the DAC reference was added (README,
section 2), left preamplifiers 1, 5, 9 and 13 at +0.126,
-0.123, +0.123 and -0.125 LSB and preamplifiers 2, 6, 10 and 14 at +0.124,
-0.122, +0.121 and -0.126 LSB, while folders 0 and 3 stayed within
0.065 LSB, half a DAC step. The errors alternate with the slope of the
folder, so they act as an offset at the input of comparators 4 and 8. The
ramps after trim put ring tap 4 at -10.3 mV at the tap pair of
preamplifier 1, and at its last decision the tap stood at -5.2 mV with
code 15, so comparator 4 had chosen code 14 on a tap 5 mV below its
threshold.

The saved ring taps of that run show the cause. Within 0.3 ns of each
strobe the tap comparator pulls both of its inputs down by about 120 mV,
and r4 - r20 rose from -5.2 mV to +7.9 mV during the decision. The
balancing tail of folders 1 and 2 hangs its cascode drain (18.5 um, two
fingers) on r4 and r8 alone, so those taps fall more slowly than r20 and
r24 under the same common-mode kick. Folders 0 and 3 carry a fifth pair
with a drain on each side, and their taps moved by less than 3 mV before
the decision. The fold bench, which drives fold_core from ideal sources
through 1.5 kohm, had given only 0.32 mV at the input with comparator 4
strobing, and why it shows so much less than the converter was not found.

Two changes were measured on the first 6,000 timepoints of the nominal
trim run at tt with the present DAC reference (the first pass on
preamplifier 1), looking at r4 - r20 in the 0.3 ns after the strobe of its
last decision. The first line of the table comes from the earlier whole run
above, at the same decision.

======================================================== ================
Change                                                   r4 - r20 (mV)
======================================================== ================
none (earlier whole run)                                 -5.2 to +7.9
strobes of the other three tap comparators held in BUSY  -5.3 to +10.5
off device of the balancing drain on r20 and r24, with   -5.0 to -3.3
the strobes held
the same device, all tap strobes running                 -4.9 to -4.2
======================================================== ================

Holding the other tap strobes removed their own kick from their taps but
not the swing, and it saved no simulation time, so it was not kept. The
off device on r20 and r24 (spice/edefa.sp, also in the fold bench) is kept.
The wire capacitance of the drawn core still differs between the two taps
of a folder by 1.7 to 7.7 fF (r12 against r28 the most), which the next
drawing of fold_core should balance together with the dummy device.

Whole trim samples 1 to 3 of the row's seeds at tt, ss_cold and ff_hot,
run outside CI with the off devices in place, left the crossings of
folders 1 and 2 at -0.020 LSB on average with the sign of the folder slope
taken out (72 crossings, sigma 0.081 LSB), against +0.125 LSB before, and
those of folders 0 and 3 at -0.031 LSB (sigma 0.096 LSB).

4.14 Ring crossings at ff_passives_high (open)
----------------------------------------------

At ff, 1.98 V and 85 C with high resistors and capacitors the worst ring
crossing is 0.215 LSB with the extracted fold_core and 0.236 LSB on the
schematic, against 0.2 LSB (fold bench). Two effects add at taps 2, 3, 9
and 10. The balancing tails of note 4.7 leave folders 1 and 2 an offset of
about +0.08 LSB at the fast corners and -0.035 LSB at ss_cold, and at the
1.19 V ring common mode the five-pair folders 0 and 3 have 5% less gain
than folders 1 and 2, which pulls the taps between them towards the
stronger folder. Three changes were run on copies of the schematic at
ff_passives_high, tt, ss_cold and ff_hot. The table gives the worst ring
crossing in LSB.

============================================== ================ ===== ======= ======
Change                                         ff_passives_high tt    ss_cold ff_hot
============================================== ================ ===== ======= ======
none (schematic)                               0.236            0.079 0.152   0.117
balancing tails at 0.95 of a unit              0.197            0.141 0.218   0.051
PH and PL also as fifth pairs of folders 1, 2  0.101            0.100 0.134   0.066
the same, ring steps 1.7 : 1 : 1 : 1.7         0.043            0.043 0.076   0.072
============================================== ================ ===== ======= ======

With every folder balanced by a pair of its own the off devices on r20 and
r24 are no longer needed, and the last change stays within 0.091 LSB at the
other five crossed corners, with the total gain lower by 0.1 to 0.7%. It is
not applied. PH and PL would each drive two folders, so the end groups of
the search by folder groups of plan section 6 would hold two members on
folders 1 and 2, read by one comparator each. It also adds two pairs to
fold_core and changes its ring, so it waits for the next drawing, which
must balance the ring some other way or regroup the ends of the search.
Its effect on the end transitions has not been simulated.

5 Layout of fold_core
=====================

5.1 Shorted dummy gates
-----------------------

The first layout joined both end dummies of every row with one li1 gate
bar, which shorted input gates to drains and vcn_fold to VSS (LVS reported
p0p shorted to p8p). The dummies are now separate and stand on field poly,
so Magic extracts no dummy device.

5.2 First DRC run
-----------------

KLayout reported li.5 (licons at the strip ends lacked 0.08 um of li1),
ct.2 and mcon.2 (an mcon pitch of 0.34 um left 0.17 um of spacing against
0.19 um) and LU.2 (pairs more than 15 um from a tap). The licons are held
0.12 um from the diffusion ends, the mcon pitch is 0.36 um, and a p+ tie
strip crosses the cell.

5.3 Ring pole of the first extraction
-------------------------------------

The first extraction put the folder pole at 330 MHz against 508 MHz for
the schematic at tt. The drains sat at the quad ends with dummies on them,
54 um2 of junction on r0 against 24 um2, and the r0 and r16 tracks ran
side by side with 11 fF between them. Drains are now buried inside the
quads and opposite tracks run 6 um apart, which gave 526 MHz.

5.4 Estimated wire loads in the drawn block
-------------------------------------------

LVS refused fold_core while its schematic still held 68 estimated wire
capacitors, which signoff treats as ideal elements. The loads inside the
block were removed, since the extraction now gives them, and the 5 fF of
top-level wire on each ring tap moved to edefa.sp and the fold bench.

6 Logic
=======

6.1 Lockstep approximations
---------------------------

Four successive approximations run together decide early steps while the
neighbouring members still carry trial codes, which reach each comparator
through the ring with a weight of about 0.15. In a Python model of the
group search the members' own residuals reached 1.77 mV. Staggering the last
bit alone left 1.59 mV, and staggering the higher bits made it worse (2.4 to
3.2 mV). A second approximation over plus or minus 4 steps followed by one
frozen check of one step per member (folders 0 and 2, then 1 and 3) gave at
most 1.34 mV over 720,000 member draws.

6.2 Neighbours' half steps through the ring
-------------------------------------------

While BUSY is high every DAC adds its half step, and the ring adds the
neighbours' half steps to each member's reading. The two middle members of
a group see two neighbours, so their decision point moves by 1.3 half steps,
a systematic 0.225 mV (0.018 LSB) on those members. The logic bench allows
0.65 mV for the ring's share on top of the half step.

6.3 Icarus crashes
------------------

Icarus 13.0 crashed on a return inside a loop that declares a local in an
automatic function, on out-of-range reads of real arrays, and on locals
initialised inside a static always block. The testbench avoids all three.
