th busy testbench: input isolation while the search runs
* ============================================================================
* th_busy.sp  track-and-hold isolation with busy asserted
* ============================================================================

* supplies
vdda vdda 0 {vdd}
vbias bias_supply 0 {vdd}

* follower bias line from the bias cell
iref bias_supply ibias 20u
xbias ibias 0 vbn vcn_fold vbp_th vbp_bleed bias_supply 0 bias

* full-scale sine from 50 ohm per side at 0.3 V common mode
vcm cm 0 0.3
vdiff diff 0 dc 0 sin(0 0.4 47.7meg)
esp sp cm diff 0 0.5
esn sn cm diff 0 -0.5
rsp sp vinp 50
rsn sn vinn 50

* busy: the clock generator holds trk low
vtrk  trk  0 0
vtrkb trkb 0 {vdd}
vbusy  busy  0 {vdd}
vbusyb busyb 0 0

xdut vinp vinn vtp vtn trk trkb busy busyb vbp_th vdda 0 th

* bus held by the calibration mux from a 1.0 V tap (about 1 kohm)
cload_p vtp 0 0.4p
cload_n vtn 0 0.4p
rmux_p vtp tap 1k
rmux_n vtn tap 1k
vtap tap 0 1.0

.control
set num_threads=1
save v(vtp) v(vtn) v(sp) v(vinp) i(vdda)
tran 10p 100n
let bus_tran = v(vtp)-v(vtn)
let input_current = abs(v(sp)-v(vinp))/50
meas tran bus_max max bus_tran from=20n to=100n
meas tran bus_min min bus_tran from=20n to=100n
meas tran input_current_max max input_current from=20n to=100n
meas tran supply_current avg i(vdda) from=20n to=100n
let bus_feedthrough_mv = 1000*(bus_max - bus_min)
let input_current_ua = 1e6*input_current_max
let busy_current_ua = -1e6*supply_current
print bus_feedthrough_mv input_current_ua busy_current_ua
.endc
.end
