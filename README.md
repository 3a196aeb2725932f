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
commit 93c63a8, whose netlist is that of the present commit.
Every figure comes from the schematic with junction areas and estimated wire
loads, except that fold_core is simulated from the capacitance-only
extraction of its layout in every bench that holds it (sine, wake-up,
power-down, transfer, trim and fold). A figure in parentheses was printed at
a corner that its row does not judge. The crossed-corner runs are in
doc/crossed_corners.rst.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| function_typical, code error (LSB) | at most 1 | 1 | | | met |
| function, code error (LSB) | at most 1 | 1 | 1 | 1 | met |
| sine SNDR before trim (dB), printed | | 35.93 | 35.10 | 37.28 | printed |
| analog_power (mW) | at most 16 | 12.06 | (10.44) | (13.77) | met at tt |
| powerdown_current (uA) | at most 10 | 1.80 | 1.96 | 8.14 | met |
| powerdown_stopped_clock (uA) | at most 10 | 0.26 | 0.21 | 6.60 | met |
| wakeup (ns) | at most 300 | 206.3 | 206.4 | 206.3 | met |
| wakeup_valid_codes | 0 | 0 | 0 | 0 | met |
| sine_fit_gain (%) | at most 5 | 2.51 | 3.27 | 1.46 | met |
| sine_fit_offset (LSB) | at most 1 | 0.05 | 0.02 | 0.08 | met |
| sine_fit_phase (deg) | at most 30 | 1.5 | 3.0 | 0.3 | met |
| transfer_end_error (LSB) | at most 0.5 | 0.291 | 0.441 | 0.234 | met |
| transfer_missing_codes (codes 0 to 63), _wrong_codes, _middle_codes, _overrange_errors | 0 | 0 | 0 | 0 | met |
| zero_crossing_before_trim (LSB), worst of 8 seeds, printed | | 1.425 | 1.519 | 1.381 | printed |
| zero_crossing_after_trim (LSB), 8 seeds | at most 0.3 | | | | open: the CI samples stop after the first ramp (section 5); whole samples outside CI on the netlist before the RC track delay line gave at worst 0.164 (samples 1 to 3), 0.214 (1 to 7) and 0.338 (1 to 8, two of eight above 0.3) (table below) |
| search_bus_settled (mV), 8 seeds | at most 0.625 | | | | open: past the CI budget; whole samples outside CI on the netlist before the RC track delay line gave at worst 0.114 at ss_cold (samples 1 to 7) and 0.029 at ff_hot (1 to 8) |
| logic_bench, failures | 0 | 0 | | | met |
| logic_reset, unknown outputs | 0 | 0 | | | met |
| track_after_strobe (ns) | at least 0.8 | | 1.55 | | met at ss_cold |
| idle_strobe_held (V) | -0.1 to 0.1 | 0.014 | 0.012 | 0.017 | met |
| th_hold_drift (mV) | at most 1.25 | 0.24 | 0.08 | 0.63 | met |
| fold_ring_crossing (LSB) | at most 0.2 | 0.074 | 0.139 | 0.104 | met |
| fold_gain, preamplifier times folder | at least 6 | 6.33 | 8.01 | 4.71 | open at ff_hot, three attempts |
| fold_pole (MHz) | at least 400 | 409 | 354 | 476 | open at ss_cold, three attempts |
| comparator_offset_sigma, 8 seeds (mV) | at most 4 | 2.36 | 1.98 | 2.75 | met (16 other draws: 4.32 at ff_hot, listed) |
| comparator_decision_rising / _falling (ns) | at most 0.5 | 0.25 / 0.23 | 0.49 / 0.45 | 0.18 / 0.16 | met |
| coarse_threshold, 8 seeds (mV) | within 100 | 13.1 | 11.9 | 13.1 | met |
| preamp_gain_j0 / _j7 / _j15 | 3 to 4 | 3.46 / 3.48 / 3.46 | 3.51 / 3.56 / 3.51 | 3.30 / 3.29 / 3.30 | met |
| preamp_headroom (mV) | at least 50 | | 135.6 | 66.6 | met |
| preamp_shift (mV) | at most 0.5 | 0.066 | 0.444 | 0.402 | met |
| preamp_offset_sigma, 8 seeds (mV) | at most 4 | 5.80 | 6.19 | 5.44 | open, three attempts in failure note 3.13 |
| preamp_tail_mismatch_sigma, 8 seeds (%) | at most 0.3 | 0.96 | 1.07 | 0.86 | open, three attempts in failure note 3.13 |
| dac_step (mV) | 1.2 to 1.8 | 1.47 | 1.38 | 1.54 | met |
| dac_monotonic, least step (mV) | above 0.01 | 1.45 | 1.35 | 1.54 | met |
| dac_half_step_min / _max (mV) | 0.6 to 0.9 | 0.72 / 0.75 | 0.68 / 0.71 | 0.76 / 0.78 | met |
| calmux_settle (mV) | at most 0.625 | 0.040 | 0.088 | 0.073 | met |
| ladder_kick (mV) | at most 1.25 | 0.88 | 0.87 | 0.85 | met |
| fold_core configuration (DRC, LVS, extraction, folder_tail_current) | | | | | SIGNOFF PASS, area 9,528 um2 |
| inl, sndr, model_agreement, dnl, sfdr | model | | | | open, model not built |
| route_violations, slack_slow, slack_fast | flow | | | | open, flow not built |

The planted faults are caught in that run. Without the power-down pull-down
of the folder cascode line the power-down current rises from 8.14 to
14.52 uA at ff_hot (6.34 and 5.78 uA at tt and ss_cold), with the search
sign inverted the logic bench counts 188 failures, and with one ring
resistor drawn shorted to its neighbour LVS of fold_core fails. The run
ended SIGNOFF OPEN for edefa, with every failing item on signoff/pending,
and SIGNOFF PASS for fold_core.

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
| `make trim`, `make wakeup`, `make powerdown` | the other whole-converter benches at typical; `make trim` runs one whole trim sample without mismatch |
| `make trim-samples` | the eight mismatch samples of the trim row at one corner (CORNER=tt by default), each run whole, outside CI |
| `make crossed` | each block bench once at the six crossed corners of benches/crossed.toml, outside CI |
| `make check` | builds everything, runs the tests and `signoff run` on signoff/edefa.toml and signoff/fold_core.toml |

`bash .ci/run` installs the packages, prints the open items and runs
`make check`.

## 5 Simulation cost

The whole converter holds about 2,000 transistors of the kit's BSIM4 models,
and about three quarters of its analysis time is spent loading them. Each
DAC bit is one instance with m and mult, which cut the DACs from 85 to 56
transistors each with the same mismatch spread. Each whole-converter deck
sets the fastest solver options that left its figures unchanged
(doc/failures.rst, notes 1.7 and 1.8). Every whole-converter deck uses
`method=gear klu xtrtol=7`, and device bypass is off because it broke the
slow ramps at ss_cold. Each whole-converter ngspice run takes about
2.2 GB, so eight at once fill most of a 24 GB machine. The table gives the
time of each whole-converter run, as the wall time of its ngspice run or as
the analysis time that ngspice reports.

| run | clocks | minutes |
|---|---|---|
| sine at tt, ss_cold and ff_hot, in the CI run | 135 | 39.6, 41.9 and 39.3 of wall time |
| wake-up at tt, ss_cold and ff_hot, in the CI run | about 110 active | 35.0, 36.8 and 34.6 of wall time |
| power-down at tt, ss_cold and ff_hot, in the CI run | 66, mostly powered down | 6.4, 6.1 and 6.0 of wall time |
| transfer at tt, ss_cold and ff_hot, in the CI run | 129 | 33.3, 34.2 and 31.8 of ngspice analysis time (21,821 to 22,579 timepoints) |
| trim sample in the CI run, stopped at 1500 timepoints | first ramp | 2.7 to 3.0 of ngspice analysis time, 24 samples |
| whole trim sample at tt, KLU alone, outside CI | about 340 in the search | 130 of analysis time (64,026 timepoints) |
| whole trim sample at tt, KLU and xtrtol=7, outside CI | about 340 in the search | 76 of analysis time (34,632 timepoints), about 11.6 s a clock in the search |
| whole trim samples outside CI, nine at once | about 340 in the search | 86 to 100 of analysis time (33,608 to 36,232 timepoints), about 14 to 15 s a clock |
| whole `bash .ci/run` in a fresh clone with an empty HOME, 8 cores, commit 93c63a8 | | 78.5 minutes of wall time (spec check 71.4, faults 6.1) |

The run times above were taken with eight to ten simulations sharing the
8-core machine, so they are up to twice the quiet figure. A whole trim
sample needs 1.3 to 1.5 CPU hours on the shared machine, so the 24 of CI
would take over 30 CPU hours, and they stop at their budget.
