* ============================================================================
* dacref.sp  trim DAC reference current from the ladder ends
* ============================================================================
.subckt dacref vrefh vrefl pd vbn vdac vdda vss

* power-down inverter
xpdp pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpdn pdb pd vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* followers on the reference pins
* The loop holds both followers at one current, so their sources sit exactly
* VREFH - VREFL apart and the string carries 0.4 V over 24 segments. The
* segments are those of the preamplifier degeneration, so the DAC step,
* a current times that degeneration, follows neither the resistor corner
* nor the temperature. Each follower sits in its own p-well tied to its
* source, which keeps the two Vgs equal.
xfh  pg  vrefh sa sa sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 0.4 uA/um, drain 0.18 V clear at ss_passives_low
xfl  x   vrefl sb sb sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* string, 24 degeneration segments
xs1  sa  n1  vss sky130_fd_pr__res_high_po_1p41 l=16   $ 4 uA at 0.4 V
xs2  n1  n2  vss sky130_fd_pr__res_high_po_1p41 l=16
xs3  n2  n3  vss sky130_fd_pr__res_high_po_1p41 l=16
xs4  n3  n4  vss sky130_fd_pr__res_high_po_1p41 l=16
xs5  n4  n5  vss sky130_fd_pr__res_high_po_1p41 l=16
xs6  n5  n6  vss sky130_fd_pr__res_high_po_1p41 l=16
xs7  n6  n7  vss sky130_fd_pr__res_high_po_1p41 l=16
xs8  n7  n8  vss sky130_fd_pr__res_high_po_1p41 l=16
xs9  n8  n9  vss sky130_fd_pr__res_high_po_1p41 l=16
xs10 n9  n10 vss sky130_fd_pr__res_high_po_1p41 l=16
xs11 n10 n11 vss sky130_fd_pr__res_high_po_1p41 l=16
xs12 n11 n12 vss sky130_fd_pr__res_high_po_1p41 l=16
xs13 n12 n13 vss sky130_fd_pr__res_high_po_1p41 l=16
xs14 n13 n14 vss sky130_fd_pr__res_high_po_1p41 l=16
xs15 n14 n15 vss sky130_fd_pr__res_high_po_1p41 l=16
xs16 n15 n16 vss sky130_fd_pr__res_high_po_1p41 l=16
xs17 n16 n17 vss sky130_fd_pr__res_high_po_1p41 l=16
xs18 n17 n18 vss sky130_fd_pr__res_high_po_1p41 l=16
xs19 n18 n19 vss sky130_fd_pr__res_high_po_1p41 l=16
xs20 n19 n20 vss sky130_fd_pr__res_high_po_1p41 l=16
xs21 n20 n21 vss sky130_fd_pr__res_high_po_1p41 l=16
xs22 n21 n22 vss sky130_fd_pr__res_high_po_1p41 l=16
xs23 n22 n23 vss sky130_fd_pr__res_high_po_1p41 l=16
xs24 n23 sb  vss sky130_fd_pr__res_high_po_1p41 l=16

* loop
* The high follower's current is mirrored onto the drain of the low one,
* and the sink below the low follower closes the loop on that drain.
xmp1 pg pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ lvt for the drain room of the high follower, long for the supply
xmp2 x  pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsnk sb x ft vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 8 uA, gate 0.3 V above the low source at ff_hot
xcx  x vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7   $ loop pole, 100 fF

* start-up sink
* The loop holds the two follower currents equal whatever the sink below the
* low end draws, so a constant sink on vbn costs no accuracy. At release it
* carries the string current before the loop node has moved.
xsst sb vbn ft vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ 2 uA

* output diode
* The diode is built from the DAC's half unit, so the line sets every unit
* at the diode's own density. In power-down its larger part is cut off at
* the drain.
xmp3 vdac pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=11.6 l=4 ad=3.36 as=3.36 pd=23.78 ps=23.78   $ 64 half units, wide for a close ratio
xndk vdac vdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=13 mult=13
xndm ndm  vdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=51 mult=51
xndc vdac pdb  ndm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down
* The sinks sit on a footer, and the loop node is pulled up rather than down,
* because a low loop node let the low follower conduct backwards and leak
* about 6 uA through the string. With the footer open the string floats up
* to the follower thresholds and carries nothing. At release the loop node
* starts high, so the sink pulls the string down at once. From a low start
* the loop took over a microsecond at tt.
xft  ft pdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xox  x pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* line keeper
* In power-down a small current from vbn flows through the mirror diode, and
* the output mirror feeds it to the 13 half units left on the line. The line
* then sits 53 to 67 mV below its level on purpose. At release the pair
* sources rise, the DAC units leave triode and lift the line by about as
* much, and the line itself recovers only over microseconds (dac_wake bench,
* schematic, tt, ss_cold and ff_hot). A line left on an open switch would
* drain through leakage in a long sleep.
xkn  pg vbn kf vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ about 0.2 uA
xks  kf pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends dacref
