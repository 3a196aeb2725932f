# EDEFA

EDEFA is a 6-bit, 100 MS/s folding-interpolating ADC hard macro in SKY130
for the baseband receive path of a battery-powered radio. Sixteen
differential-difference preamplifiers compare the held input with a resistor
ladder, and two more on the ladder's ends extend the fold beyond the range.
Four folding amplifiers and a resistive ring interpolate their outputs by
four, and sixteen fine and three coarse StrongARM comparators feed a
SystemVerilog encoder. A foreground search trims the folding zero crossings
with a 5-bit current DAC at the sources of each preamplifier, one
preamplifier in each folder at a time, each on its own tap pair. All DACs hang
on one gate line, whose current is set by the reference voltage across
degeneration segments and which a keeper holds through power-down. The macro
powers down to microamps, keeps its trim codes, and returns valid codes a
fixed 20 clocks after release. The folders and ring (fold_core) are drawn,
and every bench simulates their extracted netlist.

## 1 Block diagram

```
VINP/VINN -> th (TG, PMOS followers) -> bus VTP/VTN --> 18 insel -> 18 preamp -+-> fold_core (4 folders, ring x4) -> 16 comparator -+
                                         ^                 ^           ^       |                                                     |
VREFH/VREFL -> ladder (32 segments) -----+-> buspark       |           |       +-> 3 coarse_comparator (preamps 3+4, 7+8, 11+12) ---+
                     |                                     |           |                                                             |
                     +--- own tap pairs -------------------+           |                                                             |
VREFH/VREFL -> dacref -> vdac -> 18 trimdac, 2 endshift ---------------+---- TRIM ---- logic (d_cosim) <----------------------------+
IBIAS -> bias (power-down by cascode gates)       CLK -> clockgen       logic -> CODE[5:0], VALID, BUSY
```

## 2 Results

The table gives each row of signoff/edefa.toml with its limit and its figure
at each corner, from the `signoff run` of `bash .ci/run` in a fresh clone of
commit a9fcf11, whose netlist and benches are those of the present commit.
That run ended SIGNOFF OPEN for edefa, with every failing row on the list in
signoff/pending, and SIGNOFF PASS for fold_core. Every figure
comes from the schematic with junction areas and estimated wire loads,
except that fold_core is simulated from the capacitance-only extraction of
its layout in every bench that holds it (sine, wake-up, power-down,
transfer, trim and fold). A figure in parentheses was printed at a corner
that its row does not judge. The crossed-corner runs are in
doc/crossed_corners.rst and were made on earlier netlists.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| function_typical, code error against the best-fit sine, 47.66 MHz, -0.56 dBFS, untrimmed (LSB) | at most 1 | 1 | | | met |
| function, code error against the best-fit sine, 47.66 MHz, -0.56 dBFS, untrimmed (LSB) | at most 1 | 1 | 1 | 1 | met |
| sine SNDR before trim (dB), printed | | 35.82 | 35.09 | 36.64 | printed |
| analog_power (mW) | at most 16 | 11.96 | | (13.63) | met at tt |
| powerdown_current (uA) | at most 10 | 1.78 | 1.61 | 8.65 | met |
| powerdown_stopped_clock (uA) | at most 10 | 0.81 | 0.65 | 7.36 | met |
| wakeup (ns), from the power-down operating point | at most 300 | 256.3 | 256.4 | 256.3 | met |
| wakeup_valid_codes | 0 | 0 | 0 | 0 | met |
| startup_dac_line (us), DAC gate line within 1% after power-up with PD low, printed | | 16.85 | 18.20 | 15.63 | printed |
| startup_dac_line_fine (us), the same within 0.1%, printed | | 21.39 | 22.77 | 20.19 | printed |
| sine_fit_gain, gain error of that best-fit sine against the applied one, magnitude (%) | at most 5 | 2.15 | 3.37 | 0.73 | met |
| sine_fit_offset (LSB) | at most 1 | 0.14 | 0.11 | 0.16 | met |
| sine_fit_phase (deg) | at most 30 | 1.0 | 2.7 | 1.4 | met |
| transfer_end_error (LSB) | at most 0.5 | 0.292 | 0.440 | 0.220 | met |
| transfer_missing_codes, _wrong_codes, _overrange_errors | 0 | 0 | 0 | 0 | met |
| transfer_middle_codes | 0 | 0 | 1 | 0 | open at ss_cold (failure note 1.18) |
| zero_crossing_before_trim (LSB), worst of 8 seeds, printed | | 1.182 | 1.342 | 1.054 | printed |
| zero_crossing_after_trim (LSB), 8 seeds | at most 0.3 | | | | open: whole samples do not fit in CI (section 5); two whole samples at ff_hot on other seeds gave 0.252 and 0.163 (table below) |
| end_crossing_after_trim (LSB), 8 seeds | at most 0.3 | | | | open, as above; 0.121 and 0.030 in the two samples |
| search_bus_settled (mV), 8 seeds | at most 0.625 | | | | open, as above; 0.019 and 0.020 in the two samples |
| zero_crossing_nominal (LSB), whole sample without mismatch | at most 0.3 | 0.061 | 0.066 | 0.107 | met |
| end_crossing_nominal (LSB) | at most 0.3 | 0.060 | 0.088 | 0.052 | met |
| calibration_exit, VALID codes off by more than 1 LSB after BUSY falls | 0 | 0 | 0 | 0 | met |
| search_clocks, logic bench without noise | at most 120 | 112 | | | met |
| logic_bench, failures | 0 | 0 | | | met |
| logic_reset, unknown outputs | 0 | 0 | | | met |
| track_after_strobe (ns) | at least 0.8 | | 1.55 | | met at ss_cold |
| idle_strobe_held (V) | -0.1 to 0.1 | 0.014 | 0.012 | 0.017 | met |
| th_hold_drift (mV), real bus load | at most 1.25 | 19.68 | 17.93 | 23.69 | open (failure note 2.6) |
| fold_ring_crossing (LSB) | at most 0.2 | 0.074 | 0.139 | 0.104 | met |
| fold_gain, preamplifier times folder | at least 6 | 6.33 | 8.01 | 4.71 | open at ff_hot, three attempts |
| fold_pole (MHz) | at least 400 | 409 | 354 | 476 | open at ss_cold, three attempts |
| comparator_offset_sigma, 8 seeds (mV) | at most 4 | 2.36 | 1.98 | 2.75 | met (16 other draws: 4.32 at ff_hot, listed) |
| comparator_decision_rising / _falling (ns) | at most 0.5 | 0.25 / 0.23 | 0.49 / 0.45 | 0.18 / 0.16 | met |
| coarse_threshold, 8 seeds (mV) | within 100 | 13.1 | 11.9 | 13.1 | met |
| preamp_gain_j0 / _j7 / _j15 | 3 to 4 | 3.46 / 3.48 / 3.46 | 3.51 / 3.57 / 3.51 | 3.30 / 3.28 / 3.30 | met |
| preamp_headroom (mV) | at least 50 | | 135.3 | 66.5 | met |
| preamp_shift (mV) | at most 0.5 | 0.061 | 0.426 | 0.366 | met |
| preamp_offset_sigma, 8 seeds (mV) | at most 4 | 4.13 | 4.41 | 3.84 | open, three attempts in failure note 3.13 |
| preamp_tail_mismatch_sigma, 8 seeds (%) | at most 0.3 | 0.93 | 1.02 | 0.83 | open, three attempts in failure note 3.13 |
| dac_step, mean, 8 seeds (mV) | 1.2 to 1.8 | 1.47 to 1.52 | 1.42 to 1.48 | 1.50 to 1.54 | met |
| dac_step_largest, 8 seeds (mV) | at most 1.8 | 1.61 | 1.58 | 1.62 | met |
| dac_monotonic, least step, 8 seeds (mV) | above 0.01 | 1.40 | 1.35 | 1.45 | met |
| dac_half_step_min / _max, 8 seeds (mV) | 0.6 to 0.9 | 0.71 / 0.79 | 0.69 / 0.78 | 0.73 / 0.80 | met |
| endshift, PL and PH, 8 seeds (mV) | 22.09 to 24.41 | 23.04 to 23.84 | 22.24 to 23.13 | 23.77 to 24.33 | met |
| dac_wake (mV) | at most 1.25 | 0.27 | 0.87 | 0.29 | met |
| member_settle (mV) | at most 0.625 | 0.082 | 0.282 | 0.056 | met |
| first_park_settle (mV) | at most 0.625 | 0.167 | 0.197 | 0.281 | met |
| ladder_kick (mV) | at most 1.25 | 0.88 | 0.87 | 0.85 | met |
| fold_core configuration (DRC, LVS, extraction, folder_tail_current) | | | | | SIGNOFF PASS, area 9,528 um2 |
| inl, sndr, model_agreement, dnl, sfdr | model | | | | open, model not built |
| route_violations, slack_slow, slack_fast | flow | | | | open, flow not built |

The planted faults are caught in that run: without the power-down
pull-down of the folder cascode line the power-down current rises from 8.65
to 15.54 uA at ff_hot (6.61 and 5.79 uA at tt and ss_cold), with the search
sign inverted the logic bench counts 224 failures, and
with one ring resistor drawn shorted to its neighbour LVS of fold_core
fails. The comparator trip points read in place by the whole samples
without mismatch lie within 0.7 mV of zero for comparators 0 and 12 and
3.5 to 5.1 mV off for comparator 4 (and 5.0 mV for comparator 8 at ss_cold),
which failure note 1.14 discusses.

Each trim sample is three runs: a ramp of edefa_analog with every code at
mid, the search on edefa with the logic, and a ramp of edefa_analog with the
codes that the search left, held on its control pins. The kit draws its
mismatch device by device in netlist order, and edefa holds edefa_analog as
its first instance, so the three runs see one die. The bench checks it on
every sample: after a 3 us settling hold the search run's ring must lie
within 1 mV of the first ramp's starting state. Two dies differ there by 20
to 35 mV, and one die came within 45 and 53 uV (two seeds at tt, `-D
trim_runs=die`). CI runs the first ramp of each of the 24 mismatch samples
(bench trim) and the three runs of the die without mismatch at every corner
(bench trim_nominal). The runs below were made outside CI with `signoff
sim` on the netlist of the CI run, with eight simulations sharing the
machine. Their search runs stopped at an earlier die-check tolerance of
20 uV, and their third ramps were then run with the same bench code and the
codes of the search log. The two samples at ff_hot come from `--samples 2
--seed 200` (samples 2000001 and 2000002), outside the row's seeds.

| run | corner | before, 16 crossings (LSB) | after, 16 crossings (LSB) | PL and PH after (LSB) | search clocks | VALID / codes settled after BUSY (clocks) | members' inputs at first decisions (mV) | search run analysis (s) |
|---|---|---|---|---|---|---|---|---|
| no mismatch | tt | 0.179 | 0.061 | 0.060 | 118 | 8 / 5 | 0.047 | 1,926 |
| no mismatch | ss_cold | 0.184 | 0.066 | 0.088 | 112 | 8 / 6 | 0.120 | 1,928 |
| no mismatch | ff_hot | 0.231 | 0.107 | 0.052 | 120 | 8 / 5 | 0.018 | 1,855 |
| sample 2000001 | ff_hot | 0.842 | 0.252 | 0.121 | 116 | 8 / 5 | 0.019 | 1,845 |
| sample 2000002 | ff_hot | 0.714 | 0.163 | 0.030 | 117 | 8 / 5 | 0.020 | 1,923 |

The trimmed crossings of the two mismatch samples, preamplifiers 0 to 15,
then PL and PH, in LSB:

| sample | crossings after trim |
|---|---|
| 2000001 | +0.175 -0.059 -0.252 -0.060 -0.018 +0.025 +0.123 -0.161 +0.202 -0.081 -0.019 +0.227 -0.071 +0.105 +0.116 +0.007, PL -0.071, PH +0.121 |
| 2000002 | -0.044 -0.085 +0.118 -0.040 -0.025 +0.062 -0.107 +0.065 -0.135 -0.015 +0.060 +0.121 +0.163 -0.006 +0.041 -0.068, PL -0.029, PH +0.025 |

Device bypass in the search run was tried at every corner without mismatch
and not kept (failure note 1.15): it saved about 20% but left preamplifier
10 one code lower at tt and failed the die check at ss_cold. The whole
samples of the one-at-a-time search that earlier netlists ran outside CI
are in the history of this file. The 24 whole samples of the row were not
run.

## 3 Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, edefa_analog.sp (the analog macro with its control pins) and edefa.sp (the top level with the logic) |
| scripts/ | the gdstk layout script of fold_core, the gm/ID tables and the plots |
| rtl/ | encoder, search, trim registers, wake timer and the d_cosim boundary |
| benches/ | ngspice decks, their post scripts, the trim command, the logic testbench and the crossed-corner configuration |
| python/edefa/ | measurements shared by the benches |
| tests/ | pytest tests of the measurements, test cases and planted faults |
| signoff/ | the sign-off configurations (edefa.toml of kind models, fold_core.toml of kind analog), the locked limits and the open items |
| doc/ | datasheet, plan review, design failures and the crossed-corner runs |

## 4 Building and checking

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog 13,
Python 3 with NumPy, pytest and gdstk, KLayout's Python module for the layout
picture, and `signoff`, the project's sign-off command. signoff is a tool that
the project needs and does not contain. Its last line is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
the list in signoff/pending.

| command | what it does |
|---|---|
| `make logic` | builds the logic into build/logic/edefa_cosim.so with vlnggen |
| `make layout` | draws fold_core into build/gds/fold_core.gds (`make layout-picture` writes doc/img/fold_core_layout.png) |
| `make test` | runs the tests of the measurements (`python3 -m pytest -q tests`) |
| `make sine` | runs the whole converter on the sine at typical and prints its figures |
| `make trim`, `make wakeup`, `make powerdown`, `make startup` | the other whole-converter benches at typical; `make trim` runs one whole trim sample without mismatch |
| `make trim-samples` | the eight mismatch samples of the trim row at one corner (CORNER=tt by default), each run whole, outside CI |
| `make crossed` | each block bench once at the six crossed corners of benches/crossed.toml, outside CI |
| `make check` | builds everything, runs the tests and `signoff run` on signoff/edefa.toml and signoff/fold_core.toml |

`bash .ci/run` installs the packages, prints the open items and runs
`make check`.

## 5 Simulation cost

The whole converter holds about 2,470 transistors of the kit's BSIM4 models:
about 2,200 in edefa_analog (the 18 trim DACs with their kit inverters hold
1,008 and the 18 input selectors 144), 224 in the extracted fold_core and 48
in the output buffers of edefa. Every whole-converter deck uses
`method=gear klu xtrtol=7`. Device bypass is off, because it broke the slow
ramps at ss_cold and changed a trim code (failure notes 1.8 and 1.15). Each
whole-converter ngspice run takes about 2.2 GB, so eight at once fill most
of a 24 GB machine.

The table gives, for each whole-converter bench at each corner of the CI
run of commit a9fcf11, the clocks it simulates, the accepted timepoints and
Newton iterations a clock, and the analysis time that ngspice reports.
Expanding the netlist adds 8 to 15 s to every run.

| bench | clocks | tt: timepoints / iterations a clock, minutes | ss_cold | ff_hot |
|---|---|---|---|---|
| sine | 135 | 142 / 771, 15.2 | 143 / 815, 15.8 | 142 / 749, 14.6 |
| wake-up, two releases | 92 | 135 / 658, 8.1 | 135 / 684, 8.5 | 134 / 657, 8.1 |
| power-down | 66, mostly powered down | 72 / 236, 2.4 | 72 / 235, 2.4 | 71 / 227, 2.4 |
| transfer | 129 | 136 / 693, 12.4 | 136 / 724, 12.6 | 136 / 683, 11.8 |
| trim_nominal, search run (3 us hold, then the search and 30 clocks) | about 170 | 114 / 579, 14.4 | 113 / 581, 14.5 | 112 / 554, 13.4 |
| trim_nominal, each ramp | none (CLK stopped) | 638 and 653 timepoints, 0.4 | 636 and 641, 0.4 | 635 and 635, 0.3 |
| trim, first ramp of the 24 mismatch samples | none | 0.34 to 0.44 | | |
| start-up, 40 us after power-up | none (CLK stopped) | 927 timepoints, 3,584 iterations, 0.6 | 944, 3,459, 0.5 | 913, 3,185, 0.5 |

The whole `bash .ci/run` in a fresh clone with an empty HOME took 30.9
minutes of wall time on 8 cores (commit a9fcf11, the spec check 28.5
minutes and the faults 2.2). The CI run of commit 4fe13e7 took 77.1
minutes for the same timepoints and iterations, with analysis times 2.2 to
2.6 times as long, so timepoints and iterations are the figures to compare
between runs. A whole trim sample is three runs of about 15 CPU minutes
together in this run (37 in the run of 4fe13e7), so the 24 samples of the
trim row need 6 to 15 CPU hours, and CI runs the first ramp of each and one
whole sample without mismatch at every corner (`make trim-samples` runs the
eight samples of a corner whole).
