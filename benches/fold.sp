fold bench: ring crossings, folder gain, pole and current of fold_core

* ============================================================================
* supplies and bias lines
* ============================================================================

vfold  vdda_fold 0    {vdd}
vcmp   vdda_cmp  0    {vdd}
ibias  vdda_cmp  vbn  20u
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcn    vcn_fold  vbn  0.3

* ============================================================================
* preamplifier outputs, 3.5 V/V into +-0.1 V per side around VDDA - 0.3 V
* ============================================================================

vx     x 0 dc 0 ac 1 pwl(0 -0.395 3.16u 0.395)
bp0   op0   0 v = {vdd} - 0.3 + 0.1*tanh(17.5*(v(x) - (-0.375)))
bn0   on0   0 v = {vdd} - 0.3 - 0.1*tanh(17.5*(v(x) - (-0.375)))
rsp0  op0   pp0 1.5k
rsn0  on0   pn0 1.5k
csp0  pp0 0 30f
csn0  pn0 0 30f
bp1   op1   0 v = {vdd} - 0.3 + 0.1*tanh(17.5*(v(x) - (-0.325)))
bn1   on1   0 v = {vdd} - 0.3 - 0.1*tanh(17.5*(v(x) - (-0.325)))
rsp1  op1   pp1 1.5k
rsn1  on1   pn1 1.5k
csp1  pp1 0 30f
csn1  pn1 0 30f
bp2   op2   0 v = {vdd} - 0.3 + 0.1*tanh(17.5*(v(x) - (-0.275)))
bn2   on2   0 v = {vdd} - 0.3 - 0.1*tanh(17.5*(v(x) - (-0.275)))
rsp2  op2   pp2 1.5k
rsn2  on2   pn2 1.5k
csp2  pp2 0 30f
csn2  pn2 0 30f
bp3   op3   0 v = {vdd} - 0.3 + 0.1*tanh(17.5*(v(x) - (-0.225)))
bn3   on3   0 v = {vdd} - 0.3 - 0.1*tanh(17.5*(v(x) - (-0.225)))
rsp3  op3   pp3 1.5k
rsn3  on3   pn3 1.5k
csp3  pp3 0 30f
csn3  pn3 0 30f
bp4   op4   0 v = {vdd} - 0.3 + 0.1*tanh(17.5*(v(x) - (-0.175)))
bn4   on4   0 v = {vdd} - 0.3 - 0.1*tanh(17.5*(v(x) - (-0.175)))
rsp4  op4   pp4 1.5k
rsn4  on4   pn4 1.5k
csp4  pp4 0 30f
csn4  pn4 0 30f
bp5   op5   0 v = {vdd} - 0.3 + 0.1*tanh(17.5*(v(x) - (-0.125)))
bn5   on5   0 v = {vdd} - 0.3 - 0.1*tanh(17.5*(v(x) - (-0.125)))
rsp5  op5   pp5 1.5k
rsn5  on5   pn5 1.5k
csp5  pp5 0 30f
csn5  pn5 0 30f
bp6   op6   0 v = {vdd} - 0.3 + 0.1*tanh(17.5*(v(x) - (-0.075)))
bn6   on6   0 v = {vdd} - 0.3 - 0.1*tanh(17.5*(v(x) - (-0.075)))
rsp6  op6   pp6 1.5k
rsn6  on6   pn6 1.5k
csp6  pp6 0 30f
csn6  pn6 0 30f
bp7   op7   0 v = {vdd} - 0.3 + 0.1*tanh(17.5*(v(x) - (-0.025)))
bn7   on7   0 v = {vdd} - 0.3 - 0.1*tanh(17.5*(v(x) - (-0.025)))
rsp7  op7   pp7 1.5k
rsn7  on7   pn7 1.5k
csp7  pp7 0 30f
csn7  pn7 0 30f
bp8   op8   0 v = {vdd} - 0.3 + 0.1*tanh(17.5*(v(x) - (0.025)))
bn8   on8   0 v = {vdd} - 0.3 - 0.1*tanh(17.5*(v(x) - (0.025)))
rsp8  op8   pp8 1.5k
rsn8  on8   pn8 1.5k
csp8  pp8 0 30f
csn8  pn8 0 30f
bp9   op9   0 v = {vdd} - 0.3 + 0.1*tanh(17.5*(v(x) - (0.075)))
bn9   on9   0 v = {vdd} - 0.3 - 0.1*tanh(17.5*(v(x) - (0.075)))
rsp9  op9   pp9 1.5k
rsn9  on9   pn9 1.5k
csp9  pp9 0 30f
csn9  pn9 0 30f
bp10  op10  0 v = {vdd} - 0.3 + 0.1*tanh(17.5*(v(x) - (0.125)))
bn10  on10  0 v = {vdd} - 0.3 - 0.1*tanh(17.5*(v(x) - (0.125)))
rsp10 op10  pp10 1.5k
rsn10 on10  pn10 1.5k
csp10 pp10 0 30f
csn10 pn10 0 30f
bp11  op11  0 v = {vdd} - 0.3 + 0.1*tanh(17.5*(v(x) - (0.175)))
bn11  on11  0 v = {vdd} - 0.3 - 0.1*tanh(17.5*(v(x) - (0.175)))
rsp11 op11  pp11 1.5k
rsn11 on11  pn11 1.5k
csp11 pp11 0 30f
csn11 pn11 0 30f
bp12  op12  0 v = {vdd} - 0.3 + 0.1*tanh(17.5*(v(x) - (0.225)))
bn12  on12  0 v = {vdd} - 0.3 - 0.1*tanh(17.5*(v(x) - (0.225)))
rsp12 op12  pp12 1.5k
rsn12 on12  pn12 1.5k
csp12 pp12 0 30f
csn12 pn12 0 30f
bp13  op13  0 v = {vdd} - 0.3 + 0.1*tanh(17.5*(v(x) - (0.275)))
bn13  on13  0 v = {vdd} - 0.3 - 0.1*tanh(17.5*(v(x) - (0.275)))
rsp13 op13  pp13 1.5k
rsn13 on13  pn13 1.5k
csp13 pp13 0 30f
csn13 pn13 0 30f
bp14  op14  0 v = {vdd} - 0.3 + 0.1*tanh(17.5*(v(x) - (0.325)))
bn14  on14  0 v = {vdd} - 0.3 - 0.1*tanh(17.5*(v(x) - (0.325)))
rsp14 op14  pp14 1.5k
rsn14 on14  pn14 1.5k
csp14 pp14 0 30f
csn14 pn14 0 30f
bp15  op15  0 v = {vdd} - 0.3 + 0.1*tanh(17.5*(v(x) - (0.375)))
bn15  on15  0 v = {vdd} - 0.3 - 0.1*tanh(17.5*(v(x) - (0.375)))
rsp15 op15  pp15 1.5k
rsn15 on15  pn15 1.5k
csp15 pp15 0 30f
csn15 pn15 0 30f

* out-of-range preamplifiers, their DACs at the end code
bpl   opl   0 v = {vdd} - 0.3 + 0.1*tanh(17.5*(v(x) - (-0.42325)))
bnl   onl   0 v = {vdd} - 0.3 - 0.1*tanh(17.5*(v(x) - (-0.42325)))
rspl  opl   ppl 1.5k
rsnl  onl   pnl 1.5k
cspl  ppl 0 30f
csnl  pnl 0 30f
bph   oph   0 v = {vdd} - 0.3 + 0.1*tanh(17.5*(v(x) - (0.42325)))
bnh   onh   0 v = {vdd} - 0.3 - 0.1*tanh(17.5*(v(x) - (0.42325)))
rsph  oph   pph 1.5k
rsnh  onh   pnh 1.5k
csph  pph 0 30f
csnh  pnh 0 30f

* ============================================================================
* fold_core and its sixteen comparators, held in reset
* ============================================================================

xfold pp0 pn0 pp1 pn1 pp2 pn2 pp3 pn3 pp4 pn4 pp5 pn5 pp6 pn6 pp7 pn7 pp8 pn8 pp9 pn9 pp10
+ pn10 pp11 pn11 pp12 pn12 pp13 pn13 pp14 pn14 pp15 pn15 ppl pnl pph pnh r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10
+ r11 r12 r13 r14 r15 r16 r17 r18 r19 r20 r21 r22 r23 r24 r25 r26 r27 r28 r29 r30 r31 vbn
+ vcn_fold vdda_fold 0 fold_core
vstb   stb 0 0
xc0   r0   r16  stb q0   qb0   vdda_cmp 0 comparator
xc1   r1   r17  stb q1   qb1   vdda_cmp 0 comparator
xc2   r2   r18  stb q2   qb2   vdda_cmp 0 comparator
xc3   r3   r19  stb q3   qb3   vdda_cmp 0 comparator
xc4   r4   r20  stb q4   qb4   vdda_cmp 0 comparator
xc5   r5   r21  stb q5   qb5   vdda_cmp 0 comparator
xc6   r6   r22  stb q6   qb6   vdda_cmp 0 comparator
xc7   r7   r23  stb q7   qb7   vdda_cmp 0 comparator
xc8   r8   r24  stb q8   qb8   vdda_cmp 0 comparator
xc9   r9   r25  stb q9   qb9   vdda_cmp 0 comparator
xc10  r10  r26  stb q10  qb10  vdda_cmp 0 comparator
xc11  r11  r27  stb q11  qb11  vdda_cmp 0 comparator
xc12  r12  r28  stb q12  qb12  vdda_cmp 0 comparator
xc13  r13  r29  stb q13  qb13  vdda_cmp 0 comparator
xc14  r14  r30  stb q14  qb14  vdda_cmp 0 comparator
xc15  r15  r31  stb q15  qb15  vdda_cmp 0 comparator

* balancing dummies on the taps opposite the balancing tails, as at the top level
xbal20 r20 0 0 0 sky130_fd_pr__nfet_01v8 w=18.5 l=0.5 ad=5.55 as=5.55 pd=19.7 ps=19.7
xbal24 r24 0 0 0 sky130_fd_pr__nfet_01v8 w=18.5 l=0.5 ad=5.55 as=5.55 pd=19.7 ps=19.7

* ring taps run to the comparator row, as at the top level
cw_r0   r0   0 5f
cw_r1   r1   0 5f
cw_r2   r2   0 5f
cw_r3   r3   0 5f
cw_r4   r4   0 5f
cw_r5   r5   0 5f
cw_r6   r6   0 5f
cw_r7   r7   0 5f
cw_r8   r8   0 5f
cw_r9   r9   0 5f
cw_r10  r10  0 5f
cw_r11  r11  0 5f
cw_r12  r12  0 5f
cw_r13  r13  0 5f
cw_r14  r14  0 5f
cw_r15  r15  0 5f
cw_r16  r16  0 5f
cw_r17  r17  0 5f
cw_r18  r18  0 5f
cw_r19  r19  0 5f
cw_r20  r20  0 5f
cw_r21  r21  0 5f
cw_r22  r22  0 5f
cw_r23  r23  0 5f
cw_r24  r24  0 5f
cw_r25  r25  0 5f
cw_r26  r26  0 5f
cw_r27  r27  0 5f
cw_r28  r28  0 5f
cw_r29  r29  0 5f
cw_r30  r30  0 5f
cw_r31  r31  0 5f

.control
set num_threads=1
save v(x) i(vfold) v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(r8) v(r9) v(r10) v(r11)
+ v(r12) v(r13) v(r14) v(r15) v(r16) v(r17) v(r18) v(r19) v(r20) v(r21) v(r22) v(r23) v(r24)
+ v(r25) v(r26) v(r27) v(r28) v(r29) v(r30) v(r31) v(pp0) v(pn0) v(pp1) v(pn1) v(pp2) v(pn2)
+ v(pp3) v(pn3) v(pp4) v(pn4) v(pp5) v(pn5) v(pp6) v(pn6) v(pp7) v(pn7) v(pp8) v(pn8) v(pp9)
+ v(pn9) v(pp10) v(pn10) v(pp11) v(pn11) v(pp12) v(pn12) v(pp13) v(pn13) v(pp14) v(pn14)
+ v(pp15) v(pn15)

* Ramp the input slowly (0.25 mV/ns) in place of a DC sweep, which falls
* back to gmin stepping at every point. The ring lags by about 0.1 mV.
tran 2n 3.16u 0 2n

* supply current over the ramp, ring common mode at mid-scale
meas tran ifold avg i(vfold)
let current = abs(ifold)*1e3
let cmwave = (v(r0) + v(r16))/2
meas tran ring_cm find cmwave at=1.58u
echo "current_ma = $&current"
echo "ring_cm_v = $&ring_cm"

let lsb = 0.0125
let worst = 0
let least = 100
let leasttotal = 100
let tc = -1
let n = 0
echo "comparator  transition  crossing_mv  error_lsb  folder_gain  total_gain"
while n < 16
  let m = n + 16
  let vd = v(r$&n) - v(r$&m)
  let c = 1
  while c < 5
    meas tran tc when vd=0 cross=$&c
    if tc > 0
      meas tran xc find v(x) at=$&tc
      let t = floor((xc/lsb + 32 - 2 - n)/16 + 0.5)*16 + 2 + n
      let ideal = -0.4 + lsb*t
      let err = (xc - ideal)/lsb
      if abs(err) > worst
        let worst = abs(err)
      end
      let xmv = xc*1000
      if n - floor(n/4)*4 = 0
        let j = (t - 2)/4
        let dd = v(pp$&j) - v(pn$&j)
        let gf = deriv(vd)/deriv(dd)
        let gt = deriv(vd)/deriv(v(x))
        meas tran gfold find gf at=$&tc
        meas tran gtotal find gt at=$&tc
        let gfold = abs(gfold)
        let gtotal = abs(gtotal)
        if gfold < least
          let least = gfold
        end
        if gtotal < leasttotal
          let leasttotal = gtotal
        end
        echo "$&n  $&t  $&xmv  $&err  $&gfold  $&gtotal"
      else
        echo "$&n  $&t  $&xmv  $&err"
      end
      let tc = -1
    end
    let c = c + 1
  end
  let n = n + 1
end
echo "crossing_error_lsb = $&worst"
echo "folder_gain_min = $&least"
echo "total_gain_min = $&leasttotal"

* pole at the first folder crossing, pair gates to ring
alter vx dc = -0.375
ac dec 40 1e7 1e11
let hf = (v(r0) - v(r16))/(v(pp0) - v(pn0))
let hm = (v(r2) - v(r18))/(v(pp0) - v(pn0))
let hfm = mag(hf)
let hmm = mag(hm)
let hf0 = hfm[0]/sqrt(2)
let hm0 = hmm[0]/sqrt(2)
meas ac ffold when hfm=hf0 fall=1
meas ac fring when hmm=hm0 fall=1
let pole = min(ffold, fring)/1e6
echo "pole_mhz = $&pole"
.endc
.end
