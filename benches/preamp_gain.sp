EDEFA preamplifier gain at the crossing, preamps 0, 7 and 15 at three bus common modes

* ============================================================================
* Bias lines
* ============================================================================
vdd   vdda 0 {vdd}
ibias vdda ibias 20u
vpd   pd 0 0
xbias ibias pd vbn vcn_fold vbp_th vbp_bleed vdda 0 bias
vrh   vrefh 0 1.2
vrl   vrefl 0 0.8
xdref vrefh vrefl pd vbn vdac vdda 0 dacref

* trim code b = 16 (code zero) and load terminals
vhi   hi 0 {vdd}
vlo   lo 0 0
vfs   fsrc 0 0.5
vfd   fdrn 0 1.5

* bus differential offset from the ideal crossing
vx    vx 0 0 ac 1

* ============================================================================
* Preamplifiers with their loads
* ============================================================================
* preamp 0, bus at 0.75 V
btp0_75 tp0_75 0 v = 0.75 + (-0.3750 + v(vx))/2
btn0_75 tn0_75 0 v = 0.75 - (-0.3750 + v(vx))/2
vra0_75 ra0_75 0 0.8125
vrb0_75 rb0_75 0 1.1875
xp0_75 tp0_75 tn0_75 ra0_75 rb0_75 op0_75 on0_75 s1a0_75 s1b0_75 s2a0_75 s2b0_75 pd vbp_bleed vdda 0 preamp
xd0_75 s1a0_75 s1b0_75 s2a0_75 s2b0_75 hi lo lo lo lo lo vdac vdda 0 trimdac
xfop0_75 fdrn op0_75 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcop0_75 fdrn op0_75 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_op0_75 op0_75 0 10f
xfon0_75 fdrn on0_75 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcon0_75 fdrn on0_75 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_on0_75 on0_75 0 10f

* preamp 0, bus at 1.0 V
btp0_100 tp0_100 0 v = 1.0 + (-0.3750 + v(vx))/2
btn0_100 tn0_100 0 v = 1.0 - (-0.3750 + v(vx))/2
vra0_100 ra0_100 0 0.8125
vrb0_100 rb0_100 0 1.1875
xp0_100 tp0_100 tn0_100 ra0_100 rb0_100 op0_100 on0_100 s1a0_100 s1b0_100 s2a0_100 s2b0_100 pd vbp_bleed vdda 0 preamp
xd0_100 s1a0_100 s1b0_100 s2a0_100 s2b0_100 hi lo lo lo lo lo vdac vdda 0 trimdac
xfop0_100 fdrn op0_100 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcop0_100 fdrn op0_100 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_op0_100 op0_100 0 10f
xfon0_100 fdrn on0_100 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcon0_100 fdrn on0_100 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_on0_100 on0_100 0 10f

* preamp 0, bus at 1.25 V
btp0_125 tp0_125 0 v = 1.25 + (-0.3750 + v(vx))/2
btn0_125 tn0_125 0 v = 1.25 - (-0.3750 + v(vx))/2
vra0_125 ra0_125 0 0.8125
vrb0_125 rb0_125 0 1.1875
xp0_125 tp0_125 tn0_125 ra0_125 rb0_125 op0_125 on0_125 s1a0_125 s1b0_125 s2a0_125 s2b0_125 pd vbp_bleed vdda 0 preamp
xd0_125 s1a0_125 s1b0_125 s2a0_125 s2b0_125 hi lo lo lo lo lo vdac vdda 0 trimdac
xfop0_125 fdrn op0_125 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcop0_125 fdrn op0_125 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_op0_125 op0_125 0 10f
xfon0_125 fdrn on0_125 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcon0_125 fdrn on0_125 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_on0_125 on0_125 0 10f

* preamp 7, bus at 0.75 V
btp7_75 tp7_75 0 v = 0.75 + (-0.0250 + v(vx))/2
btn7_75 tn7_75 0 v = 0.75 - (-0.0250 + v(vx))/2
vra7_75 ra7_75 0 0.9875
vrb7_75 rb7_75 0 1.0125
xp7_75 tp7_75 tn7_75 ra7_75 rb7_75 op7_75 on7_75 s1a7_75 s1b7_75 s2a7_75 s2b7_75 pd vbp_bleed vdda 0 preamp
xd7_75 s1a7_75 s1b7_75 s2a7_75 s2b7_75 hi lo lo lo lo lo vdac vdda 0 trimdac
xfop7_75 fdrn op7_75 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcop7_75 fdrn op7_75 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_op7_75 op7_75 0 10f
xfon7_75 fdrn on7_75 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcon7_75 fdrn on7_75 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_on7_75 on7_75 0 10f

* preamp 7, bus at 1.0 V
vs7_100 vdd7_100 vdda 0
btp7_100 tp7_100 0 v = 1.0 + (-0.0250 + v(vx))/2
btn7_100 tn7_100 0 v = 1.0 - (-0.0250 + v(vx))/2
vra7_100 ra7_100 0 0.9875
vrb7_100 rb7_100 0 1.0125
xp7_100 tp7_100 tn7_100 ra7_100 rb7_100 op7_100 on7_100 s1a7_100 s1b7_100 s2a7_100 s2b7_100 pd vbp_bleed vdd7_100 0 preamp
xd7_100 s1a7_100 s1b7_100 s2a7_100 s2b7_100 hi lo lo lo lo lo vdac vdda 0 trimdac
xfop7_100 fdrn op7_100 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcop7_100 fdrn op7_100 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_op7_100 op7_100 0 10f
xfon7_100 fdrn on7_100 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcon7_100 fdrn on7_100 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_on7_100 on7_100 0 10f

* preamp 7, bus at 1.25 V
btp7_125 tp7_125 0 v = 1.25 + (-0.0250 + v(vx))/2
btn7_125 tn7_125 0 v = 1.25 - (-0.0250 + v(vx))/2
vra7_125 ra7_125 0 0.9875
vrb7_125 rb7_125 0 1.0125
xp7_125 tp7_125 tn7_125 ra7_125 rb7_125 op7_125 on7_125 s1a7_125 s1b7_125 s2a7_125 s2b7_125 pd vbp_bleed vdda 0 preamp
xd7_125 s1a7_125 s1b7_125 s2a7_125 s2b7_125 hi lo lo lo lo lo vdac vdda 0 trimdac
xfop7_125 fdrn op7_125 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcop7_125 fdrn op7_125 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_op7_125 op7_125 0 10f
xfon7_125 fdrn on7_125 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcon7_125 fdrn on7_125 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_on7_125 on7_125 0 10f

* preamp 15, bus at 0.75 V
btp15_75 tp15_75 0 v = 0.75 + (0.3750 + v(vx))/2
btn15_75 tn15_75 0 v = 0.75 - (0.3750 + v(vx))/2
vra15_75 ra15_75 0 1.1875
vrb15_75 rb15_75 0 0.8125
xp15_75 tp15_75 tn15_75 ra15_75 rb15_75 op15_75 on15_75 s1a15_75 s1b15_75 s2a15_75 s2b15_75 pd vbp_bleed vdda 0 preamp
xd15_75 s1a15_75 s1b15_75 s2a15_75 s2b15_75 hi lo lo lo lo lo vdac vdda 0 trimdac
xfop15_75 fdrn op15_75 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcop15_75 fdrn op15_75 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_op15_75 op15_75 0 10f
xfon15_75 fdrn on15_75 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcon15_75 fdrn on15_75 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_on15_75 on15_75 0 10f

* preamp 15, bus at 1.0 V
btp15_100 tp15_100 0 v = 1.0 + (0.3750 + v(vx))/2
btn15_100 tn15_100 0 v = 1.0 - (0.3750 + v(vx))/2
vra15_100 ra15_100 0 1.1875
vrb15_100 rb15_100 0 0.8125
xp15_100 tp15_100 tn15_100 ra15_100 rb15_100 op15_100 on15_100 s1a15_100 s1b15_100 s2a15_100 s2b15_100 pd vbp_bleed vdda 0 preamp
xd15_100 s1a15_100 s1b15_100 s2a15_100 s2b15_100 hi lo lo lo lo lo vdac vdda 0 trimdac
xfop15_100 fdrn op15_100 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcop15_100 fdrn op15_100 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_op15_100 op15_100 0 10f
xfon15_100 fdrn on15_100 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcon15_100 fdrn on15_100 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_on15_100 on15_100 0 10f

* preamp 15, bus at 1.25 V
btp15_125 tp15_125 0 v = 1.25 + (0.3750 + v(vx))/2
btn15_125 tn15_125 0 v = 1.25 - (0.3750 + v(vx))/2
vra15_125 ra15_125 0 1.1875
vrb15_125 rb15_125 0 0.8125
xp15_125 tp15_125 tn15_125 ra15_125 rb15_125 op15_125 on15_125 s1a15_125 s1b15_125 s2a15_125 s2b15_125 pd vbp_bleed vdda 0 preamp
xd15_125 s1a15_125 s1b15_125 s2a15_125 s2b15_125 hi lo lo lo lo lo vdac vdda 0 trimdac
xfop15_125 fdrn op15_125 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcop15_125 fdrn op15_125 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_op15_125 op15_125 0 10f
xfon15_125 fdrn on15_125 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcon15_125 fdrn on15_125 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_on15_125 on15_125 0 10f

* ============================================================================
* Measurements
* ============================================================================
.control
set num_threads=1
save v(vdd7_100) v(op0_75) v(on0_75) v(op0_100) v(on0_100) v(op0_125) v(on0_125) v(op7_75) v(on7_75) v(op7_100) v(on7_100) v(op7_125) v(on7_125) v(op15_75) v(on15_75) v(op15_100) v(on15_100) v(op15_125) v(on15_125) i(vs7_100)
dc vx -0.08 0.08 0.001
let dd0_75 = v(op0_75)-v(on0_75)
let sl0_75 = deriv(dd0_75)
meas dc g0_75 find sl0_75 when dd0_75=0
let dd0_100 = v(op0_100)-v(on0_100)
let sl0_100 = deriv(dd0_100)
meas dc g0_100 find sl0_100 when dd0_100=0
let dd0_125 = v(op0_125)-v(on0_125)
let sl0_125 = deriv(dd0_125)
meas dc g0_125 find sl0_125 when dd0_125=0
let dd7_75 = v(op7_75)-v(on7_75)
let sl7_75 = deriv(dd7_75)
meas dc g7_75 find sl7_75 when dd7_75=0
let dd7_100 = v(op7_100)-v(on7_100)
let sl7_100 = deriv(dd7_100)
meas dc g7_100 find sl7_100 when dd7_100=0
let dd7_125 = v(op7_125)-v(on7_125)
let sl7_125 = deriv(dd7_125)
meas dc g7_125 find sl7_125 when dd7_125=0
let dd15_75 = v(op15_75)-v(on15_75)
let sl15_75 = deriv(dd15_75)
meas dc g15_75 find sl15_75 when dd15_75=0
let dd15_100 = v(op15_100)-v(on15_100)
let sl15_100 = deriv(dd15_100)
meas dc g15_100 find sl15_100 when dd15_100=0
let dd15_125 = v(op15_125)-v(on15_125)
let sl15_125 = deriv(dd15_125)
meas dc g15_125 find sl15_125 when dd15_125=0
let gj = g0_75
if g0_100 < gj
  let gj = g0_100
end
if g0_125 < gj
  let gj = g0_125
end
echo gain_j0 = $&gj
let gj = g7_75
if g7_100 < gj
  let gj = g7_100
end
if g7_125 < gj
  let gj = g7_125
end
echo gain_j7 = $&gj
let gj = g15_75
if g15_100 < gj
  let gj = g15_100
end
if g15_125 < gj
  let gj = g15_125
end
echo gain_j15 = $&gj
echo gains j0 j7 j15 at 0.75 1.0 1.25 V: $&g0_75 $&g0_100 $&g0_125 $&g7_75 $&g7_100 $&g7_125 $&g15_75 $&g15_100 $&g15_125
meas dc xing7 when dd7_100=0

* operating point and pole at the crossing of preamp 7
alter vx dc = xing7
op
let idd = -i(vs7_100)*1e6
echo current_ua = $&idd
let drop = (v(vdd7_100) - (v(op7_100) + v(on7_100))/2)*1000
echo load_drop_mv = $&drop
ac dec 40 1e6 1e11
let gdb = db(v(op7_100,on7_100))
meas ac gdc find gdb at=1e6
let g3 = gdc - 3
meas ac f3 when gdb=g3
let pole = f3/1e6
echo pole_mhz = $&pole
.endc
.end
