EDEFA trim DAC step, monotonicity and half step through preamps 0, 7 and 15

* ============================================================================
* Bias
* ============================================================================
vdd   vdda 0 {vdd}
ibias vdda ibias 20u
vpd   pd 0 0
xbias ibias pd vbn vcn_dac vcn_fold vbp_th vbp_bleed vdda 0 bias
vrh   vrefh 0 1.2
vrl   vrefl 0 0.8
xdref vrefh vrefl pd vbn vbd vdda 0 dacref

* trim code and BUSY, altered per step
vb4   b4 0 0
vb3   b3 0 0
vb2   b2 0 0
vb1   b1 0 0
vb0   b0 0 0
vbusy busy 0 0
vhi   hi 0 {vdd}
vfs   fsrc 0 0.5
vfd   fdrn 0 1.5

* bus differential offset from the ideal crossing, bus at the ladder common mode
vx    vx 0 0

* ============================================================================
* Preamplifiers with their DACs and loads
* ============================================================================
btp0 tp0 0 v = 1.0 + (-0.3750 + v(vx))/2
btn0 tn0 0 v = 1.0 - (-0.3750 + v(vx))/2
vra0 ra0 0 0.8125
vrb0 rb0 0 1.1875
xp0 tp0 tn0 ra0 rb0 op0 on0 sa0 sb0 sc0 sd0 pd vbp_bleed vdda 0 preamp
xd0 sa0 sb0 sc0 sd0 b4 b3 b2 b1 b0 busy vbd vcn_dac vdda 0 trimdac
xfop0 fdrn op0 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcop0 fdrn op0 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_op0 op0 0 10f
xfon0 fdrn on0 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcon0 fdrn on0 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_on0 on0 0 10f

btp7 tp7 0 v = 1.0 + (-0.0250 + v(vx))/2
btn7 tn7 0 v = 1.0 - (-0.0250 + v(vx))/2
vra7 ra7 0 0.9875
vrb7 rb7 0 1.0125
xp7 tp7 tn7 ra7 rb7 op7 on7 sa7 sb7 sc7 sd7 pd vbp_bleed vdda 0 preamp
vsd7 vss7 0 0
xd7 sa7 sb7 sc7 sd7 b4 b3 b2 b1 b0 busy vbd vcn_dac vdda vss7 trimdac
xfop7 fdrn op7 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcop7 fdrn op7 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_op7 op7 0 10f
xfon7 fdrn on7 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcon7 fdrn on7 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_on7 on7 0 10f

btp15 tp15 0 v = 1.0 + (0.3750 + v(vx))/2
btn15 tn15 0 v = 1.0 - (0.3750 + v(vx))/2
vra15 ra15 0 1.1875
vrb15 rb15 0 0.8125
xp15 tp15 tn15 ra15 rb15 op15 on15 sa15 sb15 sc15 sd15 pd vbp_bleed vdda 0 preamp
xd15 sa15 sb15 sc15 sd15 b4 b3 b2 b1 b0 busy vbd vcn_dac vdda 0 trimdac
xfop15 fdrn op15 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcop15 fdrn op15 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_op15 op15 0 10f
xfon15 fdrn on15 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcon15 fdrn on15 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_on15 on15 0 10f

* ============================================================================
* Crossing against code
* ============================================================================
* The crossing is the bus offset vx where outp = outn. A higher code moves it
* down, so each step is the fall of the crossing from one code to the next,
* and the half step of BUSY must raise it by half a step.
.control
set num_threads=1
save v(op0) v(on0) v(op7) v(on7) v(op15) v(on15) v(hi) i(vsd7)
op
let idac = i(vsd7)*1e6
echo dac_current_ua = $&idac
let vh = v(hi)
set vh = $&vh
set lo = 1e9
set hi = -1e9

* code 0 over the full window
dc vx -0.04 0.04 0.001
let d0 = v(op0)-v(on0)
meas dc c0 when d0=0
set first0 = $&c0
set prev0 = $&c0
let d7 = v(op7)-v(on7)
meas dc c7 when d7=0
set first7 = $&c7
set prev7 = $&c7
let d15 = v(op15)-v(on15)
meas dc c15 when d15=0
set first15 = $&c15
set prev15 = $&c15
let wl = c7 - 0.0045
let wh = c7 + 0.0015
set wl = $&wl
set wh = $&wh
destroy

* later codes in a narrow window below the last crossing
let k = 1
while k < 32
  let e4 = floor(k/16)*$vh
  let e3 = (floor(k/8) - 2*floor(k/16))*$vh
  let e2 = (floor(k/4) - 2*floor(k/8))*$vh
  let e1 = (floor(k/2) - 2*floor(k/4))*$vh
  let e0 = (k - 2*floor(k/2))*$vh
  alter vb4 dc = $&e4
  alter vb3 dc = $&e3
  alter vb2 dc = $&e2
  alter vb1 dc = $&e1
  alter vb0 dc = $&e0
  dc vx $wl $wh 0.0005
  let d0 = v(op0)-v(on0)
  meas dc c0 when d0=0
  let st = ($prev0 - c0)*1000
  if st < $lo
    set lo = $&st
  end
  if st > $hi
    set hi = $&st
  end
  set prev0 = $&c0
  let d7 = v(op7)-v(on7)
  meas dc c7 when d7=0
  let st = ($prev7 - c7)*1000
  if st < $lo
    set lo = $&st
  end
  if st > $hi
    set hi = $&st
  end
  set prev7 = $&c7
  let d15 = v(op15)-v(on15)
  meas dc c15 when d15=0
  let st = ($prev15 - c15)*1000
  if st < $lo
    set lo = $&st
  end
  if st > $hi
    set hi = $&st
  end
  set prev15 = $&c15
  let wl = c7 - 0.0045
  let wh = c7 + 0.0015
  set wl = $&wl
  set wh = $&wh
  destroy
  let k = k + 1
end

* mean step and half span in mV
let m0 = ($first0 - $prev0)*1000/31
let m7 = ($first7 - $prev7)*1000/31
let m15 = ($first15 - $prev15)*1000/31
let dac_step_mv = (m0 + m7 + m15)/3
let span = m0
if m7 < span
  let span = m7
end
if m15 < span
  let span = m15
end
let dac_range_mv = span*31/2
echo mean step of preamps 0, 7, 15 in mV: $&m0 $&m7 $&m15
echo dac_step_mv = $&dac_step_mv
echo dac_step_min_mv = $lo
echo dac_step_max_mv = $hi
echo dac_range_mv = $&dac_range_mv

* half step at code 16, BUSY low then high
alter vb4 dc = $vh
alter vb3 dc = 0
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
dc vx -0.002 0.002 0.0001
let d0 = v(op0)-v(on0)
meas dc q0 when d0=0
set base0 = $&q0
let d7 = v(op7)-v(on7)
meas dc q7 when d7=0
set base7 = $&q7
let d15 = v(op15)-v(on15)
meas dc q15 when d15=0
set base15 = $&q15
destroy
alter vbusy dc = $vh
dc vx -0.002 0.002 0.0001
let d0 = v(op0)-v(on0)
meas dc q0 when d0=0
let d7 = v(op7)-v(on7)
meas dc q7 when d7=0
let d15 = v(op15)-v(on15)
meas dc q15 when d15=0
let h0 = (q0 - $base0)*1000
let h7 = (q7 - $base7)*1000
let h15 = (q15 - $base15)*1000
let hmin = h0
let hmax = h0
if h7 < hmin
  let hmin = h7
end
if h15 < hmin
  let hmin = h15
end
if h7 > hmax
  let hmax = h7
end
if h15 > hmax
  let hmax = h15
end
echo half step of preamps 0, 7, 15 in mV, positive towards lower codes: $&h0 $&h7 $&h15
echo half_step_min_mv = $&hmin
echo half_step_max_mv = $&hmax
destroy

* power-down with BUSY high
alter vpd dc = $vh
op
let ipd = abs(i(vsd7))*1e9
echo dac_pd_current_na = $&ipd
.endc
.end
