EDEFA preamplifier headroom at the crossings of preamps 0 and 15

* ============================================================================
* Bias lines
* ============================================================================
vdd   vdda 0 {vdd}
ibias vdda vbn 20u
xbn   vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
bcp   vcn_pre 0 v = v(vbn) + 0.2
bcd   vcn_dac 0 v = v(vbn) + 0.2
ibp   vbp_bleed 0 10u
xbp   vbp_bleed vbp_bleed vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vhi   hi 0 {vdd}
vlo   lo 0 0
vfs   fsrc 0 0.5
vfd   fdrn 0 1.5

* ============================================================================
* Saturation references
* ============================================================================
* Vdsat cannot be read from the renumbered devices, so it is taken as 2 Id/gm
* of a lone copy of each device at its 42.5 uA share, and every margin comes
* from node voltages against it.
vgx   gx 0 0.8
vdx   dx 0 0.6
vab   dx db 0
xcb   db gx 0 0 sky130_fd_pr__nfet_01v8 w=8.5 l=1 ad=2.47 as=2.47 pd=17.58 ps=17.58
vas   dx ds 0
xcs   ds gx 0 0 sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 ad=2.47 as=2.47 pd=17.58 ps=17.58
vai   dx di 0
xci   di gx 0 0 sky130_fd_pr__nfet_01v8_lvt w=32 l=0.3 ad=9.28 as=9.28 pd=64.58 ps=64.58

* ============================================================================
* Preamps 0 and 15 at their crossings
* ============================================================================
vtp0_75 tp0_75 0 0.5625
vtn0_75 tn0_75 0 0.9375
vra0_75 ra0_75 0 0.8125
vrb0_75 rb0_75 0 1.1875
xp0_75 tp0_75 tn0_75 ra0_75 rb0_75 op0_75 on0_75 vbn vcn_pre vbp_bleed vdda 0 preamp
xd0_75 op0_75 on0_75 hi lo lo lo lo lo vbn vcn_dac vdda 0 trimdac
xfop0_75 fdrn op0_75 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcop0_75 fdrn op0_75 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_op0_75 op0_75 0 10f
xfon0_75 fdrn on0_75 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcon0_75 fdrn on0_75 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_on0_75 on0_75 0 10f

vtp0_100 tp0_100 0 0.8125
vtn0_100 tn0_100 0 1.1875
vra0_100 ra0_100 0 0.8125
vrb0_100 rb0_100 0 1.1875
xp0_100 tp0_100 tn0_100 ra0_100 rb0_100 op0_100 on0_100 vbn vcn_pre vbp_bleed vdda 0 preamp
xd0_100 op0_100 on0_100 hi lo lo lo lo lo vbn vcn_dac vdda 0 trimdac
xfop0_100 fdrn op0_100 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcop0_100 fdrn op0_100 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_op0_100 op0_100 0 10f
xfon0_100 fdrn on0_100 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcon0_100 fdrn on0_100 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_on0_100 on0_100 0 10f

vtp0_125 tp0_125 0 1.0625
vtn0_125 tn0_125 0 1.4375
vra0_125 ra0_125 0 0.8125
vrb0_125 rb0_125 0 1.1875
xp0_125 tp0_125 tn0_125 ra0_125 rb0_125 op0_125 on0_125 vbn vcn_pre vbp_bleed vdda 0 preamp
xd0_125 op0_125 on0_125 hi lo lo lo lo lo vbn vcn_dac vdda 0 trimdac
xfop0_125 fdrn op0_125 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcop0_125 fdrn op0_125 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_op0_125 op0_125 0 10f
xfon0_125 fdrn on0_125 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcon0_125 fdrn on0_125 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_on0_125 on0_125 0 10f

vtp15_75 tp15_75 0 0.9375
vtn15_75 tn15_75 0 0.5625
vra15_75 ra15_75 0 1.1875
vrb15_75 rb15_75 0 0.8125
xp15_75 tp15_75 tn15_75 ra15_75 rb15_75 op15_75 on15_75 vbn vcn_pre vbp_bleed vdda 0 preamp
xd15_75 op15_75 on15_75 hi lo lo lo lo lo vbn vcn_dac vdda 0 trimdac
xfop15_75 fdrn op15_75 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcop15_75 fdrn op15_75 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_op15_75 op15_75 0 10f
xfon15_75 fdrn on15_75 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcon15_75 fdrn on15_75 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_on15_75 on15_75 0 10f

vtp15_100 tp15_100 0 1.1875
vtn15_100 tn15_100 0 0.8125
vra15_100 ra15_100 0 1.1875
vrb15_100 rb15_100 0 0.8125
xp15_100 tp15_100 tn15_100 ra15_100 rb15_100 op15_100 on15_100 vbn vcn_pre vbp_bleed vdda 0 preamp
xd15_100 op15_100 on15_100 hi lo lo lo lo lo vbn vcn_dac vdda 0 trimdac
xfop15_100 fdrn op15_100 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcop15_100 fdrn op15_100 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_op15_100 op15_100 0 10f
xfon15_100 fdrn on15_100 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcon15_100 fdrn on15_100 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_on15_100 on15_100 0 10f

vtp15_125 tp15_125 0 1.4375
vtn15_125 tn15_125 0 1.0625
vra15_125 ra15_125 0 1.1875
vrb15_125 rb15_125 0 0.8125
xp15_125 tp15_125 tn15_125 ra15_125 rb15_125 op15_125 on15_125 vbn vcn_pre vbp_bleed vdda 0 preamp
xd15_125 op15_125 on15_125 hi lo lo lo lo lo vbn vcn_dac vdda 0 trimdac
xfop15_125 fdrn op15_125 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcop15_125 fdrn op15_125 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_op15_125 op15_125 0 10f
xfon15_125 fdrn on15_125 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcon15_125 fdrn on15_125 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_on15_125 on15_125 0 10f

.control
set num_threads=1
dc vgx 0.2 1.1 0.01
let ib = i(vab)
let is = i(vas)
let ii = i(vai)
let gb = deriv(ib)
let gs = deriv(is)
let gi = deriv(ii)
meas dc gmb find gb when ib=42.5u
meas dc gms find gs when is=42.5u
meas dc gmi find gi when ii=42.5u
let vsat_b = 85u/gmb
let vsat_s = 85u/gms
let vsat_i = 85u/gmi
echo Vdsat of tail, cascode and input device in V: $&vsat_b $&vsat_s $&vsat_i
set vb = $&vsat_b
set vs = $&vsat_s
set vi = $&vsat_i
destroy
op
set worst = 1e9
set w75 = 1e9
set w100 = 1e9
set w125 = 1e9
let m = (v(xp0_75.k1a) - $vb)*1000
if m < $w75
  set w75 = $&m
end
let m = (v(xp0_75.s1a) - v(xp0_75.k1a) - $vs)*1000
if m < $w75
  set w75 = $&m
end
let m = (v(on0_75) - v(xp0_75.s1a) - $vi)*1000
if m < $w75
  set w75 = $&m
end
let m = (v(xp0_75.k1b) - $vb)*1000
if m < $w75
  set w75 = $&m
end
let m = (v(xp0_75.s1b) - v(xp0_75.k1b) - $vs)*1000
if m < $w75
  set w75 = $&m
end
let m = (v(op0_75) - v(xp0_75.s1b) - $vi)*1000
if m < $w75
  set w75 = $&m
end
let m = (v(xp0_75.k2a) - $vb)*1000
if m < $w75
  set w75 = $&m
end
let m = (v(xp0_75.s2a) - v(xp0_75.k2a) - $vs)*1000
if m < $w75
  set w75 = $&m
end
let m = (v(op0_75) - v(xp0_75.s2a) - $vi)*1000
if m < $w75
  set w75 = $&m
end
let m = (v(xp0_75.k2b) - $vb)*1000
if m < $w75
  set w75 = $&m
end
let m = (v(xp0_75.s2b) - v(xp0_75.k2b) - $vs)*1000
if m < $w75
  set w75 = $&m
end
let m = (v(on0_75) - v(xp0_75.s2b) - $vi)*1000
if m < $w75
  set w75 = $&m
end
let m = (v(xp0_100.k1a) - $vb)*1000
if m < $w100
  set w100 = $&m
end
let m = (v(xp0_100.s1a) - v(xp0_100.k1a) - $vs)*1000
if m < $w100
  set w100 = $&m
end
let m = (v(on0_100) - v(xp0_100.s1a) - $vi)*1000
if m < $w100
  set w100 = $&m
end
let m = (v(xp0_100.k1b) - $vb)*1000
if m < $w100
  set w100 = $&m
end
let m = (v(xp0_100.s1b) - v(xp0_100.k1b) - $vs)*1000
if m < $w100
  set w100 = $&m
end
let m = (v(op0_100) - v(xp0_100.s1b) - $vi)*1000
if m < $w100
  set w100 = $&m
end
let m = (v(xp0_100.k2a) - $vb)*1000
if m < $w100
  set w100 = $&m
end
let m = (v(xp0_100.s2a) - v(xp0_100.k2a) - $vs)*1000
if m < $w100
  set w100 = $&m
end
let m = (v(op0_100) - v(xp0_100.s2a) - $vi)*1000
if m < $w100
  set w100 = $&m
end
let m = (v(xp0_100.k2b) - $vb)*1000
if m < $w100
  set w100 = $&m
end
let m = (v(xp0_100.s2b) - v(xp0_100.k2b) - $vs)*1000
if m < $w100
  set w100 = $&m
end
let m = (v(on0_100) - v(xp0_100.s2b) - $vi)*1000
if m < $w100
  set w100 = $&m
end
let m = (v(xp0_125.k1a) - $vb)*1000
if m < $w125
  set w125 = $&m
end
let m = (v(xp0_125.s1a) - v(xp0_125.k1a) - $vs)*1000
if m < $w125
  set w125 = $&m
end
let m = (v(on0_125) - v(xp0_125.s1a) - $vi)*1000
if m < $w125
  set w125 = $&m
end
let m = (v(xp0_125.k1b) - $vb)*1000
if m < $w125
  set w125 = $&m
end
let m = (v(xp0_125.s1b) - v(xp0_125.k1b) - $vs)*1000
if m < $w125
  set w125 = $&m
end
let m = (v(op0_125) - v(xp0_125.s1b) - $vi)*1000
if m < $w125
  set w125 = $&m
end
let m = (v(xp0_125.k2a) - $vb)*1000
if m < $w125
  set w125 = $&m
end
let m = (v(xp0_125.s2a) - v(xp0_125.k2a) - $vs)*1000
if m < $w125
  set w125 = $&m
end
let m = (v(op0_125) - v(xp0_125.s2a) - $vi)*1000
if m < $w125
  set w125 = $&m
end
let m = (v(xp0_125.k2b) - $vb)*1000
if m < $w125
  set w125 = $&m
end
let m = (v(xp0_125.s2b) - v(xp0_125.k2b) - $vs)*1000
if m < $w125
  set w125 = $&m
end
let m = (v(on0_125) - v(xp0_125.s2b) - $vi)*1000
if m < $w125
  set w125 = $&m
end
let m = (v(xp15_75.k1a) - $vb)*1000
if m < $w75
  set w75 = $&m
end
let m = (v(xp15_75.s1a) - v(xp15_75.k1a) - $vs)*1000
if m < $w75
  set w75 = $&m
end
let m = (v(on15_75) - v(xp15_75.s1a) - $vi)*1000
if m < $w75
  set w75 = $&m
end
let m = (v(xp15_75.k1b) - $vb)*1000
if m < $w75
  set w75 = $&m
end
let m = (v(xp15_75.s1b) - v(xp15_75.k1b) - $vs)*1000
if m < $w75
  set w75 = $&m
end
let m = (v(op15_75) - v(xp15_75.s1b) - $vi)*1000
if m < $w75
  set w75 = $&m
end
let m = (v(xp15_75.k2a) - $vb)*1000
if m < $w75
  set w75 = $&m
end
let m = (v(xp15_75.s2a) - v(xp15_75.k2a) - $vs)*1000
if m < $w75
  set w75 = $&m
end
let m = (v(op15_75) - v(xp15_75.s2a) - $vi)*1000
if m < $w75
  set w75 = $&m
end
let m = (v(xp15_75.k2b) - $vb)*1000
if m < $w75
  set w75 = $&m
end
let m = (v(xp15_75.s2b) - v(xp15_75.k2b) - $vs)*1000
if m < $w75
  set w75 = $&m
end
let m = (v(on15_75) - v(xp15_75.s2b) - $vi)*1000
if m < $w75
  set w75 = $&m
end
let m = (v(xp15_100.k1a) - $vb)*1000
if m < $w100
  set w100 = $&m
end
let m = (v(xp15_100.s1a) - v(xp15_100.k1a) - $vs)*1000
if m < $w100
  set w100 = $&m
end
let m = (v(on15_100) - v(xp15_100.s1a) - $vi)*1000
if m < $w100
  set w100 = $&m
end
let m = (v(xp15_100.k1b) - $vb)*1000
if m < $w100
  set w100 = $&m
end
let m = (v(xp15_100.s1b) - v(xp15_100.k1b) - $vs)*1000
if m < $w100
  set w100 = $&m
end
let m = (v(op15_100) - v(xp15_100.s1b) - $vi)*1000
if m < $w100
  set w100 = $&m
end
let m = (v(xp15_100.k2a) - $vb)*1000
if m < $w100
  set w100 = $&m
end
let m = (v(xp15_100.s2a) - v(xp15_100.k2a) - $vs)*1000
if m < $w100
  set w100 = $&m
end
let m = (v(op15_100) - v(xp15_100.s2a) - $vi)*1000
if m < $w100
  set w100 = $&m
end
let m = (v(xp15_100.k2b) - $vb)*1000
if m < $w100
  set w100 = $&m
end
let m = (v(xp15_100.s2b) - v(xp15_100.k2b) - $vs)*1000
if m < $w100
  set w100 = $&m
end
let m = (v(on15_100) - v(xp15_100.s2b) - $vi)*1000
if m < $w100
  set w100 = $&m
end
let m = (v(xp15_125.k1a) - $vb)*1000
if m < $w125
  set w125 = $&m
end
let m = (v(xp15_125.s1a) - v(xp15_125.k1a) - $vs)*1000
if m < $w125
  set w125 = $&m
end
let m = (v(on15_125) - v(xp15_125.s1a) - $vi)*1000
if m < $w125
  set w125 = $&m
end
let m = (v(xp15_125.k1b) - $vb)*1000
if m < $w125
  set w125 = $&m
end
let m = (v(xp15_125.s1b) - v(xp15_125.k1b) - $vs)*1000
if m < $w125
  set w125 = $&m
end
let m = (v(op15_125) - v(xp15_125.s1b) - $vi)*1000
if m < $w125
  set w125 = $&m
end
let m = (v(xp15_125.k2a) - $vb)*1000
if m < $w125
  set w125 = $&m
end
let m = (v(xp15_125.s2a) - v(xp15_125.k2a) - $vs)*1000
if m < $w125
  set w125 = $&m
end
let m = (v(op15_125) - v(xp15_125.s2a) - $vi)*1000
if m < $w125
  set w125 = $&m
end
let m = (v(xp15_125.k2b) - $vb)*1000
if m < $w125
  set w125 = $&m
end
let m = (v(xp15_125.s2b) - v(xp15_125.k2b) - $vs)*1000
if m < $w125
  set w125 = $&m
end
let m = (v(on15_125) - v(xp15_125.s2b) - $vi)*1000
if m < $w125
  set w125 = $&m
end
echo margin_075_mv = $w75
echo margin_100_mv = $w100
echo margin_125_mv = $w125
let mm = $w75
if $w100 < mm
  let mm = $w100
end
if $w125 < mm
  let mm = $w125
end
echo margin_mv = $&mm
.endc
.end
