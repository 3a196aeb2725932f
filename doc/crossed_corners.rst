.. ===========================================================================
.. crossed_corners.rst  block benches at the crossed corners
.. ===========================================================================

===============================
EDEFA crossed-corner block runs
===============================

1 Corners
=========

Each block bench ran once, outside CI, at six corners that the
specification's ranges allow beyond the three locked ones. They are defined
in benches/crossed.toml and listed below.

================= ======= ====== ====== ==========================
Corner            Process Supply Temp   Resistors and capacitors
================= ======= ====== ====== ==========================
sf                sf      1.80 V 27 C   typical
fs                fs      1.80 V 27 C   typical
ff_hot_low        ff      1.62 V 85 C   low
ss_cold_high      ss      1.98 V -20 C  high
ss_passives_low   ss      1.62 V -20 C  low
ff_passives_high  ff      1.98 V 85 C   high
================= ======= ====== ====== ==========================

2 Results
=========

The table gives the outcome of every run of `make crossed` on the final
schematic of each block, with fold_core extracted from its layout. It was
compiled from the log of each run in build/crossed. A cell reads met when
every row of the bench held, gives each missed row with its figure, or, for
a bench with no row of its own, its main figure. All runs are schematic
simulations except fold_core.

=============== ============= ============= ============= ============= ============= =============
Bench           sf            fs            ff_hot_low    ss_cold_high  ss_passives   ff_passives
                                                                        _low          _high
=============== ============= ============= ============= ============= ============= =============
th_track        settles to    0.043 mV      0.142 mV      0.0004 mV     0.063 mV      0.026 mV
                0.0005 mV
th_busy         0.0002 mV     0.0005 mV     0.0056 mV     0.00004 mV    0.00004 mV    0.0125 mV
                feedthrough
th_hold         met           met           met           met           met           met
clockgen        met           met           met           met           met           met
bias            0.00007 uA    0.0016 uA     0.022 uA      0.00003 uA    0.00002 uA    0.040 uA
                in PD
preamp_gain     met           met           j0 2.75,      met           j0 2.79,      met
                                            j15 2.76                    j15 2.80
preamp_headroom met           -3.5 mV       met           met           met           met
preamp_shift    met           6.38 mV       met           met           0.504 mV      1.69 mV
dac_step        met           met           met           met           met           met
ladder_kick     met           met           met           met           met           met
calmux_settle   met           met           met           met           met           met
fold            met           met           gain 4.71     pole 368 MHz  met           ring 0.215
                                                                                      LSB, gain
                                                                                      4.52
comparator      met           met           met           met           met           met
coarse          met           met           met           met           met           met
=============== ============= ============= ============= ============= ============= =============

3 What failed
=============

- Preamplifier 0's tap-1 pair loses its tail margin at fs (-3.5 mV against
  50 mV), because the fast PMOS followers put the bus at 847 mV.
- The preamplifier gain falls below 3 at ff_hot_low with the bus at
  1.25 V, where the upper input device runs out of drain voltage, and at
  ss_passives_low with the bus at 0.75 V, where the tail under the 0.56 V
  gate runs out of room.
- A trimmed crossing moves 6.38 mV with the level shift at fs, where the
  tap-1 tail is out of saturation, 1.69 mV at ff_passives_high and
  0.504 mV at ss_passives_low, against 0.5 mV. The shift bench first found
  no crossing at fs and ff_passives_high because it searched only 2 mV
  either side of the ideal one.
- The folder gain misses 6 at both fast corners, as it does at ff_hot, the
  ring pole misses 400 MHz at ss_cold_high, as at ss_cold, and the worst
  ring crossing is 0.215 LSB at ff_passives_high.
- Tracking started 0.727 ns after CLK fell at ff_passives_high and at
  ff_hot, against the 0.8 ns that the row asks at ss_cold, with the
  inverter chain of the first netlist. The delay line that now charges a
  MIM capacitor through a poly resistor gives 1.097, 1.100, 1.063, 1.121,
  1.347 and 1.110 ns at sf, fs, ff_hot_low, ss_cold_high, ss_passives_low
  and ff_passives_high (clockgen bench, schematic, rerun on the present
  netlist), and the clockgen cells above are from that run (failure note
  2.5).

The DAC step, which followed the degeneration resistors (1.05 mV at
ss_passives_low and 2.10 mV at ff_passives_high), now lies within 1.30 to
1.60 mV at every crossed corner, with its unit set from the ladder
reference across degeneration segments. The bias, preamp_headroom,
preamp_shift and dac_step rows above were rerun on that netlist with
`signoff sim benches/crossed.toml` at all six corners, and preamp_gain at
ff_hot_low, ss_passives_low, fs and ff_passives_high. The gain cells of sf
and ss_cold_high are from the earlier netlist.
The ring crossing at ff_passives_high has a fix on the schematic that is
not applied, because it does not suit the search by folder groups (failure
note 4.14). None of the other failures is mended yet. Each is listed in
signoff/pending with its three recorded attempts.
