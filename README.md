# EDEFA

EDEFA is a 6-bit, 100 MS/s folding-interpolating ADC hard macro in SKY130
for the baseband receive path of a battery-powered radio. Sixteen
differential-difference preamplifiers compare the held input with a resistor
ladder, four folding amplifiers and a resistive ring interpolate their outputs
by four, and sixteen fine and three coarse StrongARM comparators feed a
SystemVerilog encoder. A foreground search trims the folding zero crossings
with a 5-bit current DAC at each preamplifier. The macro powers down to
microamps, keeps its trim codes, and returns valid codes a fixed 20 clocks
after release.

## 1 Block diagram

```
VINP/VINN -> th (TG, PMOS followers) -> bus VTP/VTN -> 16 preamp --+--> fold_core (4 folders, ring x4) -> 16 comparator --+
                                           ^            ^     ^     |                                                       |
VREFH/VREFL -> ladder (32 segments) -------+-> calmux --+     |     +--> 3 coarse_comparator (preamps 3+4, 7+8, 11+12) ----+
                                                              |                                                             |
                                            16 trimdac <------+---- TRIM ---- logic (d_cosim) <-----------------------------+
IBIAS -> bias (power-down by cascode gates)       CLK -> clockgen       logic -> CODE[5:0], VALID, BUSY
```

## 2 Results

The table gives the figures of the last whole `signoff run` (see section 4).
Every figure comes from the schematic, simulated with junction areas and
estimated wire loads. No block is drawn yet, and the behavioural model and the
logic flow are not built, so their rows are open.

RESULTS_TABLE

## 3 Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, and edefa.sp, the top level written by scripts/edefa_top.py |
| rtl/ | encoder, search, trim registers, wake timer and the d_cosim boundary |
| benches/ | ngspice decks, their post scripts, the trim command and the logic testbench |
| python/edefa/ | measurements shared by the benches |
| tests/ | pytest tests of the measurements, test cases and planted faults |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | datasheet, plan review and design failures |

## 4 Building and checking

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog 13,
Python 3 with NumPy and pytest, and `signoff`, the project's sign-off command. signoff is a tool that
the project needs and does not contain. Its last line is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
the list in signoff/pending.

| command | what it does |
|---|---|
| `make logic` | builds the logic into build/logic/edefa_cosim.so with vlnggen |
| `make test` | runs the tests of the measurements (`python3 -m pytest -q tests`) |
| `make sine` | runs the whole converter on the sine at typical and prints its figures |
| `make trim`, `make wakeup`, `make powerdown` | the other whole-converter benches at typical |
| `make check` | builds everything, runs the tests and `signoff run signoff/edefa.toml` |

`bash .ci/run` installs the packages, prints the open items and runs
`make check`.
