# EDEFA

EDEFA is a 6-bit, 100 MS/s folding-interpolating ADC hard macro in SKY130
for the baseband receive path of a battery-powered radio. Sixteen
differential-difference preamplifiers compare the held input with a resistor
ladder, and two more on the ladder's ends extend the fold beyond the range.
Four folding amplifiers and a resistive ring interpolate their outputs by
four, and sixteen fine and three coarse StrongARM comparators feed a
SystemVerilog encoder. A foreground search trims the folding zero crossings
with a 5-bit current DAC at the sources of each preamplifier. The macro
powers down to microamps, keeps its trim codes, and returns valid codes a
fixed 20 clocks after release. The folders and ring (fold_core) are drawn,
and every bench simulates their extracted netlist.

## 1 Block diagram

```
VINP/VINN -> th (TG, PMOS followers) -> bus VTP/VTN -> 18 preamp --+--> fold_core (4 folders, ring x4) -> 16 comparator --+
                                           ^            ^     ^     |                                                       |
VREFH/VREFL -> ladder (32 segments) -------+-> calmux --+     |     +--> 3 coarse_comparator (preamps 3+4, 7+8, 11+12) ----+
                                                              |                                                             |
                                            18 trimdac <------+---- TRIM ---- logic (d_cosim) <-----------------------------+
IBIAS -> bias (power-down by cascode gates)       CLK -> clockgen       logic -> CODE[5:0], VALID, BUSY
```

## 2 Results

The table gives each row of signoff/edefa.toml with its limit and its figure
at each corner, from the `signoff run` of `bash .ci/run` on a fresh clone.
The after-trim figures come instead from `make trim`, one nominal sample with
no timepoint budget, because the samples of the signoff run stop at their
budget after the first ramp. Every figure comes from the schematic, simulated
with junction areas and estimated wire loads. No block is drawn yet, and the
behavioural model and the logic flow are not built, so their rows are open.
A figure in parentheses was printed at a corner that its row does not judge.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| function_typical, code error (LSB) | at most 1 | 1 | | | met |
| function, code error (LSB) | at most 1 | 1 | 1 | 1 | met |
| sine SNDR (dB), printed | | 35.8 | 35.4 | 35.1 | transistors, before trim |
| analog_power (mW) | at most 16 | 11.06 | (9.74) | (12.44) | met at tt |
| powerdown_current (uA) | at most 10 | 1.63 | 1.23 | 7.55 | met |
| wakeup (ns) | at most 300 | 206.3 | 206.4 | 206.2 | met |
| zero_crossing_before_trim (LSB), printed, worst of 8 seeds | | 1.58 | 1.79 | 1.65 | printed |
| zero_crossing_after_trim (LSB), nominal sample by `make trim` | at most 0.3 | 0.196 | 0.148 | 0.290 | open: the 8 seeds stop at their budget |
| search_bus_settled (mV), nominal sample | at most 0.625 | (0.53) | 19.6 | 0.08 | open: missed at ss_cold |
| logic_bench, failures | 0 | 0 | | | met |
| logic_reset, unknown outputs | 0 | 0 | | | met |
| sine_fit_gain (%) | at most 5 | 2.10 | 3.33 | 0.98 | met |
| sine_fit_offset (LSB) | at most 1 | 0.07 | 0.02 | 0.09 | met |
| sine_fit_phase (deg) | at most 30 | 0.7 | 2.3 | 1.0 | met |
| wakeup_valid_codes | 0 | 0 | 0 | 0 | met |
| powerdown_stopped_clock (uA) | at most 10 | 0.57 | 0.41 | 5.92 | met |
| th_hold_drift (mV) | at most 1.25 | 0.24 | 0.08 | 0.63 | met |
| track_after_strobe (ns) | at least 0.8 | | 1.34 | | met at ss_cold |
| preamp_gain_j0 | 3 to 4 | 1.24 | 1.02 | 1.18 | open |
| preamp_gain_j7 | 3 to 4 | 2.35 | 2.95 | 1.62 | open |
| preamp_gain_j15 | 3 to 4 | 1.25 | 1.03 | 1.18 | open |
| preamp_headroom (mV) | at least 50 | | -125 | -116 | open |
| dac_step (mV) | 1.2 to 1.8 | 1.52 | 1.30 | 1.75 | met |
| dac_monotonic, least step (mV) | above 0 | 1.42 | 1.25 | 1.49 | met |
| calmux_settle (mV) | at most 0.625 | 0.040 | 0.088 | 0.073 | met |
| ladder_kick (mV) | at most 1.25 | 0.88 | 0.87 | 0.85 | met |
| comparator_offset_sigma, 8 seeds (mV) | at most 4 | 3.20 | 2.24 | 3.83 | met |
| coarse_threshold, 8 seeds (mV) | within 100 | 13.1 | 11.9 | 13.1 | met |
| inl, sndr, model_agreement | model | | | | open, model not built |
| route_violations, slack_slow, slack_fast | flow | | | | open, flow not built |

The planted faults are caught: without the pull-down of the preamplifier
cascode line the power-down current at tt rises from 1.63 to 89.8 uA, and
with the search sign inverted the logic bench counts 200 failures.

## 3 Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, and edefa.sp, the top level |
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
| `make trim`, `make wakeup`, `make powerdown` | the other whole-converter benches at typical; `make trim` runs one whole nominal sample with no budget |
| `make crossed` | each block bench once at the six crossed corners of benches/crossed.toml, outside CI |
| `make check` | builds everything, runs the tests and `signoff run` on signoff/edefa.toml and signoff/fold_core.toml |

`bash .ci/run` installs the packages, prints the open items and runs
`make check`.

## 5 Simulation cost

The whole converter now holds about 3,000 transistors of the kit's BSIM4
models (the trim DACs alone about 1,500, one instance a unit), and
75% of its analysis time is spent loading those models. Each
whole-converter deck sets the fastest solver options that left its figures
unchanged (doc/failures.rst, note 1.7). The sine, wake-up, power-down and
transfer decks use `method=gear klu xtrtol=7`, and the trim deck KLU alone.
Each whole-converter ngspice run takes about 2.2 GB, so eight at once fill
most of a 24 GB machine. The table gives the CPU time of each
whole-converter run, measured here with six to nine runs sharing the
8-core machine.

| run | clocks | CPU minutes |
|---|---|---|
| sine at tt, first-landing netlist, sparse solver | 135 | 34.9 |
| sine at tt, first-landing netlist, KLU and xtrtol=7 | 135 | 14.1 |
| sine at tt, present netlist | 135 | 31.9 |
| wake-up at tt and ss_cold, present netlist | about 110 active | 27.4 and 29.3 |
| transfer at tt, present netlist | 75 | 15.6 |
| power-down at ff_hot, present netlist | 66, mostly powered down | 4.6 |
| whole trim sample at tt, first-landing netlist, sparse solver / KLU / KLU and xtrtol=7 | 194 in the search | 38.5 / 27.4 / 17.9 |
| trim sample in CI, present netlist, stopped at 3000 timepoints | first ramp | about 4 |
