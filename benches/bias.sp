bias testbench: line levels, power-down current and wake-up
* ============================================================================
* bias.sp  bias lines with their loads, power-down and release
* ============================================================================

* supplies: bias, T/H and clock generator on their own sources
vbias_supply bias_supply  0 {vdd}
vth_supply   th_supply    0 {vdd}
vclock       clock_supply 0 {vdd}
vload        load_supply  0 {vdd}
vref_supply  ref_supply   0 {vdd}
vdrain       drain        0 1.0

* reference current, clock, power-down until 250 ns
iref load_supply ibias 20u
vclk  clk 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
vpd   pd  0 pwl(0 {vdd} 250n {vdd} 250.1n 0)
vbusy busy 0 0
vbsyb busyb 0 {vdd}

xbias ibias pd vbn vcn_fold vbp_th vbp_bleed bias_supply 0 bias
vrh   vrefh 0 1.2
vrl   vrefl 0 0.8
xdref vrefh vrefl pd vbn vdac ref_supply 0 dacref
xclk clk pd busy trk trkb stb stbi clock_supply 0 clockgen
xth vinp vinn vtp vtn trk trkb busy busyb vbp_th th_supply 0 th

* T/H input and bus
vcm cm 0 0.3
rsp cm vinp 50
rsn cm vinn 50
cbus_p vtp 0 0.4p
cbus_n vtn 0 0.4p
cstb stb 0 85f
cstbi stbi 0 315f

* line loads, each lumped into one device of the total width
* preamp tail lines: 18 feeds of 1.35 um from the bleed line into their diodes
xtail_feed tail_line vbp_bleed load_supply load_supply sky130_fd_pr__pfet_01v8 w=24.3 l=1 ad=3.5 as=3.5 pd=50 ps=50
xtail_diode tail_line tail_line 0 0 sky130_fd_pr__nfet_01v8 w=127 l=1 ad=18.4 as=18.4 pd=260 ps=260
* trim DAC sources on vdac: 64 half units in each of 18 DACs and 2 end shifts
xdac_units drain vdac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1280
* folder tails: 20 x 20 um
xfold_src fold_x vbn 0 0 sky130_fd_pr__nfet_01v8 w=400 l=1 ad=58 as=58 pd=410 ps=410
xfold_cas drain vcn_fold fold_x 0 sky130_fd_pr__nfet_01v8 w=400 l=0.5 ad=58 as=58 pd=410 ps=410
* bleeders: 18 x 2 x 25 um
xbleed drain vbp_bleed load_supply load_supply sky130_fd_pr__pfet_01v8 w=900 l=1 ad=130 as=130 pd=920 ps=920
* routing to the blocks
cw_vbn  vbn  0 100f
cw_vdac vdac 0 50f
cw_fold vcn_fold 0 50f
cw_th   vbp_th   0 30f
cw_bleed vbp_bleed 0 80f

.control
set num_threads=1
save v(vbn) v(vdac) v(tail_line) v(vcn_fold) v(vbp_th) v(vbp_bleed) v(fold_x)
save i(vbias_supply) i(vth_supply) i(vref_supply)
tran 20p 550n

* power-down current of bias and T/H over 200 ns with the clock running
meas tran bias_off avg i(vbias_supply) from=40n to=240n
meas tran th_off   avg i(vth_supply)   from=40n to=240n
meas tran ref_off  avg i(vref_supply)  from=40n to=240n
meas tran pd_vdac     min v(vdac)      from=40n to=240n
meas tran pd_vcn_fold max v(vcn_fold)  from=40n to=240n
meas tran pd_vbp_th   min v(vbp_th)    from=40n to=240n
meas tran pd_vbp_bleed min v(vbp_bleed) from=40n to=240n
let pd_current_ua = -1e6*(bias_off + th_off)
let dacref_pd_current_ua = -1e6*ref_off
print pd_current_ua dacref_pd_current_ua

* settled levels and current
meas tran vbn_v       avg v(vbn)       from=530n to=550n
meas tran vdac_v      avg v(vdac)      from=530n to=550n
meas tran tail_line_v avg v(tail_line) from=530n to=550n
meas tran vcn_fold_v  avg v(vcn_fold)  from=530n to=550n
meas tran vbp_th_v    avg v(vbp_th)    from=530n to=550n
meas tran vbp_bleed_v avg v(vbp_bleed) from=530n to=550n
meas tran fold_unit_vds_v avg v(fold_x) from=530n to=550n
meas tran bias_on avg i(vbias_supply) from=530n to=550n
meas tran th_on   avg i(vth_supply)   from=530n to=550n
meas tran ref_on  avg i(vref_supply)  from=530n to=550n
let bias_current_ma   = -1000*bias_on
let th_current_ma     = -1000*th_on
let dacref_current_ua = -1e6*ref_on
print vbn_v vdac_v tail_line_v vcn_fold_v vbp_th_v vbp_bleed_v bias_current_ma th_current_ma dacref_current_ua

* settling to 5 mV after pd falls at 250.05 ns, vbn to 2 mV
* The DAC line is judged by the dac_wake bench, whose units drain their pair
* sources in power-down as in the converter.
let err_tail  = abs(v(tail_line)-tail_line_v)
let err_fold  = abs(v(vcn_fold)-vcn_fold_v)
let err_th    = abs(v(vbp_th)-vbp_th_v)
let err_bleed = abs(v(vbp_bleed)-vbp_bleed_v)
let err_vbn   = abs(v(vbn)-vbn_v)
meas tran t_tail  when err_tail=5m  cross=last
meas tran t_fold  when err_fold=5m  cross=last
meas tran t_th    when err_th=5m    cross=last
meas tran t_bleed when err_bleed=5m cross=last
meas tran t_vbn   when err_vbn=2m   cross=last
meas tran vbn_kick max err_vbn from=250n to=550n
let tail_line_settle_ns = 1e9*t_tail  - 250.05
let vcn_fold_settle_ns  = 1e9*t_fold  - 250.05
let vbp_th_settle_ns    = 1e9*t_th    - 250.05
let vbp_bleed_settle_ns = 1e9*t_bleed - 250.05
print tail_line_settle_ns vcn_fold_settle_ns vbp_th_settle_ns vbp_bleed_settle_ns

* vbn is not switched, but the tails disturb it at release
let vbn_settle_ns = 1e9*t_vbn - 250.05
let vbn_kick_mv   = 1000*vbn_kick
print vbn_settle_ns vbn_kick_mv
.endc
.end
