fold_core_dc bench: tail current and folder 0 gain at the crossing of preamplifier 0
* ============================================================================
* fold_core_dc.sp  DC operating point of the folders and ring
* ============================================================================

* supplies and bias lines, 20 uA into a quarter-width diode
vfold  vdda  0        {vdd}
ibias  vdda  vbn      20u
xdiode vbn   vbn 0 0  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcn    vcn_fold vbn   0.3

* ============================================================================
* preamplifier outputs at the crossing of preamplifier 0
* ============================================================================
* Every other preamplifier sits 0.2 V off its crossing, each line through
* the 1.5 kohm of a preamplifier load.
vcm    cm    0        {vdd - 0.3}
vlow   low   0        {vdd - 0.4}
vhigh  high  0        {vdd - 0.2}
vp0    op0   cm       0
rp0    op0   p0p      1.5k
rn0    cm    p0n      1.5k
rp1    low   p1p      1.5k
rn1    high  p1n      1.5k
rp2    low   p2p      1.5k
rn2    high  p2n      1.5k
rp3    low   p3p      1.5k
rn3    high  p3n      1.5k
rp4    low   p4p      1.5k
rn4    high  p4n      1.5k
rp5    low   p5p      1.5k
rn5    high  p5n      1.5k
rp6    low   p6p      1.5k
rn6    high  p6n      1.5k
rp7    low   p7p      1.5k
rn7    high  p7n      1.5k
rp8    low   p8p      1.5k
rn8    high  p8n      1.5k
rp9    low   p9p      1.5k
rn9    high  p9n      1.5k
rp10   low   p10p     1.5k
rn10   high  p10n     1.5k
rp11   low   p11p     1.5k
rn11   high  p11n     1.5k
rp12   low   p12p     1.5k
rn12   high  p12n     1.5k
rp13   low   p13p     1.5k
rn13   high  p13n     1.5k
rp14   low   p14p     1.5k
rn14   high  p14n     1.5k
rp15   low   p15p     1.5k
rn15   high  p15n     1.5k
* PL sits above its reference, PH below
rpl    high  plp      1.5k
rnl    low   pln      1.5k
rph    low   php      1.5k
rnh    high  phn      1.5k

* ============================================================================
* fold_core
* ============================================================================
xfold p0p p0n p1p p1n p2p p2n p3p p3n p4p p4n p5p p5n p6p p6n p7p p7n p8p p8n p9p p9n
+ p10p p10n p11p p11n p12p p12n p13p p13n p14p p14n p15p p15n plp pln php phn r0 r1 r2 r3
+ r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26
+ r27 r28 r29 r30 r31 vbn vcn_fold vdda 0 fold_core

.control
set num_threads=1
save v(r0) v(r16) i(vfold)

* three points 2 mV apart around the crossing
dc vp0 -0.002 0.002 0.002
let out = v(r0) - v(r16)
let gain = abs(out[2] - out[0])/0.004
let offset = out[1]*1e3
let supply = abs(i(vfold))

* the bias current returns through vfold too
let tail = (supply[1] - 20e-6)/20*1e6
echo "tail_ua = $&tail"
echo "gain_f0 = $&gain"
echo "out_f0_mv = $&offset"
.endc
.end
