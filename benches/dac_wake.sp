EDEFA trim DAC line wake-up: crossings at codes 0 and 31 after release from power-down

* ============================================================================
* Bias
* ============================================================================
* The transient starts from the power-down operating point, which is where
* every line ends after an unbounded sleep.
vdd   vdda 0 {vdd}
vref_supply ref_supply 0 {vdd}
vdac_supply dac_supply 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 20u
vpd   pdm 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
vpdo  pd pdm 0
xbias ibias pd vbn vcn_fold vbp_th vbp_bleed vdda 0 bias
vrh   vrefh 0 1.2
vrl   vrefl 0 0.8
xdref vrefh vrefl pd vbn vdac ref_supply 0 dacref
vlo   lo 0 0
vhi   hi 0 {vdd}
vfs   fsrc 0 0.5
vfd   fdrn 0 1.5

* ============================================================================
* Preamplifier 0 at codes 0 and 31
* ============================================================================
vxa   vxa 0 0
btpa tpa 0 v = 1.0 + (-0.3750 + v(vxa))/2
btna tna 0 v = 1.0 - (-0.3750 + v(vxa))/2
vraa raa 0 0.8125
vrba rba 0 1.1875
xpa tpa tna raa rba opa ona saa sba sca sda pd vbp_bleed vdda 0 preamp
xda saa sba sca sda lo lo lo lo lo lo vdac dac_supply 0 trimdac
xfopa fdrn opa fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopa fdrn opa fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_opa opa 0 10f
xfona fdrn ona fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcona fdrn ona fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_ona ona 0 10f

vxb   vxb 0 0
btpb tpb 0 v = 1.0 + (-0.3750 + v(vxb))/2
btnb tnb 0 v = 1.0 - (-0.3750 + v(vxb))/2
vrab rab 0 0.8125
vrbb rbb 0 1.1875
xpb tpb tnb rab rbb opb onb sab sbb scb sdb pd vbp_bleed vdda 0 preamp
xdb sab sbb scb sdb hi hi hi hi hi lo vdac dac_supply 0 trimdac
xfopb fdrn opb fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcopb fdrn opb fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_opb opb 0 10f
xfonb fdrn onb fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xconb fdrn onb fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_onb onb 0 10f

* ============================================================================
* The other sixteen preamplifiers and the two end shifts on the line
* ============================================================================
* Each sits at its own crossing at mid code, so its DAC sources drain and
* refill its pair sources as the measured ones do.
vtpl  tpl 0 0.9875
vtnl  tnl 0 1.0125
xpl0 tpl tnl tpl tnl opl0 onl0 sal0 sbl0 scl0 sdl0 pd vbp_bleed vdda 0 preamp
xdl0 sal0 sbl0 scl0 sdl0 hi lo lo lo lo lo vdac dac_supply 0 trimdac
cwl0 opl0 onl0 20f
xpl1 tpl tnl tpl tnl opl1 onl1 sal1 sbl1 scl1 sdl1 pd vbp_bleed vdda 0 preamp
xdl1 sal1 sbl1 scl1 sdl1 hi lo lo lo lo lo vdac dac_supply 0 trimdac
cwl1 opl1 onl1 20f
xpl2 tpl tnl tpl tnl opl2 onl2 sal2 sbl2 scl2 sdl2 pd vbp_bleed vdda 0 preamp
xdl2 sal2 sbl2 scl2 sdl2 hi lo lo lo lo lo vdac dac_supply 0 trimdac
cwl2 opl2 onl2 20f
xpl3 tpl tnl tpl tnl opl3 onl3 sal3 sbl3 scl3 sdl3 pd vbp_bleed vdda 0 preamp
xdl3 sal3 sbl3 scl3 sdl3 hi lo lo lo lo lo vdac dac_supply 0 trimdac
cwl3 opl3 onl3 20f
xpl4 tpl tnl tpl tnl opl4 onl4 sal4 sbl4 scl4 sdl4 pd vbp_bleed vdda 0 preamp
xdl4 sal4 sbl4 scl4 sdl4 hi lo lo lo lo lo vdac dac_supply 0 trimdac
cwl4 opl4 onl4 20f
xpl5 tpl tnl tpl tnl opl5 onl5 sal5 sbl5 scl5 sdl5 pd vbp_bleed vdda 0 preamp
xdl5 sal5 sbl5 scl5 sdl5 hi lo lo lo lo lo vdac dac_supply 0 trimdac
cwl5 opl5 onl5 20f
xpl6 tpl tnl tpl tnl opl6 onl6 sal6 sbl6 scl6 sdl6 pd vbp_bleed vdda 0 preamp
xdl6 sal6 sbl6 scl6 sdl6 hi lo lo lo lo lo vdac dac_supply 0 trimdac
cwl6 opl6 onl6 20f
xpl7 tpl tnl tpl tnl opl7 onl7 sal7 sbl7 scl7 sdl7 pd vbp_bleed vdda 0 preamp
xdl7 sal7 sbl7 scl7 sdl7 hi lo lo lo lo lo vdac dac_supply 0 trimdac
cwl7 opl7 onl7 20f
xpl8 tpl tnl tpl tnl opl8 onl8 sal8 sbl8 scl8 sdl8 pd vbp_bleed vdda 0 preamp
xdl8 sal8 sbl8 scl8 sdl8 hi lo lo lo lo lo vdac dac_supply 0 trimdac
cwl8 opl8 onl8 20f
xpl9 tpl tnl tpl tnl opl9 onl9 sal9 sbl9 scl9 sdl9 pd vbp_bleed vdda 0 preamp
xdl9 sal9 sbl9 scl9 sdl9 hi lo lo lo lo lo vdac dac_supply 0 trimdac
cwl9 opl9 onl9 20f
xpl10 tpl tnl tpl tnl opl10 onl10 sal10 sbl10 scl10 sdl10 pd vbp_bleed vdda 0 preamp
xdl10 sal10 sbl10 scl10 sdl10 hi lo lo lo lo lo vdac dac_supply 0 trimdac
cwl10 opl10 onl10 20f
xpl11 tpl tnl tpl tnl opl11 onl11 sal11 sbl11 scl11 sdl11 pd vbp_bleed vdda 0 preamp
xdl11 sal11 sbl11 scl11 sdl11 hi lo lo lo lo lo vdac dac_supply 0 trimdac
cwl11 opl11 onl11 20f
xpl12 tpl tnl tpl tnl opl12 onl12 sal12 sbl12 scl12 sdl12 pd vbp_bleed vdda 0 preamp
xdl12 sal12 sbl12 scl12 sdl12 hi lo lo lo lo lo vdac dac_supply 0 trimdac
cwl12 opl12 onl12 20f
xpl13 tpl tnl tpl tnl opl13 onl13 sal13 sbl13 scl13 sdl13 pd vbp_bleed vdda 0 preamp
xdl13 sal13 sbl13 scl13 sdl13 hi lo lo lo lo lo vdac dac_supply 0 trimdac
cwl13 opl13 onl13 20f
xpl14 tpl tnl tpl tnl opl14 onl14 sal14 sbl14 scl14 sdl14 pd vbp_bleed vdda 0 preamp
xdl14 sal14 sbl14 scl14 sdl14 hi lo lo lo lo lo vdac dac_supply 0 trimdac
cwl14 opl14 onl14 20f
xpl15 tpl tnl tpl tnl opl15 onl15 sal15 sbl15 scl15 sdl15 pd vbp_bleed vdda 0 preamp
xdl15 sal15 sbl15 scl15 sdl15 hi lo lo lo lo lo vdac dac_supply 0 trimdac
cwl15 opl15 onl15 20f
xel sal0 sbl0 scl0 sdl0 lo vdac dac_supply 0 endshift
xeh scl1 sdl1 sal1 sbl1 lo vdac dac_supply 0 endshift

* ============================================================================
* Settled crossings, then the release
* ============================================================================
.control
set num_threads=1
save v(opa) v(ona) v(opb) v(onb) v(vdac) v(hi) i(vref_supply) i(vdac_supply) i(vdd)

* settled crossings by secant steps, power-down released
op
let vh = v(hi)
let vneg = -vh
alter vpdo dc = $&vneg
destroy
set xa = 0.0232
set xb = -0.0232
set qa = 0
set qb = 0
set ga = 1
set gb = 1
let it = 0
while it < 5
  let step = 0
  if it = 1
    let step = 0.001
  end
  let xt = $xa + step
  alter vxa dc = $&xt
  let xt = $xb + step
  alter vxb dc = $&xt
  op
  let vline = v(vdac)
  set vset = $&vline
  let dt = v(opa) - v(ona)
  if it = 0
    set da = $&dt
  end
  if it = 1
    let g = (dt - $da)/0.001
    let xn = $xa + 0.001 - dt/g
    set ga = $&g
    set da = $&dt
    let qn = $xa + 0.001
    set qa = $&qn
    set xa = $&xn
  end
  let dx = $xa - $qa
  if it > 1
    if abs(dx) > 1e-7
      let g = (dt - $da)/dx
      set ga = $&g
    end
    let xn = $xa - dt/$ga
    set da = $&dt
    set qa = $xa
    set xa = $&xn
  end
  let dt = v(opb) - v(onb)
  if it = 0
    set db = $&dt
  end
  if it = 1
    let g = (dt - $db)/0.001
    let xn = $xb + 0.001 - dt/g
    set gb = $&g
    set db = $&dt
    let qn = $xb + 0.001
    set qb = $&qn
    set xb = $&xn
  end
  let dx = $xb - $qb
  if it > 1
    if abs(dx) > 1e-7
      let g = (dt - $db)/dx
      set gb = $&g
    end
    let xn = $xb - dt/$gb
    set db = $&dt
    set qb = $xb
    set xb = $&xn
  end
  destroy
  let it = it + 1
end
alter vxa dc = $xa
alter vxb dc = $xb
let ma = $xa*1000
let mb = $xb*1000
echo settled crossings at codes 0 and 31 in mV: $&ma $&mb

* release at 100 ns from the power-down operating point
alter vpdo dc = 0
tran 0.2n 320n
meas tran pd_ref avg i(vref_supply) from=20n to=100n
meas tran pd_dac avg i(vdac_supply) from=20n to=100n
meas tran pd_pre avg i(vdd) from=20n to=100n
let dacref_pd_current_ua = -1e6*pd_ref
let dac_pd_current_ua = -1e6*pd_dac
let preamp_pd_current_ua = -1e6*pd_pre
print dacref_pd_current_ua dac_pd_current_ua preamp_pd_current_ua
meas tran vdac_pd find v(vdac) at=99n
meas tran vdac_peak max v(vdac) from=100n to=320n
meas tran vdac_300 find v(vdac) at=300n
meas tran oa find v(opa) at=300.1n
meas tran na find v(ona) at=300.1n
meas tran ob find v(opb) at=300.1n
meas tran nb find v(onb) at=300.1n
let line_pd_offset_mv = 1000*(vdac_pd - $vset)
let line_peak_mv = 1000*(vdac_peak - $vset)
let line_200ns_mv = 1000*(vdac_300 - $vset)
print line_pd_offset_mv line_peak_mv line_200ns_mv

* crossing error 200 ns after release, from the output and the slope
let ea = -1000*(oa - na)/$ga
let eb = -1000*(ob - nb)/$gb
echo crossing errors at codes 0 and 31 in mV: $&ea $&eb
let crossing_error_mv = max(abs(ea), abs(eb))
print crossing_error_mv
.endc
.end
