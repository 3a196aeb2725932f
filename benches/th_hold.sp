th hold testbench: drift of the held bus under a slewing input
* ============================================================================
* th_hold.sp  held bus against a near-Nyquist input slope
* ============================================================================

* supplies
vdda vdda 0 {vdd}
vbias bias_supply 0 {vdd}

iref bias_supply ibias 20u
xbias ibias 0 vbn vcn_fold vbp_th vbp_bleed bias_supply 0 bias

* input ramp of 112 mV/ns differential, the slope of the test sine at its crossing
vcm cm 0 0.3
vdiff diff 0 dc 0 pwl(0 -0.4 10n -0.4 17.14n 0.4)
esp sp cm diff 0 0.5
esn sn cm diff 0 -0.5
rsp sp vinp 50
rsn sn vinn 50

* hold from the middle of the ramp; the drift is taken from 1.5 ns after
* hold, since a settled shift before then only delays the sampling instant
vtrk  trk  0 dc {vdd} pwl(0 {vdd} 13.57n {vdd} 13.67n 0)
vtrkb trkb 0 dc 0     pwl(0 0     13.57n 0     13.67n {vdd})
vbusy  busy  0 0
vbusyb busyb 0 {vdd}

xdut vinp vinn vtp vtn trk trkb busy busyb vbp_th vdda 0 th

* ladder, input selectors and preamplifiers on their own supply
vload vload 0 {vdd}
vh    rh 0 1.2
rh    rh vrefh 10
vl    rl 0 0.8
rl    rl vrefl 10
xlad vrefh vrefl t1 t2 t3 t5 t6 t7 t9 t10 t11 t13 t14 t15 t17 t18 t19 t21 t22 t23 t25 t26 t27 t29 t30 t31 0 ladder
xinsel0 vtp vtn t1 t31 in0a in0b 0 vload vload 0 insel
xpreamp0 in0a in0b t1 t31 p0p p0n p0s1a p0s1b p0s2a p0s2b 0 vbp_bleed vload 0 preamp
xinsel1 vtp vtn t3 t29 in1a in1b 0 vload vload 0 insel
xpreamp1 in1a in1b t3 t29 p1p p1n p1s1a p1s1b p1s2a p1s2b 0 vbp_bleed vload 0 preamp
xinsel2 vtp vtn t5 t27 in2a in2b 0 vload vload 0 insel
xpreamp2 in2a in2b t5 t27 p2p p2n p2s1a p2s1b p2s2a p2s2b 0 vbp_bleed vload 0 preamp
xinsel3 vtp vtn t7 t25 in3a in3b 0 vload vload 0 insel
xpreamp3 in3a in3b t7 t25 p3p p3n p3s1a p3s1b p3s2a p3s2b 0 vbp_bleed vload 0 preamp
xinsel4 vtp vtn t9 t23 in4a in4b 0 vload vload 0 insel
xpreamp4 in4a in4b t9 t23 p4p p4n p4s1a p4s1b p4s2a p4s2b 0 vbp_bleed vload 0 preamp
xinsel5 vtp vtn t11 t21 in5a in5b 0 vload vload 0 insel
xpreamp5 in5a in5b t11 t21 p5p p5n p5s1a p5s1b p5s2a p5s2b 0 vbp_bleed vload 0 preamp
xinsel6 vtp vtn t13 t19 in6a in6b 0 vload vload 0 insel
xpreamp6 in6a in6b t13 t19 p6p p6n p6s1a p6s1b p6s2a p6s2b 0 vbp_bleed vload 0 preamp
xinsel7 vtp vtn t15 t17 in7a in7b 0 vload vload 0 insel
xpreamp7 in7a in7b t15 t17 p7p p7n p7s1a p7s1b p7s2a p7s2b 0 vbp_bleed vload 0 preamp
xinsel8 vtp vtn t17 t15 in8a in8b 0 vload vload 0 insel
xpreamp8 in8a in8b t17 t15 p8p p8n p8s1a p8s1b p8s2a p8s2b 0 vbp_bleed vload 0 preamp
xinsel9 vtp vtn t19 t13 in9a in9b 0 vload vload 0 insel
xpreamp9 in9a in9b t19 t13 p9p p9n p9s1a p9s1b p9s2a p9s2b 0 vbp_bleed vload 0 preamp
xinsel10 vtp vtn t21 t11 in10a in10b 0 vload vload 0 insel
xpreamp10 in10a in10b t21 t11 p10p p10n p10s1a p10s1b p10s2a p10s2b 0 vbp_bleed vload 0 preamp
xinsel11 vtp vtn t23 t9 in11a in11b 0 vload vload 0 insel
xpreamp11 in11a in11b t23 t9 p11p p11n p11s1a p11s1b p11s2a p11s2b 0 vbp_bleed vload 0 preamp
xinsel12 vtp vtn t25 t7 in12a in12b 0 vload vload 0 insel
xpreamp12 in12a in12b t25 t7 p12p p12n p12s1a p12s1b p12s2a p12s2b 0 vbp_bleed vload 0 preamp
xinsel13 vtp vtn t27 t5 in13a in13b 0 vload vload 0 insel
xpreamp13 in13a in13b t27 t5 p13p p13n p13s1a p13s1b p13s2a p13s2b 0 vbp_bleed vload 0 preamp
xinsel14 vtp vtn t29 t3 in14a in14b 0 vload vload 0 insel
xpreamp14 in14a in14b t29 t3 p14p p14n p14s1a p14s1b p14s2a p14s2b 0 vbp_bleed vload 0 preamp
xinsel15 vtp vtn t31 t1 in15a in15b 0 vload vload 0 insel
xpreamp15 in15a in15b t31 t1 p15p p15n p15s1a p15s1b p15s2a p15s2b 0 vbp_bleed vload 0 preamp
xinsell vtp vtn vrefl vrefh inla inlb 0 vload vload 0 insel
xpreampl inla inlb vrefl vrefh plp pln pls1a pls1b pls2a pls2b 0 vbp_bleed vload 0 preamp
xinselh vtp vtn vrefh vrefl inha inhb 0 vload vload 0 insel
xpreamph inha inhb vrefh vrefl php phn phs1a phs1b phs2a phs2b 0 vbp_bleed vload 0 preamp
xpark vtp vtn t2 t6 t10 t14 t18 t22 t26 t30 0 0 0 0 0 vload vload vload vload vload vload 0 buspark
cw_vtp vtp 0 60f
cw_vtn vtn 0 60f

.control
set num_threads=1
save v(vtp) v(vtn) v(in0a) v(in0b) v(in7a) v(in7b) v(in15a) v(in15b)
tran 10p 20n
let bus = v(vtp)-v(vtn)
let first = v(in0a)-v(in0b)
let middle = v(in7a)-v(in7b)
let last = v(in15a)-v(in15b)
meas tran bus_early find bus at=15.2n
meas tran bus_strobe find bus at=18.7n
meas tran first_early find first at=15.2n
meas tran first_strobe find first at=18.7n
meas tran middle_early find middle at=15.2n
meas tran middle_strobe find middle at=18.7n
meas tran last_early find last at=15.2n
meas tran last_strobe find last at=18.7n
let bus_drift_mv = 1000*abs(bus_strobe - bus_early)

* worst of the bus and the inputs of preamplifiers 0, 7 and 15 behind their selectors
let hold_drift_mv = bus_drift_mv
if 1000*abs(first_strobe - first_early) > hold_drift_mv
  let hold_drift_mv = 1000*abs(first_strobe - first_early)
end
if 1000*abs(middle_strobe - middle_early) > hold_drift_mv
  let hold_drift_mv = 1000*abs(middle_strobe - middle_early)
end
if 1000*abs(last_strobe - last_early) > hold_drift_mv
  let hold_drift_mv = 1000*abs(last_strobe - last_early)
end
print bus_drift_mv hold_drift_mv
.endc
.end
