* ============================================================================
* fold_core.sp  four folding amplifiers and the interpolation ring
* ============================================================================
.subckt fold_core
+ p0p p0n p1p p1n p2p p2n p3p p3n p4p p4n p5p p5n p6p p6n p7p p7n p8p p8n p9p p9n p10p p10n
+ p11p p11n p12p p12n p13p p13n p14p p14n p15p p15n plp pln php phn r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11
+ r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 vbn
+ vcn_fold vdda vss

* --------------------------------------------------------------------------
* folder 0: preamplifiers 0, 4, 8, 12 and PH
* --------------------------------------------------------------------------

* pairs, polarity alternating
xm00p     r16    p0p      s00    vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ 50 uA near weak inversion for gain
xm00n     r0     p0n      s00    vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ matched to its partner
xm01p     r0     p4p      s01    vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ 50 uA near weak inversion for gain
xm01n     r16    p4n      s01    vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ matched to its partner
xm02p     r16    p8p      s02    vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ 50 uA near weak inversion for gain
xm02n     r0     p8n      s02    vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ matched to its partner
xm03p     r0     p12p     s03    vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ 50 uA near weak inversion for gain
xm03n     r16    p12n     s03    vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ matched to its partner
xm04p     r16    php      s04    vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ PH continues the alternation past preamplifier 12
xm04n     r0     phn      s04    vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ matched to its partner

* tails
xmc00     s00    vcn_fold t00    vss  sky130_fd_pr__nfet_01v8    w=19    l=0.5  ad=5.51   as=5.51   pd=38.58  ps=38.58  $ cascode of the same width
xmt00     t00    vbn      vss    vss  sky130_fd_pr__nfet_01v8    w=19    l=1    ad=5.51   as=5.51   pd=38.58  ps=38.58  $ 95 uA unit, 20 units in 1.9 mA
xmc01     s01    vcn_fold t01    vss  sky130_fd_pr__nfet_01v8    w=19    l=0.5  ad=5.51   as=5.51   pd=38.58  ps=38.58  $ cascode of the same width
xmt01     t01    vbn      vss    vss  sky130_fd_pr__nfet_01v8    w=19    l=1    ad=5.51   as=5.51   pd=38.58  ps=38.58  $ 95 uA unit, 20 units in 1.9 mA
xmc02     s02    vcn_fold t02    vss  sky130_fd_pr__nfet_01v8    w=19    l=0.5  ad=5.51   as=5.51   pd=38.58  ps=38.58  $ cascode of the same width
xmt02     t02    vbn      vss    vss  sky130_fd_pr__nfet_01v8    w=19    l=1    ad=5.51   as=5.51   pd=38.58  ps=38.58  $ 95 uA unit, 20 units in 1.9 mA
xmc03     s03    vcn_fold t03    vss  sky130_fd_pr__nfet_01v8    w=19    l=0.5  ad=5.51   as=5.51   pd=38.58  ps=38.58  $ cascode of the same width
xmt03     t03    vbn      vss    vss  sky130_fd_pr__nfet_01v8    w=19    l=1    ad=5.51   as=5.51   pd=38.58  ps=38.58  $ 95 uA unit, 20 units in 1.9 mA
xmc04     s04    vcn_fold t04    vss  sky130_fd_pr__nfet_01v8    w=19    l=0.5  ad=5.51   as=5.51   pd=38.58  ps=38.58  $ cascode of the same width
xmt04     t04    vbn      vss    vss  sky130_fd_pr__nfet_01v8    w=19    l=1    ad=5.51   as=5.51   pd=38.58  ps=38.58  $ 95 uA unit, 20 units in 1.9 mA

* loads
xrl0p vdda r0   vss sky130_fd_pr__res_high_po_1p41 l=11.1  $ 2.8 kohm, 1.41 um wide for 1% matching
xrl0n vdda r16  vss sky130_fd_pr__res_high_po_1p41 l=11.1  $ as its partner

* --------------------------------------------------------------------------
* folder 1: preamplifiers 1, 5, 9, 13
* --------------------------------------------------------------------------

* pairs, polarity alternating
xm10p     r20    p1p      s10    vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ 50 uA near weak inversion for gain
xm10n     r4     p1n      s10    vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ matched to its partner
xm11p     r4     p5p      s11    vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ 50 uA near weak inversion for gain
xm11n     r20    p5n      s11    vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ matched to its partner
xm12p     r20    p9p      s12    vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ 50 uA near weak inversion for gain
xm12n     r4     p9n      s12    vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ matched to its partner
xm13p     r4     p13p     s13    vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ 50 uA near weak inversion for gain
xm13n     r20    p13n     s13    vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ matched to its partner

* tails, the fifth one balancing into the positive output
* The balancing tail runs at 0.97 of a unit. The saturated pairs still
* leave a few percent of their current on the far side, and a full unit
* put the crossings of this folder 0.15 LSB off at ff_hot.
xmc10     s10    vcn_fold t10    vss  sky130_fd_pr__nfet_01v8    w=19    l=0.5  ad=5.51   as=5.51   pd=38.58  ps=38.58  $ cascode of the same width
xmt10     t10    vbn      vss    vss  sky130_fd_pr__nfet_01v8    w=19    l=1    ad=5.51   as=5.51   pd=38.58  ps=38.58  $ 95 uA unit, 20 units in 1.9 mA
xmc11     s11    vcn_fold t11    vss  sky130_fd_pr__nfet_01v8    w=19    l=0.5  ad=5.51   as=5.51   pd=38.58  ps=38.58  $ cascode of the same width
xmt11     t11    vbn      vss    vss  sky130_fd_pr__nfet_01v8    w=19    l=1    ad=5.51   as=5.51   pd=38.58  ps=38.58  $ 95 uA unit, 20 units in 1.9 mA
xmc12     s12    vcn_fold t12    vss  sky130_fd_pr__nfet_01v8    w=19    l=0.5  ad=5.51   as=5.51   pd=38.58  ps=38.58  $ cascode of the same width
xmt12     t12    vbn      vss    vss  sky130_fd_pr__nfet_01v8    w=19    l=1    ad=5.51   as=5.51   pd=38.58  ps=38.58  $ 95 uA unit, 20 units in 1.9 mA
xmc13     s13    vcn_fold t13    vss  sky130_fd_pr__nfet_01v8    w=19    l=0.5  ad=5.51   as=5.51   pd=38.58  ps=38.58  $ cascode of the same width
xmt13     t13    vbn      vss    vss  sky130_fd_pr__nfet_01v8    w=19    l=1    ad=5.51   as=5.51   pd=38.58  ps=38.58  $ 95 uA unit, 20 units in 1.9 mA
xmc14     r4     vcn_fold t14    vss  sky130_fd_pr__nfet_01v8    w=18.5  l=0.5  ad=5.37   as=5.37   pd=37.58  ps=37.58  $ cascode of the same width
xmt14     t14    vbn      vss    vss  sky130_fd_pr__nfet_01v8    w=18.5  l=1    ad=5.37   as=5.37   pd=37.58  ps=37.58  $ 95 uA unit, 20 units in 1.9 mA

* loads
xrl1p vdda r4   vss sky130_fd_pr__res_high_po_1p41 l=11.1  $ 2.8 kohm, 1.41 um wide for 1% matching
xrl1n vdda r20  vss sky130_fd_pr__res_high_po_1p41 l=11.1  $ as its partner

* --------------------------------------------------------------------------
* folder 2: preamplifiers 2, 6, 10, 14
* --------------------------------------------------------------------------

* pairs, polarity alternating
xm20p     r24    p2p      s20    vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ 50 uA near weak inversion for gain
xm20n     r8     p2n      s20    vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ matched to its partner
xm21p     r8     p6p      s21    vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ 50 uA near weak inversion for gain
xm21n     r24    p6n      s21    vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ matched to its partner
xm22p     r24    p10p     s22    vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ 50 uA near weak inversion for gain
xm22n     r8     p10n     s22    vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ matched to its partner
xm23p     r8     p14p     s23    vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ 50 uA near weak inversion for gain
xm23n     r24    p14n     s23    vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ matched to its partner

* tails, the fifth one balancing into the positive output
* The balancing tail runs at 0.97 of a unit. The saturated pairs still
* leave a few percent of their current on the far side, and a full unit
* put the crossings of this folder 0.15 LSB off at ff_hot.
xmc20     s20    vcn_fold t20    vss  sky130_fd_pr__nfet_01v8    w=19    l=0.5  ad=5.51   as=5.51   pd=38.58  ps=38.58  $ cascode of the same width
xmt20     t20    vbn      vss    vss  sky130_fd_pr__nfet_01v8    w=19    l=1    ad=5.51   as=5.51   pd=38.58  ps=38.58  $ 95 uA unit, 20 units in 1.9 mA
xmc21     s21    vcn_fold t21    vss  sky130_fd_pr__nfet_01v8    w=19    l=0.5  ad=5.51   as=5.51   pd=38.58  ps=38.58  $ cascode of the same width
xmt21     t21    vbn      vss    vss  sky130_fd_pr__nfet_01v8    w=19    l=1    ad=5.51   as=5.51   pd=38.58  ps=38.58  $ 95 uA unit, 20 units in 1.9 mA
xmc22     s22    vcn_fold t22    vss  sky130_fd_pr__nfet_01v8    w=19    l=0.5  ad=5.51   as=5.51   pd=38.58  ps=38.58  $ cascode of the same width
xmt22     t22    vbn      vss    vss  sky130_fd_pr__nfet_01v8    w=19    l=1    ad=5.51   as=5.51   pd=38.58  ps=38.58  $ 95 uA unit, 20 units in 1.9 mA
xmc23     s23    vcn_fold t23    vss  sky130_fd_pr__nfet_01v8    w=19    l=0.5  ad=5.51   as=5.51   pd=38.58  ps=38.58  $ cascode of the same width
xmt23     t23    vbn      vss    vss  sky130_fd_pr__nfet_01v8    w=19    l=1    ad=5.51   as=5.51   pd=38.58  ps=38.58  $ 95 uA unit, 20 units in 1.9 mA
xmc24     r8     vcn_fold t24    vss  sky130_fd_pr__nfet_01v8    w=18.5  l=0.5  ad=5.37   as=5.37   pd=37.58  ps=37.58  $ cascode of the same width
xmt24     t24    vbn      vss    vss  sky130_fd_pr__nfet_01v8    w=18.5  l=1    ad=5.37   as=5.37   pd=37.58  ps=37.58  $ 95 uA unit, 20 units in 1.9 mA

* loads
xrl2p vdda r8   vss sky130_fd_pr__res_high_po_1p41 l=11.1  $ 2.8 kohm, 1.41 um wide for 1% matching
xrl2n vdda r24  vss sky130_fd_pr__res_high_po_1p41 l=11.1  $ as its partner

* --------------------------------------------------------------------------
* folder 3: PL and preamplifiers 3, 7, 11, 15
* --------------------------------------------------------------------------

* pairs, polarity alternating
xm30p     r28    p3p      s30    vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ 50 uA near weak inversion for gain
xm30n     r12    p3n      s30    vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ matched to its partner
xm31p     r12    p7p      s31    vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ 50 uA near weak inversion for gain
xm31n     r28    p7n      s31    vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ matched to its partner
xm32p     r28    p11p     s32    vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ 50 uA near weak inversion for gain
xm32n     r12    p11n     s32    vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ matched to its partner
xm33p     r12    p15p     s33    vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ 50 uA near weak inversion for gain
xm33n     r28    p15n     s33    vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ matched to its partner
xm34p     r12    plp      s34    vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ PL comes before preamplifier 3, so inverted from it
xm34n     r28    pln      s34    vss  sky130_fd_pr__nfet_01v8_lvt w=16    l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58  $ matched to its partner

* tails
xmc30     s30    vcn_fold t30    vss  sky130_fd_pr__nfet_01v8    w=19    l=0.5  ad=5.51   as=5.51   pd=38.58  ps=38.58  $ cascode of the same width
xmt30     t30    vbn      vss    vss  sky130_fd_pr__nfet_01v8    w=19    l=1    ad=5.51   as=5.51   pd=38.58  ps=38.58  $ 95 uA unit, 20 units in 1.9 mA
xmc31     s31    vcn_fold t31    vss  sky130_fd_pr__nfet_01v8    w=19    l=0.5  ad=5.51   as=5.51   pd=38.58  ps=38.58  $ cascode of the same width
xmt31     t31    vbn      vss    vss  sky130_fd_pr__nfet_01v8    w=19    l=1    ad=5.51   as=5.51   pd=38.58  ps=38.58  $ 95 uA unit, 20 units in 1.9 mA
xmc32     s32    vcn_fold t32    vss  sky130_fd_pr__nfet_01v8    w=19    l=0.5  ad=5.51   as=5.51   pd=38.58  ps=38.58  $ cascode of the same width
xmt32     t32    vbn      vss    vss  sky130_fd_pr__nfet_01v8    w=19    l=1    ad=5.51   as=5.51   pd=38.58  ps=38.58  $ 95 uA unit, 20 units in 1.9 mA
xmc33     s33    vcn_fold t33    vss  sky130_fd_pr__nfet_01v8    w=19    l=0.5  ad=5.51   as=5.51   pd=38.58  ps=38.58  $ cascode of the same width
xmt33     t33    vbn      vss    vss  sky130_fd_pr__nfet_01v8    w=19    l=1    ad=5.51   as=5.51   pd=38.58  ps=38.58  $ 95 uA unit, 20 units in 1.9 mA
xmc34     s34    vcn_fold t34    vss  sky130_fd_pr__nfet_01v8    w=19    l=0.5  ad=5.51   as=5.51   pd=38.58  ps=38.58  $ cascode of the same width
xmt34     t34    vbn      vss    vss  sky130_fd_pr__nfet_01v8    w=19    l=1    ad=5.51   as=5.51   pd=38.58  ps=38.58  $ 95 uA unit, 20 units in 1.9 mA

* loads
xrl3p vdda r12  vss sky130_fd_pr__res_high_po_1p41 l=11.1  $ 2.8 kohm, 1.41 um wide for 1% matching
xrl3n vdda r28  vss sky130_fd_pr__res_high_po_1p41 l=11.1  $ as its partner

* --------------------------------------------------------------------------
* interpolation ring
* --------------------------------------------------------------------------

* Each step of four runs 1.5 : 1 : 1 : 1.5, so that the quarter taps weigh
* the far folder more. Equal segments let the folds flatten between
* crossings and pulled the quarter-tap crossings 0.25 LSB towards the
* folder crossings. The sum stays 14.4 kohm a step for the ring pole.

xrr0   r0   r1   vss sky130_fd_pr__res_high_po_1p41 l=17.4  $ 4.32 kohm next to a folder output
xrr1   r1   r2   vss sky130_fd_pr__res_high_po_1p41 l=11.6  $ 2.88 kohm between interpolated taps
xrr2   r2   r3   vss sky130_fd_pr__res_high_po_1p41 l=11.6  $ 2.88 kohm between interpolated taps
xrr3   r3   r4   vss sky130_fd_pr__res_high_po_1p41 l=17.4  $ 4.32 kohm next to a folder output
xrr4   r4   r5   vss sky130_fd_pr__res_high_po_1p41 l=17.4  $ 4.32 kohm next to a folder output
xrr5   r5   r6   vss sky130_fd_pr__res_high_po_1p41 l=11.6  $ 2.88 kohm between interpolated taps
xrr6   r6   r7   vss sky130_fd_pr__res_high_po_1p41 l=11.6  $ 2.88 kohm between interpolated taps
xrr7   r7   r8   vss sky130_fd_pr__res_high_po_1p41 l=17.4  $ 4.32 kohm next to a folder output
xrr8   r8   r9   vss sky130_fd_pr__res_high_po_1p41 l=17.4  $ 4.32 kohm next to a folder output
xrr9   r9   r10  vss sky130_fd_pr__res_high_po_1p41 l=11.6  $ 2.88 kohm between interpolated taps
xrr10  r10  r11  vss sky130_fd_pr__res_high_po_1p41 l=11.6  $ 2.88 kohm between interpolated taps
xrr11  r11  r12  vss sky130_fd_pr__res_high_po_1p41 l=17.4  $ 4.32 kohm next to a folder output
xrr12  r12  r13  vss sky130_fd_pr__res_high_po_1p41 l=17.4  $ 4.32 kohm next to a folder output
xrr13  r13  r14  vss sky130_fd_pr__res_high_po_1p41 l=11.6  $ 2.88 kohm between interpolated taps
xrr14  r14  r15  vss sky130_fd_pr__res_high_po_1p41 l=11.6  $ 2.88 kohm between interpolated taps
xrr15  r15  r16  vss sky130_fd_pr__res_high_po_1p41 l=17.4  $ 4.32 kohm next to a folder output
xrr16  r16  r17  vss sky130_fd_pr__res_high_po_1p41 l=17.4  $ 4.32 kohm next to a folder output
xrr17  r17  r18  vss sky130_fd_pr__res_high_po_1p41 l=11.6  $ 2.88 kohm between interpolated taps
xrr18  r18  r19  vss sky130_fd_pr__res_high_po_1p41 l=11.6  $ 2.88 kohm between interpolated taps
xrr19  r19  r20  vss sky130_fd_pr__res_high_po_1p41 l=17.4  $ 4.32 kohm next to a folder output
xrr20  r20  r21  vss sky130_fd_pr__res_high_po_1p41 l=17.4  $ 4.32 kohm next to a folder output
xrr21  r21  r22  vss sky130_fd_pr__res_high_po_1p41 l=11.6  $ 2.88 kohm between interpolated taps
xrr22  r22  r23  vss sky130_fd_pr__res_high_po_1p41 l=11.6  $ 2.88 kohm between interpolated taps
xrr23  r23  r24  vss sky130_fd_pr__res_high_po_1p41 l=17.4  $ 4.32 kohm next to a folder output
xrr24  r24  r25  vss sky130_fd_pr__res_high_po_1p41 l=17.4  $ 4.32 kohm next to a folder output
xrr25  r25  r26  vss sky130_fd_pr__res_high_po_1p41 l=11.6  $ 2.88 kohm between interpolated taps
xrr26  r26  r27  vss sky130_fd_pr__res_high_po_1p41 l=11.6  $ 2.88 kohm between interpolated taps
xrr27  r27  r28  vss sky130_fd_pr__res_high_po_1p41 l=17.4  $ 4.32 kohm next to a folder output
xrr28  r28  r29  vss sky130_fd_pr__res_high_po_1p41 l=17.4  $ 4.32 kohm next to a folder output
xrr29  r29  r30  vss sky130_fd_pr__res_high_po_1p41 l=11.6  $ 2.88 kohm between interpolated taps
xrr30  r30  r31  vss sky130_fd_pr__res_high_po_1p41 l=11.6  $ 2.88 kohm between interpolated taps
xrr31  r31  r0   vss sky130_fd_pr__res_high_po_1p41 l=17.4  $ 4.32 kohm next to a folder output

.ends fold_core
