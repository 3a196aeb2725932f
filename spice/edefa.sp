* ============================================================================
* edefa.sp  converter top level
* ============================================================================
.subckt edefa vinp vinn vrefh vrefl ibias clk rst_n pd cal code5 code4 code3 code2 code1 code0 valid busy
+ vdda vddd vss

* bias and clocks
xbias ibias pd vbn vcn_dac vcn_fold vbp_th vbp_bleed vdda vss bias
xdacref vrefh vrefl pd vbn vbd vdda vss dacref
xclockgen clk pd busy_a trk trkb stb stbi vdda vss clockgen

* track and hold
xth vinp vinn vtp vtn trk trkb busy_a busyb_a vbp_th vdda vss th

* ladder and calibration mux
xladder vrefh vrefl t1 t3 t5 t7 t9 t11 t13 t15 t17 t19 t21 t23 t25 t27 t29 t31 vss ladder
xcalmux vtp vtn t1 t3 t5 t7 t9 t11 t13 t15 t17 t19 t21 t23 t25 t27 t29 t31 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 vdda vss calmux

* preamplifiers and trim DACs
xpreamp0 vtp vtn t1 t31 p0p p0n p0s1a p0s1b p0s2a p0s2b pd vbp_bleed vdda vss preamp
xtrimdac0 p0s1a p0s1b p0s2a p0s2b dac0_4 dac0_3 dac0_2 dac0_1 dac0_0 busy_a vbd vcn_dac vdda vss trimdac
xpreamp1 vtp vtn t3 t29 p1p p1n p1s1a p1s1b p1s2a p1s2b pd vbp_bleed vdda vss preamp
xtrimdac1 p1s1a p1s1b p1s2a p1s2b dac1_4 dac1_3 dac1_2 dac1_1 dac1_0 busy_a vbd vcn_dac vdda vss trimdac
xpreamp2 vtp vtn t5 t27 p2p p2n p2s1a p2s1b p2s2a p2s2b pd vbp_bleed vdda vss preamp
xtrimdac2 p2s1a p2s1b p2s2a p2s2b dac2_4 dac2_3 dac2_2 dac2_1 dac2_0 busy_a vbd vcn_dac vdda vss trimdac
xpreamp3 vtp vtn t7 t25 p3p p3n p3s1a p3s1b p3s2a p3s2b pd vbp_bleed vdda vss preamp
xtrimdac3 p3s1a p3s1b p3s2a p3s2b dac3_4 dac3_3 dac3_2 dac3_1 dac3_0 busy_a vbd vcn_dac vdda vss trimdac
xpreamp4 vtp vtn t9 t23 p4p p4n p4s1a p4s1b p4s2a p4s2b pd vbp_bleed vdda vss preamp
xtrimdac4 p4s1a p4s1b p4s2a p4s2b dac4_4 dac4_3 dac4_2 dac4_1 dac4_0 busy_a vbd vcn_dac vdda vss trimdac
xpreamp5 vtp vtn t11 t21 p5p p5n p5s1a p5s1b p5s2a p5s2b pd vbp_bleed vdda vss preamp
xtrimdac5 p5s1a p5s1b p5s2a p5s2b dac5_4 dac5_3 dac5_2 dac5_1 dac5_0 busy_a vbd vcn_dac vdda vss trimdac
xpreamp6 vtp vtn t13 t19 p6p p6n p6s1a p6s1b p6s2a p6s2b pd vbp_bleed vdda vss preamp
xtrimdac6 p6s1a p6s1b p6s2a p6s2b dac6_4 dac6_3 dac6_2 dac6_1 dac6_0 busy_a vbd vcn_dac vdda vss trimdac
xpreamp7 vtp vtn t15 t17 p7p p7n p7s1a p7s1b p7s2a p7s2b pd vbp_bleed vdda vss preamp
xtrimdac7 p7s1a p7s1b p7s2a p7s2b dac7_4 dac7_3 dac7_2 dac7_1 dac7_0 busy_a vbd vcn_dac vdda vss trimdac
xpreamp8 vtp vtn t17 t15 p8p p8n p8s1a p8s1b p8s2a p8s2b pd vbp_bleed vdda vss preamp
xtrimdac8 p8s1a p8s1b p8s2a p8s2b dac8_4 dac8_3 dac8_2 dac8_1 dac8_0 busy_a vbd vcn_dac vdda vss trimdac
xpreamp9 vtp vtn t19 t13 p9p p9n p9s1a p9s1b p9s2a p9s2b pd vbp_bleed vdda vss preamp
xtrimdac9 p9s1a p9s1b p9s2a p9s2b dac9_4 dac9_3 dac9_2 dac9_1 dac9_0 busy_a vbd vcn_dac vdda vss trimdac
xpreamp10 vtp vtn t21 t11 p10p p10n p10s1a p10s1b p10s2a p10s2b pd vbp_bleed vdda vss preamp
xtrimdac10 p10s1a p10s1b p10s2a p10s2b dac10_4 dac10_3 dac10_2 dac10_1 dac10_0 busy_a vbd vcn_dac vdda vss trimdac
xpreamp11 vtp vtn t23 t9 p11p p11n p11s1a p11s1b p11s2a p11s2b pd vbp_bleed vdda vss preamp
xtrimdac11 p11s1a p11s1b p11s2a p11s2b dac11_4 dac11_3 dac11_2 dac11_1 dac11_0 busy_a vbd vcn_dac vdda vss trimdac
xpreamp12 vtp vtn t25 t7 p12p p12n p12s1a p12s1b p12s2a p12s2b pd vbp_bleed vdda vss preamp
xtrimdac12 p12s1a p12s1b p12s2a p12s2b dac12_4 dac12_3 dac12_2 dac12_1 dac12_0 busy_a vbd vcn_dac vdda vss trimdac
xpreamp13 vtp vtn t27 t5 p13p p13n p13s1a p13s1b p13s2a p13s2b pd vbp_bleed vdda vss preamp
xtrimdac13 p13s1a p13s1b p13s2a p13s2b dac13_4 dac13_3 dac13_2 dac13_1 dac13_0 busy_a vbd vcn_dac vdda vss trimdac
xpreamp14 vtp vtn t29 t3 p14p p14n p14s1a p14s1b p14s2a p14s2b pd vbp_bleed vdda vss preamp
xtrimdac14 p14s1a p14s1b p14s2a p14s2b dac14_4 dac14_3 dac14_2 dac14_1 dac14_0 busy_a vbd vcn_dac vdda vss trimdac
xpreamp15 vtp vtn t31 t1 p15p p15n p15s1a p15s1b p15s2a p15s2b pd vbp_bleed vdda vss preamp
xtrimdac15 p15s1a p15s1b p15s2a p15s2b dac15_4 dac15_3 dac15_2 dac15_1 dac15_0 busy_a vbd vcn_dac vdda vss trimdac

* out-of-range preamplifiers
* Their DAC bits are tied to the end code, which moves each crossing
* 23 mV outwards to about -423 and +423 mV. Neither is searched.
xpreampl vtp vtn vrefl vrefh plp pln pls1a pls1b pls2a pls2b pd vbp_bleed vdda vss preamp
xtrimdacl pls1a pls1b pls2a pls2b vdda vdda vdda vdda vdda busy_a vbd vcn_dac vdda vss trimdac
xpreamph vtp vtn vrefh vrefl php phn phs1a phs1b phs2a phs2b pd vbp_bleed vdda vss preamp
xtrimdach phs1a phs1b phs2a phs2b vss vss vss vss vss busy_a vbd vcn_dac vdda vss trimdac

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
cw_vcn_dac vcn_dac vss 5e-14
cw_vbd vbd vss 5e-14
cw_vcn_fold vcn_fold vss 5e-14
cw_vbp_th vbp_th vss 5e-14
cw_vbp_bleed vbp_bleed vss 5e-14

* logic boundary
abridge_in [cq3 cq2 cq1 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 cal pd rst_n clk]
+ [dcq3 dcq2 dcq1 dq15_d dq14_d dq13_d dq12_d dq11_d dq10_d dq9_d dq8_d dq7_d dq6_d dq5_d dq4_d dq3_d dq2_d dq1_d dq0_d dcal dpd drst dclk] edefa_sense
alogic [dcq3 dcq2 dcq1 dq15_d dq14_d dq13_d dq12_d dq11_d dq10_d dq9_d dq8_d dq7_d dq6_d dq5_d dq4_d dq3_d dq2_d dq1_d dq0_d dcal dpd drst dclk]
+ [dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dvalid dbusy dsel15 dsel14 dsel13 dsel12 dsel11 dsel10 dsel9 dsel8 dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dsel0
+ ddac5_4 ddac5_3 ddac5_2 ddac5_1 ddac5_0 ddac4_4 ddac4_3 ddac4_2 ddac4_1 ddac4_0
+ ddac3_4 ddac3_3 ddac3_2 ddac3_1 ddac3_0 ddac2_4 ddac2_3 ddac2_2 ddac2_1 ddac2_0
+ ddac1_4 ddac1_3 ddac1_2 ddac1_1 ddac1_0 ddac0_4 ddac0_3 ddac0_2 ddac0_1 ddac0_0
+ ddac11_4 ddac11_3 ddac11_2 ddac11_1 ddac11_0 ddac10_4 ddac10_3 ddac10_2 ddac10_1 ddac10_0
+ ddac9_4 ddac9_3 ddac9_2 ddac9_1 ddac9_0 ddac8_4 ddac8_3 ddac8_2 ddac8_1 ddac8_0
+ ddac7_4 ddac7_3 ddac7_2 ddac7_1 ddac7_0 ddac6_4 ddac6_3 ddac6_2 ddac6_1 ddac6_0
+ ddac15_4 ddac15_3 ddac15_2 ddac15_1 ddac15_0 ddac14_4 ddac14_3 ddac14_2 ddac14_1 ddac14_0
+ ddac13_4 ddac13_3 ddac13_2 ddac13_1 ddac13_0 ddac12_4 ddac12_3 ddac12_2 ddac12_1 ddac12_0
+ ] edefa_logic
abridge_out [dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dvalid dbusy
+ dsel0 dsel1 dsel2 dsel3 dsel4 dsel5 dsel6 dsel7 dsel8 dsel9 dsel10 dsel11
+ dsel12 dsel13 dsel14 dsel15 ddac0_0 ddac0_1 ddac0_2 ddac0_3 ddac0_4 ddac1_0 ddac1_1 ddac1_2
+ ddac1_3 ddac1_4 ddac2_0 ddac2_1 ddac2_2 ddac2_3 ddac2_4 ddac3_0 ddac3_1 ddac3_2 ddac3_3 ddac3_4
+ ddac4_0 ddac4_1 ddac4_2 ddac4_3 ddac4_4 ddac5_0 ddac5_1 ddac5_2 ddac5_3 ddac5_4 ddac6_0 ddac6_1
+ ddac6_2 ddac6_3 ddac6_4 ddac7_0 ddac7_1 ddac7_2 ddac7_3 ddac7_4 ddac8_0 ddac8_1 ddac8_2 ddac8_3
+ ddac8_4 ddac9_0 ddac9_1 ddac9_2 ddac9_3 ddac9_4 ddac10_0 ddac10_1 ddac10_2 ddac10_3 ddac10_4 ddac11_0
+ ddac11_1 ddac11_2 ddac11_3 ddac11_4 ddac12_0 ddac12_1 ddac12_2 ddac12_3 ddac12_4 ddac13_0 ddac13_1 ddac13_2
+ ddac13_3 ddac13_4 ddac14_0 ddac14_1 ddac14_2 ddac14_3 ddac14_4 ddac15_0 ddac15_1 ddac15_2 ddac15_3 ddac15_4
+ ] [lcode5 lcode4 lcode3 lcode2 lcode1 lcode0 lvalid lbusy
+ lsel0 lsel1 lsel2 lsel3 lsel4 lsel5 lsel6 lsel7 lsel8 lsel9 lsel10 lsel11
+ lsel12 lsel13 lsel14 lsel15 ldac0_0 ldac0_1 ldac0_2 ldac0_3 ldac0_4 ldac1_0 ldac1_1 ldac1_2
+ ldac1_3 ldac1_4 ldac2_0 ldac2_1 ldac2_2 ldac2_3 ldac2_4 ldac3_0 ldac3_1 ldac3_2 ldac3_3 ldac3_4
+ ldac4_0 ldac4_1 ldac4_2 ldac4_3 ldac4_4 ldac5_0 ldac5_1 ldac5_2 ldac5_3 ldac5_4 ldac6_0 ldac6_1
+ ldac6_2 ldac6_3 ldac6_4 ldac7_0 ldac7_1 ldac7_2 ldac7_3 ldac7_4 ldac8_0 ldac8_1 ldac8_2 ldac8_3
+ ldac8_4 ldac9_0 ldac9_1 ldac9_2 ldac9_3 ldac9_4 ldac10_0 ldac10_1 ldac10_2 ldac10_3 ldac10_4 ldac11_0
+ ldac11_1 ldac11_2 ldac11_3 ldac11_4 ldac12_0 ldac12_1 ldac12_2 ldac12_3 ldac12_4 ldac13_0 ldac13_1 ldac13_2
+ ldac13_3 ldac13_4 ldac14_0 ldac14_1 ldac14_2 ldac14_3 ldac14_4 ldac15_0 ldac15_1 ldac15_2 ldac15_3 ldac15_4
+ ] edefa_drive

* kit cells between the logic and the blocks
xoutcode0 lcode0 vss vss vddd vddd code0 sky130_fd_sc_hd__buf_2
xoutcode1 lcode1 vss vss vddd vddd code1 sky130_fd_sc_hd__buf_2
xoutcode2 lcode2 vss vss vddd vddd code2 sky130_fd_sc_hd__buf_2
xoutcode3 lcode3 vss vss vddd vddd code3 sky130_fd_sc_hd__buf_2
xoutcode4 lcode4 vss vss vddd vddd code4 sky130_fd_sc_hd__buf_2
xoutcode5 lcode5 vss vss vddd vddd code5 sky130_fd_sc_hd__buf_2
xoutvalid lvalid vss vss vddd vddd valid sky130_fd_sc_hd__buf_2
xoutbusy lbusy vss vss vddd vddd busy sky130_fd_sc_hd__buf_2
xbusybuf lbusy vss vss vddd vddd busy_a sky130_fd_sc_hd__buf_2
xbusyinv lbusy vss vss vddd vddd busyb_a sky130_fd_sc_hd__inv_2
xselbuf0 lsel0 vss vss vddd vddd sel0 sky130_fd_sc_hd__buf_1
xselinv0 lsel0 vss vss vddd vddd selb0 sky130_fd_sc_hd__inv_1
xselbuf1 lsel1 vss vss vddd vddd sel1 sky130_fd_sc_hd__buf_1
xselinv1 lsel1 vss vss vddd vddd selb1 sky130_fd_sc_hd__inv_1
xselbuf2 lsel2 vss vss vddd vddd sel2 sky130_fd_sc_hd__buf_1
xselinv2 lsel2 vss vss vddd vddd selb2 sky130_fd_sc_hd__inv_1
xselbuf3 lsel3 vss vss vddd vddd sel3 sky130_fd_sc_hd__buf_1
xselinv3 lsel3 vss vss vddd vddd selb3 sky130_fd_sc_hd__inv_1
xselbuf4 lsel4 vss vss vddd vddd sel4 sky130_fd_sc_hd__buf_1
xselinv4 lsel4 vss vss vddd vddd selb4 sky130_fd_sc_hd__inv_1
xselbuf5 lsel5 vss vss vddd vddd sel5 sky130_fd_sc_hd__buf_1
xselinv5 lsel5 vss vss vddd vddd selb5 sky130_fd_sc_hd__inv_1
xselbuf6 lsel6 vss vss vddd vddd sel6 sky130_fd_sc_hd__buf_1
xselinv6 lsel6 vss vss vddd vddd selb6 sky130_fd_sc_hd__inv_1
xselbuf7 lsel7 vss vss vddd vddd sel7 sky130_fd_sc_hd__buf_1
xselinv7 lsel7 vss vss vddd vddd selb7 sky130_fd_sc_hd__inv_1
xselbuf8 lsel8 vss vss vddd vddd sel8 sky130_fd_sc_hd__buf_1
xselinv8 lsel8 vss vss vddd vddd selb8 sky130_fd_sc_hd__inv_1
xselbuf9 lsel9 vss vss vddd vddd sel9 sky130_fd_sc_hd__buf_1
xselinv9 lsel9 vss vss vddd vddd selb9 sky130_fd_sc_hd__inv_1
xselbuf10 lsel10 vss vss vddd vddd sel10 sky130_fd_sc_hd__buf_1
xselinv10 lsel10 vss vss vddd vddd selb10 sky130_fd_sc_hd__inv_1
xselbuf11 lsel11 vss vss vddd vddd sel11 sky130_fd_sc_hd__buf_1
xselinv11 lsel11 vss vss vddd vddd selb11 sky130_fd_sc_hd__inv_1
xselbuf12 lsel12 vss vss vddd vddd sel12 sky130_fd_sc_hd__buf_1
xselinv12 lsel12 vss vss vddd vddd selb12 sky130_fd_sc_hd__inv_1
xselbuf13 lsel13 vss vss vddd vddd sel13 sky130_fd_sc_hd__buf_1
xselinv13 lsel13 vss vss vddd vddd selb13 sky130_fd_sc_hd__inv_1
xselbuf14 lsel14 vss vss vddd vddd sel14 sky130_fd_sc_hd__buf_1
xselinv14 lsel14 vss vss vddd vddd selb14 sky130_fd_sc_hd__inv_1
xselbuf15 lsel15 vss vss vddd vddd sel15 sky130_fd_sc_hd__buf_1
xselinv15 lsel15 vss vss vddd vddd selb15 sky130_fd_sc_hd__inv_1
xdacinv0_0 ldac0_0 vss vss vddd vddd dac0_0 sky130_fd_sc_hd__inv_1
xdacinv0_1 ldac0_1 vss vss vddd vddd dac0_1 sky130_fd_sc_hd__inv_1
xdacinv0_2 ldac0_2 vss vss vddd vddd dac0_2 sky130_fd_sc_hd__inv_1
xdacinv0_3 ldac0_3 vss vss vddd vddd dac0_3 sky130_fd_sc_hd__inv_1
xdacinv0_4 ldac0_4 vss vss vddd vddd dac0_4 sky130_fd_sc_hd__inv_1
xdacinv1_0 ldac1_0 vss vss vddd vddd dac1_0 sky130_fd_sc_hd__inv_1
xdacinv1_1 ldac1_1 vss vss vddd vddd dac1_1 sky130_fd_sc_hd__inv_1
xdacinv1_2 ldac1_2 vss vss vddd vddd dac1_2 sky130_fd_sc_hd__inv_1
xdacinv1_3 ldac1_3 vss vss vddd vddd dac1_3 sky130_fd_sc_hd__inv_1
xdacinv1_4 ldac1_4 vss vss vddd vddd dac1_4 sky130_fd_sc_hd__inv_1
xdacinv2_0 ldac2_0 vss vss vddd vddd dac2_0 sky130_fd_sc_hd__inv_1
xdacinv2_1 ldac2_1 vss vss vddd vddd dac2_1 sky130_fd_sc_hd__inv_1
xdacinv2_2 ldac2_2 vss vss vddd vddd dac2_2 sky130_fd_sc_hd__inv_1
xdacinv2_3 ldac2_3 vss vss vddd vddd dac2_3 sky130_fd_sc_hd__inv_1
xdacinv2_4 ldac2_4 vss vss vddd vddd dac2_4 sky130_fd_sc_hd__inv_1
xdacinv3_0 ldac3_0 vss vss vddd vddd dac3_0 sky130_fd_sc_hd__inv_1
xdacinv3_1 ldac3_1 vss vss vddd vddd dac3_1 sky130_fd_sc_hd__inv_1
xdacinv3_2 ldac3_2 vss vss vddd vddd dac3_2 sky130_fd_sc_hd__inv_1
xdacinv3_3 ldac3_3 vss vss vddd vddd dac3_3 sky130_fd_sc_hd__inv_1
xdacinv3_4 ldac3_4 vss vss vddd vddd dac3_4 sky130_fd_sc_hd__inv_1
xdacinv4_0 ldac4_0 vss vss vddd vddd dac4_0 sky130_fd_sc_hd__inv_1
xdacinv4_1 ldac4_1 vss vss vddd vddd dac4_1 sky130_fd_sc_hd__inv_1
xdacinv4_2 ldac4_2 vss vss vddd vddd dac4_2 sky130_fd_sc_hd__inv_1
xdacinv4_3 ldac4_3 vss vss vddd vddd dac4_3 sky130_fd_sc_hd__inv_1
xdacinv4_4 ldac4_4 vss vss vddd vddd dac4_4 sky130_fd_sc_hd__inv_1
xdacinv5_0 ldac5_0 vss vss vddd vddd dac5_0 sky130_fd_sc_hd__inv_1
xdacinv5_1 ldac5_1 vss vss vddd vddd dac5_1 sky130_fd_sc_hd__inv_1
xdacinv5_2 ldac5_2 vss vss vddd vddd dac5_2 sky130_fd_sc_hd__inv_1
xdacinv5_3 ldac5_3 vss vss vddd vddd dac5_3 sky130_fd_sc_hd__inv_1
xdacinv5_4 ldac5_4 vss vss vddd vddd dac5_4 sky130_fd_sc_hd__inv_1
xdacinv6_0 ldac6_0 vss vss vddd vddd dac6_0 sky130_fd_sc_hd__inv_1
xdacinv6_1 ldac6_1 vss vss vddd vddd dac6_1 sky130_fd_sc_hd__inv_1
xdacinv6_2 ldac6_2 vss vss vddd vddd dac6_2 sky130_fd_sc_hd__inv_1
xdacinv6_3 ldac6_3 vss vss vddd vddd dac6_3 sky130_fd_sc_hd__inv_1
xdacinv6_4 ldac6_4 vss vss vddd vddd dac6_4 sky130_fd_sc_hd__inv_1
xdacinv7_0 ldac7_0 vss vss vddd vddd dac7_0 sky130_fd_sc_hd__inv_1
xdacinv7_1 ldac7_1 vss vss vddd vddd dac7_1 sky130_fd_sc_hd__inv_1
xdacinv7_2 ldac7_2 vss vss vddd vddd dac7_2 sky130_fd_sc_hd__inv_1
xdacinv7_3 ldac7_3 vss vss vddd vddd dac7_3 sky130_fd_sc_hd__inv_1
xdacinv7_4 ldac7_4 vss vss vddd vddd dac7_4 sky130_fd_sc_hd__inv_1
xdacinv8_0 ldac8_0 vss vss vddd vddd dac8_0 sky130_fd_sc_hd__inv_1
xdacinv8_1 ldac8_1 vss vss vddd vddd dac8_1 sky130_fd_sc_hd__inv_1
xdacinv8_2 ldac8_2 vss vss vddd vddd dac8_2 sky130_fd_sc_hd__inv_1
xdacinv8_3 ldac8_3 vss vss vddd vddd dac8_3 sky130_fd_sc_hd__inv_1
xdacinv8_4 ldac8_4 vss vss vddd vddd dac8_4 sky130_fd_sc_hd__inv_1
xdacinv9_0 ldac9_0 vss vss vddd vddd dac9_0 sky130_fd_sc_hd__inv_1
xdacinv9_1 ldac9_1 vss vss vddd vddd dac9_1 sky130_fd_sc_hd__inv_1
xdacinv9_2 ldac9_2 vss vss vddd vddd dac9_2 sky130_fd_sc_hd__inv_1
xdacinv9_3 ldac9_3 vss vss vddd vddd dac9_3 sky130_fd_sc_hd__inv_1
xdacinv9_4 ldac9_4 vss vss vddd vddd dac9_4 sky130_fd_sc_hd__inv_1
xdacinv10_0 ldac10_0 vss vss vddd vddd dac10_0 sky130_fd_sc_hd__inv_1
xdacinv10_1 ldac10_1 vss vss vddd vddd dac10_1 sky130_fd_sc_hd__inv_1
xdacinv10_2 ldac10_2 vss vss vddd vddd dac10_2 sky130_fd_sc_hd__inv_1
xdacinv10_3 ldac10_3 vss vss vddd vddd dac10_3 sky130_fd_sc_hd__inv_1
xdacinv10_4 ldac10_4 vss vss vddd vddd dac10_4 sky130_fd_sc_hd__inv_1
xdacinv11_0 ldac11_0 vss vss vddd vddd dac11_0 sky130_fd_sc_hd__inv_1
xdacinv11_1 ldac11_1 vss vss vddd vddd dac11_1 sky130_fd_sc_hd__inv_1
xdacinv11_2 ldac11_2 vss vss vddd vddd dac11_2 sky130_fd_sc_hd__inv_1
xdacinv11_3 ldac11_3 vss vss vddd vddd dac11_3 sky130_fd_sc_hd__inv_1
xdacinv11_4 ldac11_4 vss vss vddd vddd dac11_4 sky130_fd_sc_hd__inv_1
xdacinv12_0 ldac12_0 vss vss vddd vddd dac12_0 sky130_fd_sc_hd__inv_1
xdacinv12_1 ldac12_1 vss vss vddd vddd dac12_1 sky130_fd_sc_hd__inv_1
xdacinv12_2 ldac12_2 vss vss vddd vddd dac12_2 sky130_fd_sc_hd__inv_1
xdacinv12_3 ldac12_3 vss vss vddd vddd dac12_3 sky130_fd_sc_hd__inv_1
xdacinv12_4 ldac12_4 vss vss vddd vddd dac12_4 sky130_fd_sc_hd__inv_1
xdacinv13_0 ldac13_0 vss vss vddd vddd dac13_0 sky130_fd_sc_hd__inv_1
xdacinv13_1 ldac13_1 vss vss vddd vddd dac13_1 sky130_fd_sc_hd__inv_1
xdacinv13_2 ldac13_2 vss vss vddd vddd dac13_2 sky130_fd_sc_hd__inv_1
xdacinv13_3 ldac13_3 vss vss vddd vddd dac13_3 sky130_fd_sc_hd__inv_1
xdacinv13_4 ldac13_4 vss vss vddd vddd dac13_4 sky130_fd_sc_hd__inv_1
xdacinv14_0 ldac14_0 vss vss vddd vddd dac14_0 sky130_fd_sc_hd__inv_1
xdacinv14_1 ldac14_1 vss vss vddd vddd dac14_1 sky130_fd_sc_hd__inv_1
xdacinv14_2 ldac14_2 vss vss vddd vddd dac14_2 sky130_fd_sc_hd__inv_1
xdacinv14_3 ldac14_3 vss vss vddd vddd dac14_3 sky130_fd_sc_hd__inv_1
xdacinv14_4 ldac14_4 vss vss vddd vddd dac14_4 sky130_fd_sc_hd__inv_1
xdacinv15_0 ldac15_0 vss vss vddd vddd dac15_0 sky130_fd_sc_hd__inv_1
xdacinv15_1 ldac15_1 vss vss vddd vddd dac15_1 sky130_fd_sc_hd__inv_1
xdacinv15_2 ldac15_2 vss vss vddd vddd dac15_2 sky130_fd_sc_hd__inv_1
xdacinv15_3 ldac15_3 vss vss vddd vddd dac15_3 sky130_fd_sc_hd__inv_1
xdacinv15_4 ldac15_4 vss vss vddd vddd dac15_4 sky130_fd_sc_hd__inv_1

.model edefa_sense adc_bridge(in_low={vddd/2} in_high={vddd/2}
+ rise_delay=1p fall_delay=1p)
.model edefa_drive dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2}
+ input_load=1f t_rise=80p t_fall=80p)
.model edefa_logic d_cosim simulation="$ROOT/build/logic/edefa_cosim.so"
.ends edefa
