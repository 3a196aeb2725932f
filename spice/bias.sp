* ============================================================================
* bias.sp  reference diode, cascode and PMOS bias lines
* ============================================================================
.subckt bias ibias pd vbn vcn_fold vbp_th vbp_bleed vdda vss

* power-down inverter
xpdp pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpdn pdb pd vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reference diode, always on
* The gate line reaches the vbn port through a short poly link, so that vbn
* is its own net. No current flows in the link.
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 20 uA at 5 uA/um
xlink ibias vbn vss sky130_fd_pr__res_high_po_5p73 l=0.5  $ wide and short, under 0.1 kohm
cw_vbn vbn vss 20f  $ line to the block edge

* master PMOS diode, 20 uA
xmsrc msrc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 20 uA
xmsw vbp_master pdb msrc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ feed switch
xmdio vbp_master vbp_master vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2.5 uA/um
xmoff vbp_master pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* cascode line
* The line has its own stack: a diode at the cascode's density on a device
* in triode whose drop sits about 20 mV above the unit source's Vdsat.
xffold vcn_fold vbp_master vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 50 uA
xtfold vcn_fold vcn_fold sfold vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbfold sfold vcn_fold vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=1 ad=0.96 as=0.96 pd=7.18 ps=7.18
xofold vcn_fold pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcfold vcn_fold vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* PMOS lines
xsth sth vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 50 uA
xwth vbp_th pdb sth vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ feed switch, 20 mV drop
xdth vbp_th vbp_th vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 2.5 uA/um
xoth vbp_th pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static pull-up
xcth vbp_th vdda sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 200 fF to the source rail

xsbl sbl vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 80 uA for 7 pF of bleeder gates
xwbl vbp_bleed pdb sbl vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdbl vbp_bleed vbp_bleed vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xobl vbp_bleed pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcbl vbp_bleed vdda sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends bias
