* ============================================================================
* preamp.sp  differential-difference preamplifier
* ============================================================================
.subckt preamp vtp vtn vra vrb outp outn vbn vcn_pre vbp_bleed vdda vss

* loads
xrlp vdda outp vss sky130_fd_pr__res_high_po_0p35 l=18.35  $ 21 kohm, gain 3.3 at tt
xrln vdda outn vss sky130_fd_pr__res_high_po_0p35 l=18.35
xbp  outp vbp_bleed vdda vdda sky130_fd_pr__pfet_01v8 w=34 l=1 ad=9.86 as=9.86 pd=68.58 ps=68.58   $ 71 uA bleed, 0.3 V load drop
xbn  outn vbp_bleed vdda vdda sky130_fd_pr__pfet_01v8 w=34 l=1 ad=9.86 as=9.86 pd=68.58 ps=68.58

* pair 1, vtp against vra
xm1a outn vtp s1a cs1 sky130_fd_pr__nfet_01v8_lvt w=32 l=0.3 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ wide for a low Vgs at tap 1
xm1b outp vra s1b cs1 sky130_fd_pr__nfet_01v8_lvt w=32 l=0.3 ad=9.28 as=9.28 pd=64.58 ps=64.58
xr1a s1a cs1 vss sky130_fd_pr__res_high_po_0p69 l=3.28   $ 2 kohm per side
xr1b cs1 s1b vss sky130_fd_pr__res_high_po_0p69 l=3.28

* pair 2, vtn against vrb
xm2a outp vtn s2a cs2 sky130_fd_pr__nfet_01v8_lvt w=32 l=0.3 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm2b outn vrb s2b cs2 sky130_fd_pr__nfet_01v8_lvt w=32 l=0.3 ad=9.28 as=9.28 pd=64.58 ps=64.58
xr2a s2a cs2 vss sky130_fd_pr__res_high_po_0p69 l=3.28
xr2b cs2 s2b vss sky130_fd_pr__res_high_po_0p69 l=3.28

* split tails
* Each input device gets its own tail so that no DC falls across the
* degeneration and the sources stay above the 0.3 V tail compliance.
xc1a s1a vcn_pre k1a vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 ad=2.47 as=2.47 pd=17.58 ps=17.58   $ 42.5 uA cascode
xt1a k1a vbn vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=1 ad=2.47 as=2.47 pd=17.58 ps=17.58          $ 42.5 uA at 5 uA/um
xc1b s1b vcn_pre k1b vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 ad=2.47 as=2.47 pd=17.58 ps=17.58
xt1b k1b vbn vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=1 ad=2.47 as=2.47 pd=17.58 ps=17.58
xc2a s2a vcn_pre k2a vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 ad=2.47 as=2.47 pd=17.58 ps=17.58
xt2a k2a vbn vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=1 ad=2.47 as=2.47 pd=17.58 ps=17.58
xc2b s2b vcn_pre k2b vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 ad=2.47 as=2.47 pd=17.58 ps=17.58
xt2b k2b vbn vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=1 ad=2.47 as=2.47 pd=17.58 ps=17.58
.ends preamp
