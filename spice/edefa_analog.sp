* ============================================================================
* edefa_analog.sp  analog macro with its control pins
* ============================================================================
.subckt edefa_analog vinp vinn vrefh vrefl ibias clk pd busyl
+ msel0 msel1 msel2 msel3 msel4 msel5 msel6 msel7 msel8 msel9 msel10 msel11 msel12 msel13 msel14 msel15 msel16 msel17
+ park0 park1 park2 park3 park4
+ dn0_4 dn0_3 dn0_2 dn0_1 dn0_0
+ dn1_4 dn1_3 dn1_2 dn1_1 dn1_0
+ dn2_4 dn2_3 dn2_2 dn2_1 dn2_0
+ dn3_4 dn3_3 dn3_2 dn3_1 dn3_0
+ dn4_4 dn4_3 dn4_2 dn4_1 dn4_0
+ dn5_4 dn5_3 dn5_2 dn5_1 dn5_0
+ dn6_4 dn6_3 dn6_2 dn6_1 dn6_0
+ dn7_4 dn7_3 dn7_2 dn7_1 dn7_0
+ dn8_4 dn8_3 dn8_2 dn8_1 dn8_0
+ dn9_4 dn9_3 dn9_2 dn9_1 dn9_0
+ dn10_4 dn10_3 dn10_2 dn10_1 dn10_0
+ dn11_4 dn11_3 dn11_2 dn11_1 dn11_0
+ dn12_4 dn12_3 dn12_2 dn12_1 dn12_0
+ dn13_4 dn13_3 dn13_2 dn13_1 dn13_0
+ dn14_4 dn14_3 dn14_2 dn14_1 dn14_0
+ dn15_4 dn15_3 dn15_2 dn15_1 dn15_0
+ dn16_4 dn16_3 dn16_2 dn16_1 dn16_0
+ dn17_4 dn17_3 dn17_2 dn17_1 dn17_0
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 cq1 cq2 cq3 vdda vdig vss

* bias and clocks
xbias ibias pd vbn vcn_fold vbp_th vbp_bleed vdda vss bias
xdacref vrefh vrefl pd vbn vdac vdda vss dacref
xclockgen clk pd busy_a trk trkb stb stbi vdda vss clockgen

* track and hold
xth vinp vinn vtp vtn trk trkb busy_a busyb_a vbp_th vdda vss th

* ladder and bus parking
xladder vrefh vrefl t1 t2 t3 t5 t6 t7 t9 t10 t11 t13 t14 t15 t17 t18 t19 t21 t22 t23 t25 t26 t27 t29 t30 t31 vss ladder
xbuspark vtp vtn t2 t6 t10 t14 t18 t22 t26 t30 park_a0 park_a1 park_a2 park_a3 park_a4
+ parkb_a0 parkb_a1 parkb_a2 parkb_a3 parkb_a4 vdda vss buspark

* preamplifiers, input selectors and trim DACs
xinsel0 vtp vtn t1 t31 in0p in0n msel_a0 mselb_a0 vdda vss insel
xpreamp0 in0p in0n t1 t31 p0p p0n p0s1a p0s1b p0s2a p0s2b pd vbp_bleed vdda vss preamp
xtrimdac0 p0s1a p0s1b p0s2a p0s2b dac0_4 dac0_3 dac0_2 dac0_1 dac0_0 busy_a vdac vdda vss trimdac
xinsel1 vtp vtn t3 t29 in1p in1n msel_a1 mselb_a1 vdda vss insel
xpreamp1 in1p in1n t3 t29 p1p p1n p1s1a p1s1b p1s2a p1s2b pd vbp_bleed vdda vss preamp
xtrimdac1 p1s1a p1s1b p1s2a p1s2b dac1_4 dac1_3 dac1_2 dac1_1 dac1_0 busy_a vdac vdda vss trimdac
xinsel2 vtp vtn t5 t27 in2p in2n msel_a2 mselb_a2 vdda vss insel
xpreamp2 in2p in2n t5 t27 p2p p2n p2s1a p2s1b p2s2a p2s2b pd vbp_bleed vdda vss preamp
xtrimdac2 p2s1a p2s1b p2s2a p2s2b dac2_4 dac2_3 dac2_2 dac2_1 dac2_0 busy_a vdac vdda vss trimdac
xinsel3 vtp vtn t7 t25 in3p in3n msel_a3 mselb_a3 vdda vss insel
xpreamp3 in3p in3n t7 t25 p3p p3n p3s1a p3s1b p3s2a p3s2b pd vbp_bleed vdda vss preamp
xtrimdac3 p3s1a p3s1b p3s2a p3s2b dac3_4 dac3_3 dac3_2 dac3_1 dac3_0 busy_a vdac vdda vss trimdac
xinsel4 vtp vtn t9 t23 in4p in4n msel_a4 mselb_a4 vdda vss insel
xpreamp4 in4p in4n t9 t23 p4p p4n p4s1a p4s1b p4s2a p4s2b pd vbp_bleed vdda vss preamp
xtrimdac4 p4s1a p4s1b p4s2a p4s2b dac4_4 dac4_3 dac4_2 dac4_1 dac4_0 busy_a vdac vdda vss trimdac
xinsel5 vtp vtn t11 t21 in5p in5n msel_a5 mselb_a5 vdda vss insel
xpreamp5 in5p in5n t11 t21 p5p p5n p5s1a p5s1b p5s2a p5s2b pd vbp_bleed vdda vss preamp
xtrimdac5 p5s1a p5s1b p5s2a p5s2b dac5_4 dac5_3 dac5_2 dac5_1 dac5_0 busy_a vdac vdda vss trimdac
xinsel6 vtp vtn t13 t19 in6p in6n msel_a6 mselb_a6 vdda vss insel
xpreamp6 in6p in6n t13 t19 p6p p6n p6s1a p6s1b p6s2a p6s2b pd vbp_bleed vdda vss preamp
xtrimdac6 p6s1a p6s1b p6s2a p6s2b dac6_4 dac6_3 dac6_2 dac6_1 dac6_0 busy_a vdac vdda vss trimdac
xinsel7 vtp vtn t15 t17 in7p in7n msel_a7 mselb_a7 vdda vss insel
xpreamp7 in7p in7n t15 t17 p7p p7n p7s1a p7s1b p7s2a p7s2b pd vbp_bleed vdda vss preamp
xtrimdac7 p7s1a p7s1b p7s2a p7s2b dac7_4 dac7_3 dac7_2 dac7_1 dac7_0 busy_a vdac vdda vss trimdac
xinsel8 vtp vtn t17 t15 in8p in8n msel_a8 mselb_a8 vdda vss insel
xpreamp8 in8p in8n t17 t15 p8p p8n p8s1a p8s1b p8s2a p8s2b pd vbp_bleed vdda vss preamp
xtrimdac8 p8s1a p8s1b p8s2a p8s2b dac8_4 dac8_3 dac8_2 dac8_1 dac8_0 busy_a vdac vdda vss trimdac
xinsel9 vtp vtn t19 t13 in9p in9n msel_a9 mselb_a9 vdda vss insel
xpreamp9 in9p in9n t19 t13 p9p p9n p9s1a p9s1b p9s2a p9s2b pd vbp_bleed vdda vss preamp
xtrimdac9 p9s1a p9s1b p9s2a p9s2b dac9_4 dac9_3 dac9_2 dac9_1 dac9_0 busy_a vdac vdda vss trimdac
xinsel10 vtp vtn t21 t11 in10p in10n msel_a10 mselb_a10 vdda vss insel
xpreamp10 in10p in10n t21 t11 p10p p10n p10s1a p10s1b p10s2a p10s2b pd vbp_bleed vdda vss preamp
xtrimdac10 p10s1a p10s1b p10s2a p10s2b dac10_4 dac10_3 dac10_2 dac10_1 dac10_0 busy_a vdac vdda vss trimdac
xinsel11 vtp vtn t23 t9 in11p in11n msel_a11 mselb_a11 vdda vss insel
xpreamp11 in11p in11n t23 t9 p11p p11n p11s1a p11s1b p11s2a p11s2b pd vbp_bleed vdda vss preamp
xtrimdac11 p11s1a p11s1b p11s2a p11s2b dac11_4 dac11_3 dac11_2 dac11_1 dac11_0 busy_a vdac vdda vss trimdac
xinsel12 vtp vtn t25 t7 in12p in12n msel_a12 mselb_a12 vdda vss insel
xpreamp12 in12p in12n t25 t7 p12p p12n p12s1a p12s1b p12s2a p12s2b pd vbp_bleed vdda vss preamp
xtrimdac12 p12s1a p12s1b p12s2a p12s2b dac12_4 dac12_3 dac12_2 dac12_1 dac12_0 busy_a vdac vdda vss trimdac
xinsel13 vtp vtn t27 t5 in13p in13n msel_a13 mselb_a13 vdda vss insel
xpreamp13 in13p in13n t27 t5 p13p p13n p13s1a p13s1b p13s2a p13s2b pd vbp_bleed vdda vss preamp
xtrimdac13 p13s1a p13s1b p13s2a p13s2b dac13_4 dac13_3 dac13_2 dac13_1 dac13_0 busy_a vdac vdda vss trimdac
xinsel14 vtp vtn t29 t3 in14p in14n msel_a14 mselb_a14 vdda vss insel
xpreamp14 in14p in14n t29 t3 p14p p14n p14s1a p14s1b p14s2a p14s2b pd vbp_bleed vdda vss preamp
xtrimdac14 p14s1a p14s1b p14s2a p14s2b dac14_4 dac14_3 dac14_2 dac14_1 dac14_0 busy_a vdac vdda vss trimdac
xinsel15 vtp vtn t31 t1 in15p in15n msel_a15 mselb_a15 vdda vss insel
xpreamp15 in15p in15n t31 t1 p15p p15n p15s1a p15s1b p15s2a p15s2b pd vbp_bleed vdda vss preamp
xtrimdac15 p15s1a p15s1b p15s2a p15s2b dac15_4 dac15_3 dac15_2 dac15_1 dac15_0 busy_a vdac vdda vss trimdac

* out-of-range preamplifiers
* Each carries a fixed source beside its DAC that moves its crossing about
* 23 mV outwards, to about -423 and +423 mV. The source is off while BUSY is
* high, so the search nulls the offset alone.
xinsell vtp vtn vrefl vrefh inlp inln msel_a16 mselb_a16 vdda vss insel
xpreampl inlp inln vrefl vrefh plp pln pls1a pls1b pls2a pls2b pd vbp_bleed vdda vss preamp
xtrimdacl pls1a pls1b pls2a pls2b dac16_4 dac16_3 dac16_2 dac16_1 dac16_0 busy_a vdac vdda vss trimdac
xendshiftl pls1a pls1b pls2a pls2b busy_a vdac vdda vss endshift
xinselh vtp vtn vrefh vrefl inhp inhn msel_a17 mselb_a17 vdda vss insel
xpreamph inhp inhn vrefh vrefl php phn phs1a phs1b phs2a phs2b pd vbp_bleed vdda vss preamp
xtrimdach phs1a phs1b phs2a phs2b dac17_4 dac17_3 dac17_2 dac17_1 dac17_0 busy_a vdac vdda vss trimdac
* PH takes its source on the sources of its other pair, so that the
* steered part sits on the low pair at both ends.
xendshifth phs2a phs2b phs1a phs1b busy_a vdac vdda vss endshift

* folders and ring
xfold p0p p0n p1p p1n p2p p2n p3p p3n p4p p4n p5p p5n p6p p6n p7p p7n p8p p8n p9p p9n p10p p10n p11p p11n p12p p12n p13p p13n p14p p14n p15p p15n plp pln php phn
+ r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 vbn vcn_fold vdda vss fold_core

* fine comparators
xfine0 r0 r16 stb q0 qb0 vdda vss comparator
xfine1 r1 r17 stbi q1 qb1 vdda vss comparator
xfine2 r2 r18 stbi q2 qb2 vdda vss comparator
xfine3 r3 r19 stbi q3 qb3 vdda vss comparator
xfine4 r4 r20 stb q4 qb4 vdda vss comparator
xfine5 r5 r21 stbi q5 qb5 vdda vss comparator
xfine6 r6 r22 stbi q6 qb6 vdda vss comparator
xfine7 r7 r23 stbi q7 qb7 vdda vss comparator
xfine8 r8 r24 stb q8 qb8 vdda vss comparator
xfine9 r9 r25 stbi q9 qb9 vdda vss comparator
xfine10 r10 r26 stbi q10 qb10 vdda vss comparator
xfine11 r11 r27 stbi q11 qb11 vdda vss comparator
xfine12 r12 r28 stb q12 qb12 vdda vss comparator
xfine13 r13 r29 stbi q13 qb13 vdda vss comparator
xfine14 r14 r30 stbi q14 qb14 vdda vss comparator
xfine15 r15 r31 stbi q15 qb15 vdda vss comparator

* balancing dummies
* The balancing tail of folders 1 and 2 hangs its drain on r4 and r8 alone.
* The common-mode kick of a tap comparator at its strobe then came back as
* about 13 mV differential on its own inputs during the decision, so each
* opposite tap carries an off device of the same drain and overlap.
xbal20 r20 vss vss vss sky130_fd_pr__nfet_01v8 w=18.5 l=0.5 ad=5.55 as=5.55 pd=19.7 ps=19.7  $ as the extracted balancing cascode, two fingers
xbal24 r24 vss vss vss sky130_fd_pr__nfet_01v8 w=18.5 l=0.5 ad=5.55 as=5.55 pd=19.7 ps=19.7

* coarse comparators
xcoarse1 p3p p3n p4p p4n stbi cq1 cqb1 vdda vss coarse_comparator
xcoarse2 p7p p7n p8p p8n stbi cq2 cqb2 vdda vss coarse_comparator
xcoarse3 p11p p11n p12p p12n stbi cq3 cqb3 vdda vss coarse_comparator

* coarse input dummies, one gate of the coarse input size on every other output
xdummy0p vss p0p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy0n vss p0n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy1p vss p1p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy1n vss p1n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy2p vss p2p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy2n vss p2n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy5p vss p5p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy5n vss p5n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy6p vss p6p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy6n vss p6n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy9p vss p9p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy9n vss p9n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy10p vss p10p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy10n vss p10n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy13p vss p13p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy13n vss p13n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy14p vss p14p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy14n vss p14n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy15p vss p15p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy15n vss p15n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummylp vss plp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummyln vss pln vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummyhp vss php vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummyhn vss phn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cw_vtp vtp vss 6e-14
cw_vtn vtn vss 6e-14
cw_p0p p0p vss 1e-14
cw_p0n p0n vss 1e-14
cw_p1p p1p vss 1e-14
cw_p1n p1n vss 1e-14
cw_p2p p2p vss 1e-14
cw_p2n p2n vss 1e-14
cw_p3p p3p vss 1e-14
cw_p3n p3n vss 1e-14
cw_p4p p4p vss 1e-14
cw_p4n p4n vss 1e-14
cw_p5p p5p vss 1e-14
cw_p5n p5n vss 1e-14
cw_p6p p6p vss 1e-14
cw_p6n p6n vss 1e-14
cw_p7p p7p vss 1e-14
cw_p7n p7n vss 1e-14
cw_p8p p8p vss 1e-14
cw_p8n p8n vss 1e-14
cw_p9p p9p vss 1e-14
cw_p9n p9n vss 1e-14
cw_p10p p10p vss 1e-14
cw_p10n p10n vss 1e-14
cw_p11p p11p vss 1e-14
cw_p11n p11n vss 1e-14
cw_p12p p12p vss 1e-14
cw_p12n p12n vss 1e-14
cw_p13p p13p vss 1e-14
cw_p13n p13n vss 1e-14
cw_p14p p14p vss 1e-14
cw_p14n p14n vss 1e-14
cw_p15p p15p vss 1e-14
cw_p15n p15n vss 1e-14
cw_plp plp vss 1e-14
cw_pln pln vss 1e-14
cw_php php vss 1e-14
cw_phn phn vss 1e-14
cw_t1 t1 vss 2e-14
cw_t3 t3 vss 2e-14
cw_t5 t5 vss 2e-14
cw_t7 t7 vss 2e-14
cw_t9 t9 vss 2e-14
cw_t11 t11 vss 2e-14
cw_t13 t13 vss 2e-14
cw_t15 t15 vss 2e-14
cw_t17 t17 vss 2e-14
cw_t19 t19 vss 2e-14
cw_t21 t21 vss 2e-14
cw_t23 t23 vss 2e-14
cw_t25 t25 vss 2e-14
cw_t27 t27 vss 2e-14
cw_t29 t29 vss 2e-14
cw_t31 t31 vss 2e-14
cw_t2 t2 vss 2e-14
cw_t6 t6 vss 2e-14
cw_t10 t10 vss 2e-14
cw_t14 t14 vss 2e-14
cw_t18 t18 vss 2e-14
cw_t22 t22 vss 2e-14
cw_t26 t26 vss 2e-14
cw_t30 t30 vss 2e-14
* ring taps run from fold_core to the comparator row
cw_r0   r0   vss 5e-15
cw_r1   r1   vss 5e-15
cw_r2   r2   vss 5e-15
cw_r3   r3   vss 5e-15
cw_r4   r4   vss 5e-15
cw_r5   r5   vss 5e-15
cw_r6   r6   vss 5e-15
cw_r7   r7   vss 5e-15
cw_r8   r8   vss 5e-15
cw_r9   r9   vss 5e-15
cw_r10  r10  vss 5e-15
cw_r11  r11  vss 5e-15
cw_r12  r12  vss 5e-15
cw_r13  r13  vss 5e-15
cw_r14  r14  vss 5e-15
cw_r15  r15  vss 5e-15
cw_r16  r16  vss 5e-15
cw_r17  r17  vss 5e-15
cw_r18  r18  vss 5e-15
cw_r19  r19  vss 5e-15
cw_r20  r20  vss 5e-15
cw_r21  r21  vss 5e-15
cw_r22  r22  vss 5e-15
cw_r23  r23  vss 5e-15
cw_r24  r24  vss 5e-15
cw_r25  r25  vss 5e-15
cw_r26  r26  vss 5e-15
cw_r27  r27  vss 5e-15
cw_r28  r28  vss 5e-15
cw_r29  r29  vss 5e-15
cw_r30  r30  vss 5e-15
cw_r31  r31  vss 5e-15
cw_stb stb vss 3e-14
cw_stbi stbi vss 9e-14
cw_vbn vbn vss 5e-14
cw_vdac vdac vss 5e-14
cw_vcn_fold vcn_fold vss 5e-14
cw_vbp_th vbp_th vss 5e-14
cw_vbp_bleed vbp_bleed vss 5e-14

* kit drivers from the logic
* Each trim bit arrives inverted and drives one inverter, whose output is
* the true bit at the DAC.
xbusybuf busyl vss vss vdig vdig busy_a sky130_fd_sc_hd__buf_2
xbusyinv busyl vss vss vdig vdig busyb_a sky130_fd_sc_hd__inv_2
xmselbuf0 msel0 vss vss vdig vdig msel_a0 sky130_fd_sc_hd__buf_1
xmselinv0 msel0 vss vss vdig vdig mselb_a0 sky130_fd_sc_hd__inv_1
xmselbuf1 msel1 vss vss vdig vdig msel_a1 sky130_fd_sc_hd__buf_1
xmselinv1 msel1 vss vss vdig vdig mselb_a1 sky130_fd_sc_hd__inv_1
xmselbuf2 msel2 vss vss vdig vdig msel_a2 sky130_fd_sc_hd__buf_1
xmselinv2 msel2 vss vss vdig vdig mselb_a2 sky130_fd_sc_hd__inv_1
xmselbuf3 msel3 vss vss vdig vdig msel_a3 sky130_fd_sc_hd__buf_1
xmselinv3 msel3 vss vss vdig vdig mselb_a3 sky130_fd_sc_hd__inv_1
xmselbuf4 msel4 vss vss vdig vdig msel_a4 sky130_fd_sc_hd__buf_1
xmselinv4 msel4 vss vss vdig vdig mselb_a4 sky130_fd_sc_hd__inv_1
xmselbuf5 msel5 vss vss vdig vdig msel_a5 sky130_fd_sc_hd__buf_1
xmselinv5 msel5 vss vss vdig vdig mselb_a5 sky130_fd_sc_hd__inv_1
xmselbuf6 msel6 vss vss vdig vdig msel_a6 sky130_fd_sc_hd__buf_1
xmselinv6 msel6 vss vss vdig vdig mselb_a6 sky130_fd_sc_hd__inv_1
xmselbuf7 msel7 vss vss vdig vdig msel_a7 sky130_fd_sc_hd__buf_1
xmselinv7 msel7 vss vss vdig vdig mselb_a7 sky130_fd_sc_hd__inv_1
xmselbuf8 msel8 vss vss vdig vdig msel_a8 sky130_fd_sc_hd__buf_1
xmselinv8 msel8 vss vss vdig vdig mselb_a8 sky130_fd_sc_hd__inv_1
xmselbuf9 msel9 vss vss vdig vdig msel_a9 sky130_fd_sc_hd__buf_1
xmselinv9 msel9 vss vss vdig vdig mselb_a9 sky130_fd_sc_hd__inv_1
xmselbuf10 msel10 vss vss vdig vdig msel_a10 sky130_fd_sc_hd__buf_1
xmselinv10 msel10 vss vss vdig vdig mselb_a10 sky130_fd_sc_hd__inv_1
xmselbuf11 msel11 vss vss vdig vdig msel_a11 sky130_fd_sc_hd__buf_1
xmselinv11 msel11 vss vss vdig vdig mselb_a11 sky130_fd_sc_hd__inv_1
xmselbuf12 msel12 vss vss vdig vdig msel_a12 sky130_fd_sc_hd__buf_1
xmselinv12 msel12 vss vss vdig vdig mselb_a12 sky130_fd_sc_hd__inv_1
xmselbuf13 msel13 vss vss vdig vdig msel_a13 sky130_fd_sc_hd__buf_1
xmselinv13 msel13 vss vss vdig vdig mselb_a13 sky130_fd_sc_hd__inv_1
xmselbuf14 msel14 vss vss vdig vdig msel_a14 sky130_fd_sc_hd__buf_1
xmselinv14 msel14 vss vss vdig vdig mselb_a14 sky130_fd_sc_hd__inv_1
xmselbuf15 msel15 vss vss vdig vdig msel_a15 sky130_fd_sc_hd__buf_1
xmselinv15 msel15 vss vss vdig vdig mselb_a15 sky130_fd_sc_hd__inv_1
xmselbuf16 msel16 vss vss vdig vdig msel_a16 sky130_fd_sc_hd__buf_1
xmselinv16 msel16 vss vss vdig vdig mselb_a16 sky130_fd_sc_hd__inv_1
xmselbuf17 msel17 vss vss vdig vdig msel_a17 sky130_fd_sc_hd__buf_1
xmselinv17 msel17 vss vss vdig vdig mselb_a17 sky130_fd_sc_hd__inv_1
xparkbuf0 park0 vss vss vdig vdig park_a0 sky130_fd_sc_hd__buf_1
xparkinv0 park0 vss vss vdig vdig parkb_a0 sky130_fd_sc_hd__inv_1
xparkbuf1 park1 vss vss vdig vdig park_a1 sky130_fd_sc_hd__buf_1
xparkinv1 park1 vss vss vdig vdig parkb_a1 sky130_fd_sc_hd__inv_1
xparkbuf2 park2 vss vss vdig vdig park_a2 sky130_fd_sc_hd__buf_1
xparkinv2 park2 vss vss vdig vdig parkb_a2 sky130_fd_sc_hd__inv_1
xparkbuf3 park3 vss vss vdig vdig park_a3 sky130_fd_sc_hd__buf_1
xparkinv3 park3 vss vss vdig vdig parkb_a3 sky130_fd_sc_hd__inv_1
xparkbuf4 park4 vss vss vdig vdig park_a4 sky130_fd_sc_hd__buf_1
xparkinv4 park4 vss vss vdig vdig parkb_a4 sky130_fd_sc_hd__inv_1
xdacinv0_0 dn0_0 vss vss vdig vdig dac0_0 sky130_fd_sc_hd__inv_1
xdacinv0_1 dn0_1 vss vss vdig vdig dac0_1 sky130_fd_sc_hd__inv_1
xdacinv0_2 dn0_2 vss vss vdig vdig dac0_2 sky130_fd_sc_hd__inv_1
xdacinv0_3 dn0_3 vss vss vdig vdig dac0_3 sky130_fd_sc_hd__inv_1
xdacinv0_4 dn0_4 vss vss vdig vdig dac0_4 sky130_fd_sc_hd__inv_1
xdacinv1_0 dn1_0 vss vss vdig vdig dac1_0 sky130_fd_sc_hd__inv_1
xdacinv1_1 dn1_1 vss vss vdig vdig dac1_1 sky130_fd_sc_hd__inv_1
xdacinv1_2 dn1_2 vss vss vdig vdig dac1_2 sky130_fd_sc_hd__inv_1
xdacinv1_3 dn1_3 vss vss vdig vdig dac1_3 sky130_fd_sc_hd__inv_1
xdacinv1_4 dn1_4 vss vss vdig vdig dac1_4 sky130_fd_sc_hd__inv_1
xdacinv2_0 dn2_0 vss vss vdig vdig dac2_0 sky130_fd_sc_hd__inv_1
xdacinv2_1 dn2_1 vss vss vdig vdig dac2_1 sky130_fd_sc_hd__inv_1
xdacinv2_2 dn2_2 vss vss vdig vdig dac2_2 sky130_fd_sc_hd__inv_1
xdacinv2_3 dn2_3 vss vss vdig vdig dac2_3 sky130_fd_sc_hd__inv_1
xdacinv2_4 dn2_4 vss vss vdig vdig dac2_4 sky130_fd_sc_hd__inv_1
xdacinv3_0 dn3_0 vss vss vdig vdig dac3_0 sky130_fd_sc_hd__inv_1
xdacinv3_1 dn3_1 vss vss vdig vdig dac3_1 sky130_fd_sc_hd__inv_1
xdacinv3_2 dn3_2 vss vss vdig vdig dac3_2 sky130_fd_sc_hd__inv_1
xdacinv3_3 dn3_3 vss vss vdig vdig dac3_3 sky130_fd_sc_hd__inv_1
xdacinv3_4 dn3_4 vss vss vdig vdig dac3_4 sky130_fd_sc_hd__inv_1
xdacinv4_0 dn4_0 vss vss vdig vdig dac4_0 sky130_fd_sc_hd__inv_1
xdacinv4_1 dn4_1 vss vss vdig vdig dac4_1 sky130_fd_sc_hd__inv_1
xdacinv4_2 dn4_2 vss vss vdig vdig dac4_2 sky130_fd_sc_hd__inv_1
xdacinv4_3 dn4_3 vss vss vdig vdig dac4_3 sky130_fd_sc_hd__inv_1
xdacinv4_4 dn4_4 vss vss vdig vdig dac4_4 sky130_fd_sc_hd__inv_1
xdacinv5_0 dn5_0 vss vss vdig vdig dac5_0 sky130_fd_sc_hd__inv_1
xdacinv5_1 dn5_1 vss vss vdig vdig dac5_1 sky130_fd_sc_hd__inv_1
xdacinv5_2 dn5_2 vss vss vdig vdig dac5_2 sky130_fd_sc_hd__inv_1
xdacinv5_3 dn5_3 vss vss vdig vdig dac5_3 sky130_fd_sc_hd__inv_1
xdacinv5_4 dn5_4 vss vss vdig vdig dac5_4 sky130_fd_sc_hd__inv_1
xdacinv6_0 dn6_0 vss vss vdig vdig dac6_0 sky130_fd_sc_hd__inv_1
xdacinv6_1 dn6_1 vss vss vdig vdig dac6_1 sky130_fd_sc_hd__inv_1
xdacinv6_2 dn6_2 vss vss vdig vdig dac6_2 sky130_fd_sc_hd__inv_1
xdacinv6_3 dn6_3 vss vss vdig vdig dac6_3 sky130_fd_sc_hd__inv_1
xdacinv6_4 dn6_4 vss vss vdig vdig dac6_4 sky130_fd_sc_hd__inv_1
xdacinv7_0 dn7_0 vss vss vdig vdig dac7_0 sky130_fd_sc_hd__inv_1
xdacinv7_1 dn7_1 vss vss vdig vdig dac7_1 sky130_fd_sc_hd__inv_1
xdacinv7_2 dn7_2 vss vss vdig vdig dac7_2 sky130_fd_sc_hd__inv_1
xdacinv7_3 dn7_3 vss vss vdig vdig dac7_3 sky130_fd_sc_hd__inv_1
xdacinv7_4 dn7_4 vss vss vdig vdig dac7_4 sky130_fd_sc_hd__inv_1
xdacinv8_0 dn8_0 vss vss vdig vdig dac8_0 sky130_fd_sc_hd__inv_1
xdacinv8_1 dn8_1 vss vss vdig vdig dac8_1 sky130_fd_sc_hd__inv_1
xdacinv8_2 dn8_2 vss vss vdig vdig dac8_2 sky130_fd_sc_hd__inv_1
xdacinv8_3 dn8_3 vss vss vdig vdig dac8_3 sky130_fd_sc_hd__inv_1
xdacinv8_4 dn8_4 vss vss vdig vdig dac8_4 sky130_fd_sc_hd__inv_1
xdacinv9_0 dn9_0 vss vss vdig vdig dac9_0 sky130_fd_sc_hd__inv_1
xdacinv9_1 dn9_1 vss vss vdig vdig dac9_1 sky130_fd_sc_hd__inv_1
xdacinv9_2 dn9_2 vss vss vdig vdig dac9_2 sky130_fd_sc_hd__inv_1
xdacinv9_3 dn9_3 vss vss vdig vdig dac9_3 sky130_fd_sc_hd__inv_1
xdacinv9_4 dn9_4 vss vss vdig vdig dac9_4 sky130_fd_sc_hd__inv_1
xdacinv10_0 dn10_0 vss vss vdig vdig dac10_0 sky130_fd_sc_hd__inv_1
xdacinv10_1 dn10_1 vss vss vdig vdig dac10_1 sky130_fd_sc_hd__inv_1
xdacinv10_2 dn10_2 vss vss vdig vdig dac10_2 sky130_fd_sc_hd__inv_1
xdacinv10_3 dn10_3 vss vss vdig vdig dac10_3 sky130_fd_sc_hd__inv_1
xdacinv10_4 dn10_4 vss vss vdig vdig dac10_4 sky130_fd_sc_hd__inv_1
xdacinv11_0 dn11_0 vss vss vdig vdig dac11_0 sky130_fd_sc_hd__inv_1
xdacinv11_1 dn11_1 vss vss vdig vdig dac11_1 sky130_fd_sc_hd__inv_1
xdacinv11_2 dn11_2 vss vss vdig vdig dac11_2 sky130_fd_sc_hd__inv_1
xdacinv11_3 dn11_3 vss vss vdig vdig dac11_3 sky130_fd_sc_hd__inv_1
xdacinv11_4 dn11_4 vss vss vdig vdig dac11_4 sky130_fd_sc_hd__inv_1
xdacinv12_0 dn12_0 vss vss vdig vdig dac12_0 sky130_fd_sc_hd__inv_1
xdacinv12_1 dn12_1 vss vss vdig vdig dac12_1 sky130_fd_sc_hd__inv_1
xdacinv12_2 dn12_2 vss vss vdig vdig dac12_2 sky130_fd_sc_hd__inv_1
xdacinv12_3 dn12_3 vss vss vdig vdig dac12_3 sky130_fd_sc_hd__inv_1
xdacinv12_4 dn12_4 vss vss vdig vdig dac12_4 sky130_fd_sc_hd__inv_1
xdacinv13_0 dn13_0 vss vss vdig vdig dac13_0 sky130_fd_sc_hd__inv_1
xdacinv13_1 dn13_1 vss vss vdig vdig dac13_1 sky130_fd_sc_hd__inv_1
xdacinv13_2 dn13_2 vss vss vdig vdig dac13_2 sky130_fd_sc_hd__inv_1
xdacinv13_3 dn13_3 vss vss vdig vdig dac13_3 sky130_fd_sc_hd__inv_1
xdacinv13_4 dn13_4 vss vss vdig vdig dac13_4 sky130_fd_sc_hd__inv_1
xdacinv14_0 dn14_0 vss vss vdig vdig dac14_0 sky130_fd_sc_hd__inv_1
xdacinv14_1 dn14_1 vss vss vdig vdig dac14_1 sky130_fd_sc_hd__inv_1
xdacinv14_2 dn14_2 vss vss vdig vdig dac14_2 sky130_fd_sc_hd__inv_1
xdacinv14_3 dn14_3 vss vss vdig vdig dac14_3 sky130_fd_sc_hd__inv_1
xdacinv14_4 dn14_4 vss vss vdig vdig dac14_4 sky130_fd_sc_hd__inv_1
xdacinv15_0 dn15_0 vss vss vdig vdig dac15_0 sky130_fd_sc_hd__inv_1
xdacinv15_1 dn15_1 vss vss vdig vdig dac15_1 sky130_fd_sc_hd__inv_1
xdacinv15_2 dn15_2 vss vss vdig vdig dac15_2 sky130_fd_sc_hd__inv_1
xdacinv15_3 dn15_3 vss vss vdig vdig dac15_3 sky130_fd_sc_hd__inv_1
xdacinv15_4 dn15_4 vss vss vdig vdig dac15_4 sky130_fd_sc_hd__inv_1
xdacinv16_0 dn16_0 vss vss vdig vdig dac16_0 sky130_fd_sc_hd__inv_1
xdacinv16_1 dn16_1 vss vss vdig vdig dac16_1 sky130_fd_sc_hd__inv_1
xdacinv16_2 dn16_2 vss vss vdig vdig dac16_2 sky130_fd_sc_hd__inv_1
xdacinv16_3 dn16_3 vss vss vdig vdig dac16_3 sky130_fd_sc_hd__inv_1
xdacinv16_4 dn16_4 vss vss vdig vdig dac16_4 sky130_fd_sc_hd__inv_1
xdacinv17_0 dn17_0 vss vss vdig vdig dac17_0 sky130_fd_sc_hd__inv_1
xdacinv17_1 dn17_1 vss vss vdig vdig dac17_1 sky130_fd_sc_hd__inv_1
xdacinv17_2 dn17_2 vss vss vdig vdig dac17_2 sky130_fd_sc_hd__inv_1
xdacinv17_3 dn17_3 vss vss vdig vdig dac17_3 sky130_fd_sc_hd__inv_1
xdacinv17_4 dn17_4 vss vss vdig vdig dac17_4 sky130_fd_sc_hd__inv_1
.ends edefa_analog
