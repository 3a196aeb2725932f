* ============================================================================
* th.sp  track-and-hold with source-tied PMOS followers
* ============================================================================
.subckt th vinp vinn vtp vtn trk trkb busy busyb vbp_th vdda vss

* input switches, NMOS dominant
xsnp vinp trk holdp  vss  sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 0.3 kohm at 0.5 V in, 0.5 kohm at ss_cold
xspp vinp trkb holdp vdda sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ helps only near the top
xsnn vinn trk holdn  vss  sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspn vinn trkb holdn vdda sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dummy half switches
xdnp holdp trkb holdp vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half of the switch
xdpp holdp trk  holdp vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xdnn holdn trkb holdn vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdpn holdn trk  holdn vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* hold capacitors
xchp holdp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF, five times the follower gate
xchn holdn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
cw_holdp holdp vss 3f  $ wire from switch to follower
cw_holdn holdn vss 3f

* followers, each in its own n-well tied to its source
* The follower gate is bootstrapped by its source, so a gate that rivals the
* hold cap drags the held charge along while the source settles. L=0.7
* keeps the gain near 0.97 with a gate a fifth of the hold cap.
xfp vss holdp vtp vtp sky130_fd_pr__pfet_01v8_lvt w=200 l=0.7 ad=58 as=58 pd=205 ps=205  $ gate kept small against the hold cap
xfn vss holdn vtn vtn sky130_fd_pr__pfet_01v8_lvt w=200 l=0.7 ad=58 as=58 pd=205 ps=205

* follower current sources
xcp vtp source_gate vdda vdda sky130_fd_pr__pfet_01v8 w=180 l=1 ad=26 as=26 pd=180 ps=180  $ 0.45 mA from the bias cell's line
xcn vtn source_gate vdda vdda sky130_fd_pr__pfet_01v8 w=180 l=1 ad=26 as=26 pd=180 ps=180
cw_source_gate source_gate vss 10f  $ gate line across both sources

* busy: sources off, hold nodes to VDDA
* The gate of the current sources is switched, not their drain, to keep the
* source's headroom. The vbp_th line sits near 0.5 V, so an NMOS pass is enough.
* The pull-ups are wide because the bus is parked from the moment BUSY rises.
* With 1 um devices the source line took about 15 ns to turn off at ss_cold,
* and the rising hold nodes pushed the bus through the follower gate, about
* 1 pF, so the bus stood 45 mV from its park tap 20 ns after BUSY rose
* (mux_settle at ss_cold, schematic).
xgate vbp_th busyb source_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgoff source_gate busyb vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhup holdp busyb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhun holdn busyb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends th
