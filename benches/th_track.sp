th track testbench: level, gain, settling and current
* ============================================================================
* th_track.sp  track-and-hold levels, gain and settling
* ============================================================================

* supplies
vdda vdda 0 {vdd}
vbias bias_supply 0 {vdd}

* follower bias line from the bias cell
iref bias_supply ibias 20u
xbias ibias 0 vbn vcn_fold vbp_th vbp_bleed bias_supply 0 bias

* input from 50 ohm per side at 0.3 V common mode
vcm cm 0 0.3
vdiff diff 0 dc 0 pwl(0 -0.4 22n -0.4 22.1n 0.4)
esp sp cm diff 0 0.5
esn sn cm diff 0 -0.5
rsp sp vinp 50
rsn sn vinn 50

* clocks: track to 20 ns, hold, track again from 25 ns
vtrk  trk  0 dc {vdd} pwl(0 {vdd} 20n {vdd} 20.1n 0 25n 0 25.1n {vdd})
vtrkb trkb 0 dc 0     pwl(0 0     20n 0     20.1n {vdd} 25n {vdd} 25.1n 0)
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
save v(vtp) v(vtn) v(in0a) v(in0b) v(in15a) v(in15b) v(vdda) i(vdda)

* level at zero input
op
let bus_cm_mv = 1000*(v(vtp)+v(vtn))/2
print bus_cm_mv

* gain over the full scale
dc vdiff -0.4 0.4 0.02
let bus = v(vtp)-v(vtn)
let last = length(bus)-1
let gain = (bus[last]-bus[0])/0.8
let slope = deriv(bus)
let gain_small_signal = slope[length(bus)/2]
let source_max_v = vecmax(v(vtp))
let source_vds_min_v = vecmin(v(vdda)-v(vtp))
print gain gain_small_signal source_max_v source_vds_min_v

* settling of a full-scale step after 4.0 ns of tracking, and current
tran 10p 60n
let bus_tran = v(vtp)-v(vtn)
let first_tran = v(in0a)-v(in0b)
let last_tran = v(in15a)-v(in15b)
meas tran bus_at_4ns find bus_tran at=29.05n
meas tran bus_final avg bus_tran from=55n to=60n
meas tran first_at_4ns find first_tran at=29.05n
meas tran first_final avg first_tran from=55n to=60n
meas tran last_at_4ns find last_tran at=29.05n
meas tran last_final avg last_tran from=55n to=60n
meas tran supply_current avg i(vdda) from=0 to=60n
let bus_settle_error_mv = 1000*abs(bus_at_4ns - bus_final)

* worst of the bus and the inputs of preamplifiers 0 and 15 behind their selectors
let settle_error_mv = bus_settle_error_mv
if 1000*abs(first_at_4ns - first_final) > settle_error_mv
  let settle_error_mv = 1000*abs(first_at_4ns - first_final)
end
if 1000*abs(last_at_4ns - last_final) > settle_error_mv
  let settle_error_mv = 1000*abs(last_at_4ns - last_final)
end
let current_ma = -1000*supply_current
print bus_settle_error_mv settle_error_mv current_ma
.endc
.end
