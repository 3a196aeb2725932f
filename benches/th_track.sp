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

* 16 preamplifier inputs and the calibration mux on each bus line
cload_p vtp 0 0.4p
cload_n vtn 0 0.4p

.control
set num_threads=1
save v(vtp) v(vtn) v(vdda) i(vdda)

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
meas tran bus_at_4ns find bus_tran at=29.05n
meas tran bus_final avg bus_tran from=55n to=60n
meas tran supply_current avg i(vdda) from=0 to=60n
let settle_error_mv = 1000*abs(bus_at_4ns - bus_final)
let current_ma = -1000*supply_current
print settle_error_mv current_ma
.endc
.end
