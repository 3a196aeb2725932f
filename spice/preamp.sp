* ============================================================================
* preamp.sp  differential-difference preamplifier
* ============================================================================
.subckt preamp vtp vtn vra vrb outp outn s1a s1b s2a s2b pd vbp_bleed vdda vss

* loads
* The bleeders need about 0.4 V across them to stay saturated on the bleed
* line, so the load drop is about 0.55 V rather than 0.35 V.
xrlp vtop outp vss sky130_fd_pr__res_high_po_0p69 l=48   $ gain 3.5 against the degeneration
xrln vtop outn vss sky130_fd_pr__res_high_po_0p69 l=48
xbp  outp vbp_bleed vdda vdda sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58   $ most of the pair current
xbn  outn vbp_bleed vdda vdda sky130_fd_pr__pfet_01v8 w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* power-down header
* In power-down the DAC sources still pull the pair sources down while
* their gate line decays, and about 1.2 uA a preamplifier flowed
* through the loads at ff_hot 300 ns into power-down. The header cuts the
* loads from VDDA, and drops a few millivolts, common to both outputs.
xhdr vtop pd vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* pair 1, vtp against vra
* Every input device sits in its own p-well tied to its source, so the pairs
* have no body effect and the trim current at the sources reads as an exact
* input offset.
xm1a outn vtp s1a s1a sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ 1.1 uA/um, low Vgs for tap 1
xm1b outp vra s1b s1b sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58
xr1a s1a m1 vss sky130_fd_pr__res_high_po_1p41 l=16   $ linear over 0.25 V of level shift
xr1b m1 s1b vss sky130_fd_pr__res_high_po_1p41 l=16

* pair 2, vtn against vrb
xm2a outp vtn s2a s2a sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2b outn vrb s2b s2b sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58
xr2a s2a m2 vss sky130_fd_pr__res_high_po_1p41 l=16
xr2b m2 s2b vss sky130_fd_pr__res_high_po_1p41 l=16

* tail gate line
* A cascoded tail needs about 0.3 V, more than the tap-1 pair leaves at
* ff_hot, so each tail is one device in weak inversion on a local line.
* PD pulls the line down and the bleed line cuts its feed.
xfd  vtail vbp_bleed vdda vdda sky130_fd_pr__pfet_01v8 w=1.35 l=1 ad=0.39 as=0.39 pd=3.28 ps=3.28 $ 5 uA feed
xtd  vtail vtail vss vss sky130_fd_pr__nfet_01v8 w=7.06 l=1 ad=2.05 as=2.05 pd=14.7 ps=14.7         $ 0.7 uA/um, Vdsat near 0.11 V
xoff vtail pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* split tails
xt1a s1a vtail vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58   $ 41 uA
xt1b s1b vtail vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xt2a s2a vtail vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xt2b s2b vtail vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
.ends preamp
