* ============================================================================
* clockgen.sp  track and strobe clock drivers
* ============================================================================
.subckt clockgen clk pd busy trk trkb stb stbi vdda vss

* gated clock: clock_low = not clk and not pd
* The pd device sits next to VDDA in each stack, so the running clock draws
* nothing from VDDA in power-down.
xap  a1        pd  vdda      vdda sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two in series
xap2 clock_low clk a1        vdda sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xan1 clock_low clk vss       vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xan2 clock_low pd  vss       vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xbp  clock_high clock_low vdda vdda sky130_fd_pr__pfet_01v8 w=6  l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ drives both strobe buffers and the delay line
xbn  clock_high clock_low vss  vss  sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* strobe driver
xsp  stb clock_high vdda vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ four comparators, edge matched to stbi
xsn  stb clock_high vss  vss  sky130_fd_pr__nfet_01v8 w=3  l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cw_stb stb vss 20f  $ output wire to the comparator row

* strobe of the comparators that the search does not read
* stbi = not (clock_high or hold_request), one stage like stb, so both strobes fire
* together. Holding 12 fine and 3 coarse comparators in reset during the
* search removes their kickback from the trimmed taps. It saved no
* simulation time, which device loading dominates. In power-down both PMOS
* devices are off, which keeps their leakage out of the supply current.
xip1 i1   hold_request vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=4.64 as=4.64 pd=40 ps=40  $ two in series for 15 comparators
xip2 stbi clock_high i1   vdda sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=4.64 as=4.64 pd=40 ps=40
xin1 stbi clock_high vss  vss  sky130_fd_pr__nfet_01v8 w=6  l=0.15 ad=0.87 as=0.87 pd=7.5 ps=7.5  $ 15 of 19 of the strobe driver
xin2 stbi hold_request vss  vss  sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds the strobe low, no speed needed
cw_stbi stbi vss 20f

* track delay line
* A poly resistor and a MIM capacitor set most of the gap between the
* strobe and the start of tracking. An inverter chain long enough at ff and
* 1.98 V runs twice as long at ss_cold and takes that time from the
* acquisition. Only the rise of rc_node is slow, and the NMOS clears it
* directly at CLK rising.
xd1p d1_top  clock_high vdda vdda sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wide, so that the resistor sets the charge
xd1n rc_node clock_high vss  vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdr  d1_top  rc_node    vss       sky130_fd_pr__res_high_po_0p35 l=4.5  $ 6.2 kohm
xdc  rc_node vss                  sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 50 fF, RC about 0.35 ns

* The strong PMOS and the weak long NMOS trip rc_node near VDDA less the
* PMOS threshold. That comes later in the RC charge at ff and 1.98 V than
* at ss_cold, and so offsets part of the spread of the other stages.
xd2p d2 rc_node vdda vdda sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd2n d2 rc_node vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.8  ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3p d3 d2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd3n d3 d2 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd4p late_high d3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ sharp edge into the gate
xd4n late_high d3 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* track enable: hold_request = busy or pd
xep  e1 busy vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xep2 enable pd e1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xen1 enable busy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xen2 enable pd   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhp  hold_request enable vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhn  hold_request enable vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* track gate: track_low = not (clk or late_high or hold_request)
* clk enters next to the output so that the sampling edge sees one device.
xgp1 g1        hold_request vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ three in series
xgp2 g2        late_high    g1   vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgp3 track_pre clk          g2   vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgn1 track_pre clk          vss  vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ fast fall at the sampling edge
xgn2 track_pre late_high    vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xgn3 track_pre hold_request vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* switch drivers
* trkb takes one inverter and an always-on transmission gate, trk two
* inverters, so that both edges leave at nearly the same time.
xt1p track_mid track_pre vdda vdda sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1n track_mid track_pre vss  vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2p trk track_mid vdda vdda sky130_fd_pr__pfet_01v8 w=6   l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ four switch gates and wire, 60 fF
xt2n trk track_mid vss  vss  sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpgn track_pre vdda track_pass vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches one inverter delay
xpgp track_pre vss  track_pass vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2p trkb track_pass vdda vdda sky130_fd_pr__pfet_01v8 w=6   l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xb2n trkb track_pass vss  vss  sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends clockgen
