EDEFA trim DAC step, monotonicity, half step and end shift through preamps 0, 7, 15, PL and PH

* ============================================================================
* Bias
* ============================================================================
vdd   vdda 0 {vdd}
ibias vdda ibias 20u
vpd   pd 0 0
xbias ibias pd vbn vcn_fold vbp_th vbp_bleed vdda 0 bias
vrh   vrefh 0 1.2
vrl   vrefl 0 0.8
xdref vrefh vrefl pd vbn vdac vdda 0 dacref

* trim code, BUSY of the DACs and BUSY of the end shifts, altered per step
vb4   b4 0 0
vb3   b3 0 0
vb2   b2 0 0
vb1   b1 0 0
vb0   b0 0 0
vbusy busy 0 0
vbes  busy_end 0 0
vhi   hi 0 {vdd}
vfs   fsrc 0 0.5
vfd   fdrn 0 1.5

* ============================================================================
* Preamplifiers with their DACs and loads
* ============================================================================
* Each bus sits at the ladder common mode, vx away from the preamp's ideal
* crossing.
* preamp 0
vx0   vx0 0 0
btp0 tp0 0 v = 1.0 + (-0.3750 + v(vx0))/2
btn0 tn0 0 v = 1.0 - (-0.3750 + v(vx0))/2
vra0 ra0 0 0.8125
vrb0 rb0 0 1.1875
xp0 tp0 tn0 ra0 rb0 op0 on0 sa0 sb0 sc0 sd0 pd vbp_bleed vdda 0 preamp
xd0 sa0 sb0 sc0 sd0 b4 b3 b2 b1 b0 busy vdac vdda 0 trimdac
xfop0 fdrn op0 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcop0 fdrn op0 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_op0 op0 0 10f
xfon0 fdrn on0 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcon0 fdrn on0 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_on0 on0 0 10f

* preamp 7
vx7   vx7 0 0
btp7 tp7 0 v = 1.0 + (-0.0250 + v(vx7))/2
btn7 tn7 0 v = 1.0 - (-0.0250 + v(vx7))/2
vra7 ra7 0 0.9875
vrb7 rb7 0 1.0125
xp7 tp7 tn7 ra7 rb7 op7 on7 sa7 sb7 sc7 sd7 pd vbp_bleed vdda 0 preamp
vsd7 vss7 0 0
xd7 sa7 sb7 sc7 sd7 b4 b3 b2 b1 b0 busy vdac vdda vss7 trimdac
xfop7 fdrn op7 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcop7 fdrn op7 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_op7 op7 0 10f
xfon7 fdrn on7 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcon7 fdrn on7 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_on7 on7 0 10f

* preamp 15
vx15   vx15 0 0
btp15 tp15 0 v = 1.0 + (0.3750 + v(vx15))/2
btn15 tn15 0 v = 1.0 - (0.3750 + v(vx15))/2
vra15 ra15 0 1.1875
vrb15 rb15 0 0.8125
xp15 tp15 tn15 ra15 rb15 op15 on15 sa15 sb15 sc15 sd15 pd vbp_bleed vdda 0 preamp
xd15 sa15 sb15 sc15 sd15 b4 b3 b2 b1 b0 busy vdac vdda 0 trimdac
xfop15 fdrn op15 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcop15 fdrn op15 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_op15 op15 0 10f
xfon15 fdrn on15 fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcon15 fdrn on15 fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_on15 on15 0 10f

* PL
vxl   vxl 0 0
btpl tpl 0 v = 1.0 + (-0.4000 + v(vxl))/2
btnl tnl 0 v = 1.0 - (-0.4000 + v(vxl))/2
vral ral 0 0.8
vrbl rbl 0 1.2
xpl tpl tnl ral rbl opl onl sal sbl scl sdl pd vbp_bleed vdda 0 preamp
xdl sal sbl scl sdl b4 b3 b2 b1 b0 busy vdac vdda 0 trimdac
xel sal sbl scl sdl busy_end vdac vdda 0 endshift
xfopl fdrn opl fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopl fdrn opl fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_opl opl 0 10f
xfonl fdrn onl fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xconl fdrn onl fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_onl onl 0 10f

* PH
vxh   vxh 0 0
btph tph 0 v = 1.0 + (0.4000 + v(vxh))/2
btnh tnh 0 v = 1.0 - (0.4000 + v(vxh))/2
vrah rah 0 1.2
vrbh rbh 0 0.8
xph tph tnh rah rbh oph onh sah sbh sch sdh pd vbp_bleed vdda 0 preamp
xdh sah sbh sch sdh b4 b3 b2 b1 b0 busy vdac vdda 0 trimdac
xeh sch sdh sah sbh busy_end vdac vdda 0 endshift
xfoph fdrn oph fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcoph fdrn oph fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_oph oph 0 10f
xfonh fdrn onh fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xconh fdrn onh fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_onh onh 0 10f

* ============================================================================
* Crossing against code
* ============================================================================
* Each crossing is found by secant steps on operating points, since DC sweeps
* fall into gmin stepping here and cost minutes. A higher code moves the
* crossing down, so each step is the fall of the crossing from one code to
* the next.
.control
set num_threads=1
save v(op0) v(on0) v(op7) v(on7) v(op15) v(on15) v(opl) v(onl) v(oph) v(onh) v(hi) i(vsd7)
op
let idac = i(vsd7)*1e6
echo dac_current_ua = $&idac
let vh = v(hi)
set vh = $&vh
destroy

* state of the search, one entry a preamp
let x0 = 0.0232
let x7 = 0.0232
let x15 = 0.0232
let xl = 0
let xh = 0.0465
let d0 = 0
let d7 = 0
let d15 = 0
let dl = 0
let dh = 0
let s0 = 0
let s7 = 0
let s15 = 0
let sl = 0
let sh = 0
let f0 = 0
let f7 = 0
let f15 = 0
let fl = 0
let fh = 0
let q0 = 0
let q7 = 0
let q15 = 0
let ql = 0
let qh = 0
let lo = 1e9
let hi = -1e9
let xt = 0
let dt = 0
foreach p 0 7 15 l h
  let c0$p = 0
  let za$p = 0
  let zb$p = 0
  let zc$p = 0
end

* slope at code 0 from two points 1 mV apart
foreach p 0 7 15 l h
  let xt = x$p
  alter vx$p dc = $&xt
end
op
foreach p 0 7 15 l h
  let d$p = v(op$p) - v(on$p)
end
destroy
foreach p 0 7 15 l h
  let xt = x$p + 0.001
  alter vx$p dc = $&xt
end
op
foreach p 0 7 15 l h
  let s$p = (v(op$p) - v(on$p) - d$p)/0.001
  let x$p = x$p - d$p/s$p
end
destroy

let k = 0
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

* three secant steps from the guess
  let it = 0
  while it < 3
    foreach p 0 7 15 l h
      let xt = x$p
      alter vx$p dc = $&xt
    end
    op
    foreach p 0 7 15 l h
      let dt = v(op$p) - v(on$p)
      if it > 0
        if abs(x$p - q$p) > 1e-7
          let s$p = (dt - d$p)/(x$p - q$p)
        end
      end
      let d$p = dt
      let q$p = x$p
      let x$p = x$p - dt/s$p
    end
    destroy
    let it = it + 1
  end

  foreach p 0 7 15 l h
    if k > 0
      let st = (f$p - x$p)*1000
      if st < lo
        let lo = st
      end
      if st > hi
        let hi = st
      end
    end
    if k = 0
      let c0$p = x$p
    end
    let f$p = x$p
    let x$p = x$p - 0.0015
  end
  let k = k + 1
end

* mean step and half span in mV
let m0 = (c00 - f0)*1000/31
let m7 = (c07 - f7)*1000/31
let m15 = (c015 - f15)*1000/31
let ml = (c0l - fl)*1000/31
let mh = (c0h - fh)*1000/31
let dac_step_mv = (m0 + m7 + m15 + ml + mh)/5
let span = min(vecmin(m0), min(vecmin(m7), min(vecmin(m15), min(vecmin(ml), vecmin(mh)))))
let dac_range_mv = span*31/2
echo mean step of preamps 0, 7, 15, PL and PH in mV: $&m0 $&m7 $&m15 $&ml $&mh
echo dac_step_mv = $&dac_step_mv
echo dac_step_min_mv = $&lo
echo dac_step_max_mv = $&hi
echo dac_range_mv = $&dac_range_mv

* crossing at code 16 with BUSY low, then with the half step
alter vb4 dc = $vh
alter vb3 dc = 0
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
foreach p 0 7 15 l h
  let x$p = c0$p - 0.024
end
let phase = 0
while phase < 3
  if phase = 1
    alter vbusy dc = $vh
  end
  if phase = 2
    alter vbusy dc = 0
    alter vbes dc = $vh
  end
  let it = 0
  while it < 3
    foreach p 0 7 15 l h
      let xt = x$p
      alter vx$p dc = $&xt
    end
    op
    foreach p 0 7 15 l h
      let dt = v(op$p) - v(on$p)
      if abs(x$p - q$p) > 1e-7
        let s$p = (dt - d$p)/(x$p - q$p)
      end
      let d$p = dt
      let q$p = x$p
      let x$p = x$p - dt/s$p
    end
    destroy
    let it = it + 1
  end
  foreach p 0 7 15 l h
    if phase = 0
      let za$p = x$p
    end
    if phase = 1
      let zb$p = x$p
    end
    if phase = 2
      let zc$p = x$p
    end
  end
  let phase = phase + 1
end

* half step, positive towards lower codes
let h0 = (zb0 - za0)*1000
let h7 = (zb7 - za7)*1000
let h15 = (zb15 - za15)*1000
let hl = (zbl - zal)*1000
let hh = (zbh - zah)*1000
let hmin = min(vecmin(h0), min(vecmin(h7), min(vecmin(h15), min(vecmin(hl), vecmin(hh)))))
let hmax = max(vecmax(h0), max(vecmax(h7), max(vecmax(h15), max(vecmax(hl), vecmax(hh)))))
echo half step of preamps 0, 7, 15, PL and PH in mV: $&h0 $&h7 $&h15 $&hl $&hh
echo half_step_min_mv = $&hmin
echo half_step_max_mv = $&hmax

* end shift, outward: PL down, PH up
let endshift_pl_mv = (zcl - zal)*1000
let endshift_ph_mv = (zah - zch)*1000
let endshift_mv = endshift_pl_mv
if abs(endshift_ph_mv - 23.25) > abs(endshift_pl_mv - 23.25)
  let endshift_mv = endshift_ph_mv
end
echo endshift_pl_mv = $&endshift_pl_mv
echo endshift_ph_mv = $&endshift_ph_mv
echo endshift_mv = $&endshift_mv
.endc
.end
