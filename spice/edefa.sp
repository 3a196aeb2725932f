* ============================================================================
* edefa.sp  converter top level with the logic
* ============================================================================
.subckt edefa vinp vinn vrefh vrefl ibias clk rst_n pd cal code5 code4 code3 code2 code1 code0 valid busy
+ vdda vdig vss

* analog macro
* It comes first, so that the kit draws its mismatch exactly as in a deck
* that holds edefa_analog alone.
xanalog vinp vinn vrefh vrefl ibias clk pd lbusy
+ lmsel0 lmsel1 lmsel2 lmsel3 lmsel4 lmsel5 lmsel6 lmsel7 lmsel8 lmsel9 lmsel10 lmsel11 lmsel12 lmsel13 lmsel14 lmsel15 lmsel16 lmsel17
+ lpark0 lpark1 lpark2 lpark3 lpark4
+ ldn0_4 ldn0_3 ldn0_2 ldn0_1 ldn0_0
+ ldn1_4 ldn1_3 ldn1_2 ldn1_1 ldn1_0
+ ldn2_4 ldn2_3 ldn2_2 ldn2_1 ldn2_0
+ ldn3_4 ldn3_3 ldn3_2 ldn3_1 ldn3_0
+ ldn4_4 ldn4_3 ldn4_2 ldn4_1 ldn4_0
+ ldn5_4 ldn5_3 ldn5_2 ldn5_1 ldn5_0
+ ldn6_4 ldn6_3 ldn6_2 ldn6_1 ldn6_0
+ ldn7_4 ldn7_3 ldn7_2 ldn7_1 ldn7_0
+ ldn8_4 ldn8_3 ldn8_2 ldn8_1 ldn8_0
+ ldn9_4 ldn9_3 ldn9_2 ldn9_1 ldn9_0
+ ldn10_4 ldn10_3 ldn10_2 ldn10_1 ldn10_0
+ ldn11_4 ldn11_3 ldn11_2 ldn11_1 ldn11_0
+ ldn12_4 ldn12_3 ldn12_2 ldn12_1 ldn12_0
+ ldn13_4 ldn13_3 ldn13_2 ldn13_1 ldn13_0
+ ldn14_4 ldn14_3 ldn14_2 ldn14_1 ldn14_0
+ ldn15_4 ldn15_3 ldn15_2 ldn15_1 ldn15_0
+ ldn16_4 ldn16_3 ldn16_2 ldn16_1 ldn16_0
+ ldn17_4 ldn17_3 ldn17_2 ldn17_1 ldn17_0
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 cq1 cq2 cq3 vdda vdig vss edefa_analog

* output drivers
xoutcode0 lcode0 vss vss vdig vdig code0 sky130_fd_sc_hd__buf_2
xoutcode1 lcode1 vss vss vdig vdig code1 sky130_fd_sc_hd__buf_2
xoutcode2 lcode2 vss vss vdig vdig code2 sky130_fd_sc_hd__buf_2
xoutcode3 lcode3 vss vss vdig vdig code3 sky130_fd_sc_hd__buf_2
xoutcode4 lcode4 vss vss vdig vdig code4 sky130_fd_sc_hd__buf_2
xoutcode5 lcode5 vss vss vdig vdig code5 sky130_fd_sc_hd__buf_2
xoutvalid lvalid vss vss vdig vdig valid sky130_fd_sc_hd__buf_2
xoutbusy lbusy vss vss vdig vdig busy sky130_fd_sc_hd__buf_2

* logic boundary
abridge_in [cq3 cq2 cq1 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 cal pd rst_n clk]
+ [dcq3 dcq2 dcq1 dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 dcal dpd drst dclk] edefa_sense
alogic [dcq3 dcq2 dcq1 dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 dcal dpd drst dclk]
+ [dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dvalid dbusy dpark4 dpark3 dpark2 dpark1
+ dpark0 dmsel17 dmsel16 dmsel15 dmsel14 dmsel13 dmsel12 dmsel11 dmsel10 dmsel9 dmsel8 dmsel7
+ dmsel6 dmsel5 dmsel4 dmsel3 dmsel2 dmsel1 dmsel0 ddn5_4 ddn5_3 ddn5_2 ddn5_1 ddn5_0
+ ddn4_4 ddn4_3 ddn4_2 ddn4_1 ddn4_0 ddn3_4 ddn3_3 ddn3_2 ddn3_1 ddn3_0 ddn2_4 ddn2_3
+ ddn2_2 ddn2_1 ddn2_0 ddn1_4 ddn1_3 ddn1_2 ddn1_1 ddn1_0 ddn0_4 ddn0_3 ddn0_2 ddn0_1
+ ddn0_0 ddn11_4 ddn11_3 ddn11_2 ddn11_1 ddn11_0 ddn10_4 ddn10_3 ddn10_2 ddn10_1 ddn10_0 ddn9_4
+ ddn9_3 ddn9_2 ddn9_1 ddn9_0 ddn8_4 ddn8_3 ddn8_2 ddn8_1 ddn8_0 ddn7_4 ddn7_3 ddn7_2
+ ddn7_1 ddn7_0 ddn6_4 ddn6_3 ddn6_2 ddn6_1 ddn6_0 ddn17_4 ddn17_3 ddn17_2 ddn17_1 ddn17_0
+ ddn16_4 ddn16_3 ddn16_2 ddn16_1 ddn16_0 ddn15_4 ddn15_3 ddn15_2 ddn15_1 ddn15_0 ddn14_4 ddn14_3
+ ddn14_2 ddn14_1 ddn14_0 ddn13_4 ddn13_3 ddn13_2 ddn13_1 ddn13_0 ddn12_4 ddn12_3 ddn12_2 ddn12_1
+ ddn12_0
+ ] edefa_logic
abridge_out [dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dvalid dbusy dpark4 dpark3 dpark2 dpark1
+ dpark0 dmsel17 dmsel16 dmsel15 dmsel14 dmsel13 dmsel12 dmsel11 dmsel10 dmsel9 dmsel8 dmsel7
+ dmsel6 dmsel5 dmsel4 dmsel3 dmsel2 dmsel1 dmsel0 ddn5_4 ddn5_3 ddn5_2 ddn5_1 ddn5_0
+ ddn4_4 ddn4_3 ddn4_2 ddn4_1 ddn4_0 ddn3_4 ddn3_3 ddn3_2 ddn3_1 ddn3_0 ddn2_4 ddn2_3
+ ddn2_2 ddn2_1 ddn2_0 ddn1_4 ddn1_3 ddn1_2 ddn1_1 ddn1_0 ddn0_4 ddn0_3 ddn0_2 ddn0_1
+ ddn0_0 ddn11_4 ddn11_3 ddn11_2 ddn11_1 ddn11_0 ddn10_4 ddn10_3 ddn10_2 ddn10_1 ddn10_0 ddn9_4
+ ddn9_3 ddn9_2 ddn9_1 ddn9_0 ddn8_4 ddn8_3 ddn8_2 ddn8_1 ddn8_0 ddn7_4 ddn7_3 ddn7_2
+ ddn7_1 ddn7_0 ddn6_4 ddn6_3 ddn6_2 ddn6_1 ddn6_0 ddn17_4 ddn17_3 ddn17_2 ddn17_1 ddn17_0
+ ddn16_4 ddn16_3 ddn16_2 ddn16_1 ddn16_0 ddn15_4 ddn15_3 ddn15_2 ddn15_1 ddn15_0 ddn14_4 ddn14_3
+ ddn14_2 ddn14_1 ddn14_0 ddn13_4 ddn13_3 ddn13_2 ddn13_1 ddn13_0 ddn12_4 ddn12_3 ddn12_2 ddn12_1
+ ddn12_0
+ ] [lcode5 lcode4 lcode3 lcode2 lcode1 lcode0 lvalid lbusy lpark4 lpark3 lpark2 lpark1
+ lpark0 lmsel17 lmsel16 lmsel15 lmsel14 lmsel13 lmsel12 lmsel11 lmsel10 lmsel9 lmsel8 lmsel7
+ lmsel6 lmsel5 lmsel4 lmsel3 lmsel2 lmsel1 lmsel0 ldn5_4 ldn5_3 ldn5_2 ldn5_1 ldn5_0
+ ldn4_4 ldn4_3 ldn4_2 ldn4_1 ldn4_0 ldn3_4 ldn3_3 ldn3_2 ldn3_1 ldn3_0 ldn2_4 ldn2_3
+ ldn2_2 ldn2_1 ldn2_0 ldn1_4 ldn1_3 ldn1_2 ldn1_1 ldn1_0 ldn0_4 ldn0_3 ldn0_2 ldn0_1
+ ldn0_0 ldn11_4 ldn11_3 ldn11_2 ldn11_1 ldn11_0 ldn10_4 ldn10_3 ldn10_2 ldn10_1 ldn10_0 ldn9_4
+ ldn9_3 ldn9_2 ldn9_1 ldn9_0 ldn8_4 ldn8_3 ldn8_2 ldn8_1 ldn8_0 ldn7_4 ldn7_3 ldn7_2
+ ldn7_1 ldn7_0 ldn6_4 ldn6_3 ldn6_2 ldn6_1 ldn6_0 ldn17_4 ldn17_3 ldn17_2 ldn17_1 ldn17_0
+ ldn16_4 ldn16_3 ldn16_2 ldn16_1 ldn16_0 ldn15_4 ldn15_3 ldn15_2 ldn15_1 ldn15_0 ldn14_4 ldn14_3
+ ldn14_2 ldn14_1 ldn14_0 ldn13_4 ldn13_3 ldn13_2 ldn13_1 ldn13_0 ldn12_4 ldn12_3 ldn12_2 ldn12_1
+ ldn12_0
+ ] edefa_drive

.model edefa_sense adc_bridge(in_low={vddd/2} in_high={vddd/2}
+ rise_delay=1p fall_delay=1p)
.model edefa_drive dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2}
+ input_load=1f t_rise=80p t_fall=80p)
.model edefa_logic d_cosim simulation="$ROOT/build/logic/edefa_cosim.so"
.ends edefa
