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

cload_p vtp 0 0.4p
cload_n vtn 0 0.4p

.control
set num_threads=1
save v(vtp) v(vtn)
tran 10p 20n
let bus = v(vtp)-v(vtn)
meas tran bus_early find bus at=15.2n
meas tran bus_strobe find bus at=18.7n
let hold_drift_mv = 1000*abs(bus_strobe - bus_early)
print hold_drift_mv
.endc
.end
