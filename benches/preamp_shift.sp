EDEFA preamplifier crossing shift between the search and the corner's bus

* ============================================================================
* Bias and track-and-hold
* ============================================================================
vdd   vdda 0 {vdd}
ibias vdda ibias 20u
vpd   pd 0 0
xbias ibias pd vbn vcn_fold vbp_th vbp_bleed vdda 0 bias
vrh   vrefh 0 1.2
vrl   vrefl 0 0.8
xdref vrefh vrefl pd vbn vdac vdda 0 dacref

* The T/H tracks a 0.3 V input and sets the bus common mode of this corner.
vcm   cm 0 0.3
rinp  cm vinp 50
rinn  cm vinn 50
vtrk  trk 0 {vdd}
vtrkb trkb 0 0
vthb  thbusy 0 0
vthbb thbusyb 0 {vdd}
xth   vinp vinn bus_p bus_n trk trkb thbusy thbusyb vbp_th vdda 0 th
cbp   bus_p 0 0.4p
cbn   bus_n 0 0.4p

* bus common mode, 1.0 V in the search (sel = 0) or the T/H's (sel = 1)
vsel  sel 0 0
bcm   cmx 0 v = v(sel)*(v(bus_p) + v(bus_n))/2 + (1 - v(sel))*1.0

* BUSY of the DACs, load terminals and bus offset from the ideal crossing
vbusy busy 0 0
vfs   fsrc 0 0.5
vfd   fdrn 0 1.5
vhi   hi 0 {vdd}
vx    vx 0 0

* ============================================================================
* Preamps 0, 7 and 15, each with a 12 mV offset on its pair 1 reference
* ============================================================================

btp0 tp0 0 v = v(cmx) + (-0.3750 + v(vx))/2
btn0 tn0 0 v = v(cmx) - (-0.3750 + v(vx))/2
vra0 ra0 0 0.8245
vrb0 rb0 0 1.1875
vc0_4 c0_4 0 0
vc0_3 c0_3 0 0
vc0_2 c0_2 0 0
vc0_1 c0_1 0 0
vc0_0 c0_0 0 0
xp0 tp0 tn0 ra0 rb0 op0 on0 s1a0 s1b0 s2a0 s2b0 pd vbp_bleed vdda 0 preamp
xd0 s1a0 s1b0 s2a0 s2b0 c0_4 c0_3 c0_2 c0_1 c0_0 busy vdac vdda 0 trimdac
xfop0 fdrn op0 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcop0 fdrn op0 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_op0 op0 0 10f
xfon0 fdrn on0 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcon0 fdrn on0 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_on0 on0 0 10f

btp7 tp7 0 v = v(cmx) + (-0.0250 + v(vx))/2
btn7 tn7 0 v = v(cmx) - (-0.0250 + v(vx))/2
vra7 ra7 0 0.9755
vrb7 rb7 0 1.0125
vc7_4 c7_4 0 0
vc7_3 c7_3 0 0
vc7_2 c7_2 0 0
vc7_1 c7_1 0 0
vc7_0 c7_0 0 0
xp7 tp7 tn7 ra7 rb7 op7 on7 s1a7 s1b7 s2a7 s2b7 pd vbp_bleed vdda 0 preamp
xd7 s1a7 s1b7 s2a7 s2b7 c7_4 c7_3 c7_2 c7_1 c7_0 busy vdac vdda 0 trimdac
xfop7 fdrn op7 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcop7 fdrn op7 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_op7 op7 0 10f
xfon7 fdrn on7 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcon7 fdrn on7 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_on7 on7 0 10f

btp15 tp15 0 v = v(cmx) + (0.3750 + v(vx))/2
btn15 tn15 0 v = v(cmx) - (0.3750 + v(vx))/2
vra15 ra15 0 1.1995
vrb15 rb15 0 0.8125
vc15_4 c15_4 0 0
vc15_3 c15_3 0 0
vc15_2 c15_2 0 0
vc15_1 c15_1 0 0
vc15_0 c15_0 0 0
xp15 tp15 tn15 ra15 rb15 op15 on15 s1a15 s1b15 s2a15 s2b15 pd vbp_bleed vdda 0 preamp
xd15 s1a15 s1b15 s2a15 s2b15 c15_4 c15_3 c15_2 c15_1 c15_0 busy vdac vdda 0 trimdac
xfop15 fdrn op15 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcop15 fdrn op15 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_op15 op15 0 10f
xfon15 fdrn on15 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcon15 fdrn on15 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_on15 on15 0 10f
* ============================================================================
* Search at L = 0, then the crossing at both levels
* ============================================================================
* The search runs as the logic does: BUSY high, a bit kept when the bus at
* the ideal crossing still reads below the preamp's crossing.
.control
set num_threads=1
save v(op0) v(on0) v(op7) v(on7) v(op15) v(on15) v(bus_p) v(bus_n) v(hi)
op
let vh = v(hi)
set vh = $&vh
destroy
alter vbusy dc = $vh

alter vc0_4 dc = $vh
alter vc7_4 dc = $vh
alter vc15_4 dc = $vh
op
if v(op0) - v(on0) > 0
  alter vc0_4 dc = 0
end
if v(op7) - v(on7) > 0
  alter vc7_4 dc = 0
end
if v(op15) - v(on15) > 0
  alter vc15_4 dc = 0
end
destroy
alter vc0_3 dc = $vh
alter vc7_3 dc = $vh
alter vc15_3 dc = $vh
op
if v(op0) - v(on0) > 0
  alter vc0_3 dc = 0
end
if v(op7) - v(on7) > 0
  alter vc7_3 dc = 0
end
if v(op15) - v(on15) > 0
  alter vc15_3 dc = 0
end
destroy
alter vc0_2 dc = $vh
alter vc7_2 dc = $vh
alter vc15_2 dc = $vh
op
if v(op0) - v(on0) > 0
  alter vc0_2 dc = 0
end
if v(op7) - v(on7) > 0
  alter vc7_2 dc = 0
end
if v(op15) - v(on15) > 0
  alter vc15_2 dc = 0
end
destroy
alter vc0_1 dc = $vh
alter vc7_1 dc = $vh
alter vc15_1 dc = $vh
op
if v(op0) - v(on0) > 0
  alter vc0_1 dc = 0
end
if v(op7) - v(on7) > 0
  alter vc7_1 dc = 0
end
if v(op15) - v(on15) > 0
  alter vc15_1 dc = 0
end
destroy
alter vc0_0 dc = $vh
alter vc7_0 dc = $vh
alter vc15_0 dc = $vh
op
if v(op0) - v(on0) > 0
  alter vc0_0 dc = 0
end
if v(op7) - v(on7) > 0
  alter vc7_0 dc = 0
end
if v(op15) - v(on15) > 0
  alter vc15_0 dc = 0
end
destroy
alter vbusy dc = 0

* crossings in conversion
dc vx -0.006 0.006 0.0001
let d0 = v(op0)-v(on0)
meas dc z0 when d0=0
let d7 = v(op7)-v(on7)
meas dc z7 when d7=0
let d15 = v(op15)-v(on15)
meas dc z15 when d15=0
set z0 = $&z0
set z7 = $&z7
set z15 = $&z15
destroy
alter vsel dc = 1
op
let cmv = 1000*(v(bus_p) + v(bus_n))/2
echo bus common mode in mV: $&cmv
destroy
dc vx -0.006 0.006 0.0001
let d0 = v(op0)-v(on0)
meas dc w0 when d0=0
let d7 = v(op7)-v(on7)
meas dc w7 when d7=0
let d15 = v(op15)-v(on15)
meas dc w15 when d15=0
let r0 = $z0*1000
let r7 = $z7*1000
let r15 = $z15*1000
echo residual after the search at L = 0 in mV: $&r0 $&r7 $&r15
let h0 = (w0 - $z0)*1000
let h7 = (w7 - $z7)*1000
let h15 = (w15 - $z15)*1000
echo crossing shift at the corner's level shift in mV: $&h0 $&h7 $&h15
let worst = abs(h0)
if abs(h7) > worst
  let worst = abs(h7)
end
if abs(h15) > worst
  let worst = abs(h15)
end
echo shift_mv = $&worst
.endc
.end
