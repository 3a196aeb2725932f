EDEFA preamplifier headroom at the crossings of preamps 0 and 15 on the corner's bus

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

* The bus common mode is that of the T/H tracking a 0.3 V input, so the level
* shift is the one of this corner.
vcm   cm 0 0.3
rinp  cm vinp 50
rinn  cm vinn 50
vtrk  trk 0 {vdd}
vtrkb trkb 0 0
vbusy busy 0 0
vbsyb busyb 0 {vdd}
xth   vinp vinn bus_p bus_n trk trkb busy busyb vbp_th vdda 0 th
cbp   bus_p 0 0.4p
cbn   bus_n 0 0.4p

* trim code b = 16 and load terminals
vhi   hi 0 {vdd}
vlo   lo 0 0
vfs   fsrc 0 0.5
vfd   fdrn 0 1.5

* ============================================================================
* Saturation references
* ============================================================================
* Vdsat cannot be read from the renumbered devices, so it is taken as 2 Id/gm
* of a lone copy: the tail at the gate line of the preamps, and the input
* device as a diode at twice the tail current, which bounds the unbalanced
* pair.
vgt   gt 0 0.6
vdt   dt 0 0.6
vat   dt dta 0
xct   dta gt 0 0 sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
iid   vdda gi 80u
xci   gi gi 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ============================================================================
* Preamps 0 and 15 at their crossings
* ============================================================================

btp0 tp0 0 v = (v(bus_p) + v(bus_n))/2 + (-0.3750)/2
btn0 tn0 0 v = (v(bus_p) + v(bus_n))/2 - (-0.3750)/2
vra0 ra0 0 0.8125
vrb0 rb0 0 1.1875
xp0 tp0 tn0 ra0 rb0 op0 on0 s1a0 s1b0 s2a0 s2b0 pd vbp_bleed vdda 0 preamp
xd0 s1a0 s1b0 s2a0 s2b0 hi lo lo lo lo lo vdac vdda 0 trimdac
xfop0 fdrn op0 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcop0 fdrn op0 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_op0 op0 0 10f
xfon0 fdrn on0 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcon0 fdrn on0 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_on0 on0 0 10f

btp15 tp15 0 v = (v(bus_p) + v(bus_n))/2 + (0.3750)/2
btn15 tn15 0 v = (v(bus_p) + v(bus_n))/2 - (0.3750)/2
vra15 ra15 0 1.1875
vrb15 rb15 0 0.8125
xp15 tp15 tn15 ra15 rb15 op15 on15 s1a15 s1b15 s2a15 s2b15 pd vbp_bleed vdda 0 preamp
xd15 s1a15 s1b15 s2a15 s2b15 hi lo lo lo lo lo vdac vdda 0 trimdac
xfop15 fdrn op15 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcop15 fdrn op15 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_op15 op15 0 10f
xfon15 fdrn on15 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcon15 fdrn on15 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_on15 on15 0 10f
* ============================================================================
* Margins
* ============================================================================
.control
set num_threads=1
op
let cm = (v(bus_p) + v(bus_n))/2
set cm = $&cm
let vt = v(xp0.vtail)
set vt = $&vt
let cmv = cm*1000
echo bus common mode in mV: $&cmv
destroy

* tail current and Vdsat at the gate line, gm from 1 mV either side
alter vgt dc = $vt
op
let itail = i(vat)
set itail = $&itail
let itu = itail*1e6
echo tail current in uA: $&itu
destroy
let vlo = $vt - 0.001
alter vgt dc = $&vlo
op
let ilo = i(vat)
set ilo = $&ilo
destroy
let vhi = $vt + 0.001
alter vgt dc = $&vhi
op
let vsat_t = 2*$itail*0.002/(i(vat) - $ilo)
set vst = $&vsat_t
destroy

* input device carrying twice the tail current, gm from 1% either side
let iin = 2*$itail
alter iid dc = $&iin
op
let vgi = v(gi)
set vgi = $&vgi
destroy
let iin = 2*$itail*0.99
alter iid dc = $&iin
op
let vlo = v(gi)
set vlo = $&vlo
destroy
let iin = 2*$itail*1.01
alter iid dc = $&iin
op
let vsat_i = (v(gi) - $vlo)*2/0.02
set vsi = $&vsat_i
destroy
let vstm = $vst*1000
let vsim = $vsi*1000
echo Vdsat of tail and input device in mV: $&vstm $&vsim

* margins at the crossings
op
set worst = 1e9

let m = (v(s1a0) - $vst)*1000
if m < $worst
  set worst = $&m
end
let m = (v(s1b0) - $vst)*1000
if m < $worst
  set worst = $&m
end
let m = (v(s2a0) - $vst)*1000
if m < $worst
  set worst = $&m
end
let m = (v(s2b0) - $vst)*1000
if m < $worst
  set worst = $&m
end
let m = (v(on0) - v(s1a0) - $vsi)*1000
if m < $worst
  set worst = $&m
end
let m = (v(op0) - v(s1b0) - $vsi)*1000
if m < $worst
  set worst = $&m
end
let m = (v(op0) - v(s2a0) - $vsi)*1000
if m < $worst
  set worst = $&m
end
let m = (v(on0) - v(s2b0) - $vsi)*1000
if m < $worst
  set worst = $&m
end
let m = (v(s1a15) - $vst)*1000
if m < $worst
  set worst = $&m
end
let m = (v(s1b15) - $vst)*1000
if m < $worst
  set worst = $&m
end
let m = (v(s2a15) - $vst)*1000
if m < $worst
  set worst = $&m
end
let m = (v(s2b15) - $vst)*1000
if m < $worst
  set worst = $&m
end
let m = (v(on15) - v(s1a15) - $vsi)*1000
if m < $worst
  set worst = $&m
end
let m = (v(op15) - v(s1b15) - $vsi)*1000
if m < $worst
  set worst = $&m
end
let m = (v(op15) - v(s2a15) - $vsi)*1000
if m < $worst
  set worst = $&m
end
let m = (v(on15) - v(s2b15) - $vsi)*1000
if m < $worst
  set worst = $&m
end
echo margin_mv = $worst
let src = 1000*v(s1a0)
echo source of the vtp device of preamp 0 in mV: $&src
.endc
.end
