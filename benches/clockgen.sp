clockgen testbench: edge timing, busy and power-down gating
* ============================================================================
* clockgen.sp  clock generator edges with the T/H and comparator loads
* ============================================================================

* supplies, the clock generator on its own source
vclock clock_supply 0 {vdd}
vdda vdda 0 {vdd}

* 100 MHz clock with 100 ps edges, busy from 40 ns, pd from 60 ns to 100 ns
vclk  clk  0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
vbusy busy 0 pwl(0 0 39n 0 39.1n {vdd} 59n {vdd} 59.1n 0)
vbsyb busyb 0 pwl(0 {vdd} 39n {vdd} 39.1n 0 59n 0 59.1n {vdd})
vpd   pd   0 pwl(0 0 59n 0 59.1n {vdd} 99n {vdd} 99.1n 0)

xdut clk pd busy trk trkb stb stbi clock_supply 0 clockgen

* T/H switch gates as the load of trk and trkb
iref vdda ibias 20u
xbias ibias 0 vbn vcn_fold vbp_th vbp_bleed vdda 0 bias
vcm cm 0 0.3
rsp cm vinp 50
rsn cm vinn 50
xth vinp vinn vtp vtn trk trkb busy busyb vbp_th vdda 0 th
cbus_p vtp 0 0.4p
cbus_n vtn 0 0.4p
cw_trk  trk  0 20f
cw_trkb trkb 0 20f

* comparator clock inputs and the strobe wires: 4 read in the search, 15 held
cstb  stb  0 85f
cstbi stbi 0 315f

.control
set num_threads=1
save v(clk) v(trk) v(trkb) v(stb) v(stbi) i(vclock)
tran 5p 120n

* edges of the third cycle, clk falls at 27.05 ns and rises at 32.05 ns
let half = 0.5*vecmax(v(clk))
meas tran clk_fall  when v(clk)=half  fall=1 td=26n
meas tran clk_rise  when v(clk)=half  rise=1 td=31n
meas tran trk_rise  when v(trk)=half  rise=1 td=26n
meas tran trk_fall  when v(trk)=half  fall=1 td=31n
meas tran trkb_fall when v(trkb)=half fall=1 td=26n
meas tran trkb_rise when v(trkb)=half rise=1 td=31n
meas tran stb_rise  when v(stb)=half  rise=1 td=26n
meas tran stb_fall  when v(stb)=half  fall=1 td=31n
meas tran stbi_rise when v(stbi)=half rise=1 td=26n
let trk_rise_delay_ns  = 1e9*(trk_rise - clk_fall)
let trk_fall_delay_ns  = 1e9*(trk_fall - clk_rise)
let trkb_fall_delay_ns = 1e9*(trkb_fall - clk_fall)
let trkb_rise_delay_ns = 1e9*(trkb_rise - clk_rise)
let stb_rise_delay_ns  = 1e9*(stb_rise - clk_fall)
let stb_fall_delay_ns  = 1e9*(stb_fall - clk_rise)
let track_gap_ns       = 1e9*(trk_rise - stb_rise)
let strobe_skew_ps     = 1e12*(stbi_rise - stb_rise)
print trk_rise_delay_ns trk_fall_delay_ns trkb_fall_delay_ns trkb_rise_delay_ns
print stb_rise_delay_ns stb_fall_delay_ns track_gap_ns strobe_skew_ps

* busy holds trk and stbi low while stb runs, pd stops all three
meas tran busy_trk_max max v(trk) from=40n to=59n
meas tran busy_stb_max max v(stb) from=40n to=59n
meas tran busy_stbi_max max v(stbi) from=43n to=59n
meas tran pd_trk_max   max v(trk) from=61n to=99n
meas tran pd_stb_max   max v(stb) from=61n to=99n
meas tran run_current  avg i(vclock) from=10n to=30n
meas tran pd_current   avg i(vclock) from=72n to=92n
let busy_trk_max_v = busy_trk_max
let busy_stb_max_v = busy_stb_max
let busy_stbi_max_v = busy_stbi_max
let pd_trk_max_v   = pd_trk_max
let pd_stb_max_v   = pd_stb_max
let current_ma     = -1000*run_current
let pd_current_ua  = -1e6*pd_current
print busy_trk_max_v busy_stb_max_v busy_stbi_max_v pd_trk_max_v pd_stb_max_v current_ma pd_current_ua
.endc
.end
