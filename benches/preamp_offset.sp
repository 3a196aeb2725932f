EDEFA preamplifier offset and tail mismatch, preamp 0 at the ladder common mode

* ============================================================================
* Bias and references
* ============================================================================
vdd   vdda 0 {vdd}
ibias vdda ibias 20u
vpd   pd 0 0
xbias ibias pd vbn vcn_fold vbp_th vbp_bleed vdda 0 bias
vrh   vrefh 0 1.2
vrl   vrefl 0 0.8
xdref vrefh vrefl pd vbn vdac vdda 0 dacref

* trim code b = 16 and folder load terminals
vhi   hi 0 {vdd}
vlo   lo 0 0
vfs   fsrc 0 0.5
vfd   fdrn 0 1.5

* bus differential offset from the ideal crossing
vx    vx 0 0

* ============================================================================
* Preamp 0 with its DAC and folder load
* ============================================================================
btp tp 0 v = 1.0 + (-0.3750 + v(vx))/2
btn tn 0 v = 1.0 - (-0.3750 + v(vx))/2
vra ra 0 0.8125
vrb rb 0 1.1875
xp tp tn ra rb op on s1a s1b s2a s2b pd vbp_bleed vdda 0 preamp
xd s1a s1b s2a s2b hi lo lo lo lo lo vdac vdda 0 trimdac
xfop fdrn op fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcop fdrn op fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_op op 0 10f
xfon fdrn on fsrc 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcon fdrn on fsrc 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_on on 0 10f

* ============================================================================
* Offset and tail currents
* ============================================================================
* The offset is the crossing less the DAC's own +0.75 mV at code 16. The
* tail mismatch is that of the current of pair 1 against pair 2, which turns
* the level shift into a move of the trimmed crossing. A mismatch within a
* pair is a fixed offset and is printed only.
.control
set num_threads=1
save v(op) v(on)
dc vx -0.03 0.03 0.0005
let d = v(op) - v(on)
meas dc xing when d=0
let offset = xing*1000 - 0.75
echo offset_mv = $&offset
alter vx dc = $&xing
op
let t1a = @m.xp.xt1a.msky130_fd_pr__nfet_01v8[id]
let t1b = @m.xp.xt1b.msky130_fd_pr__nfet_01v8[id]
let t2a = @m.xp.xt2a.msky130_fd_pr__nfet_01v8[id]
let t2b = @m.xp.xt2b.msky130_fd_pr__nfet_01v8[id]
let m1 = 200*(t1a - t1b)/(t1a + t1b)
let m2 = 200*(t2a - t2b)/(t2a + t2b)
let itail = 0.25e6*(t1a + t1b + t2a + t2b)
echo tail current in uA and split-tail mismatch within pairs 1 and 2 in percent: $&itail $&m1 $&m2
let tail = 200*(t1a + t1b - t2a - t2b)/(t1a + t1b + t2a + t2b)
echo tail_mismatch_pct = $&tail
.endc
.end
