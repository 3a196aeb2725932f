comparator bench: decision time, kickback, strobe load and current

* ============================================================================
* supply, strobe and inputs
* ============================================================================

vdda   vdda 0 {vdd}
vstb   stb_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rstb   stb_source stb 100

* Differential input steps -1, +1, -1 mV at the ring common mode (1.12, 0.85
* and 1.39 V at tt, ss_cold and ff_hot in the fold bench), changed
* in the reset phase. The 2 kohm sources stand for the ring taps.
.param cm = {1.118 + 1.5*(vdd - 1.8)}
vsp    sp 0 pwl(0 {cm - 0.5m} 10n {cm - 0.5m} 10.1n {cm + 0.5m} 20n {cm + 0.5m} 20.1n {cm - 0.5m})
vsn    sn 0 pwl(0 {cm + 0.5m} 10n {cm + 0.5m} 10.1n {cm - 0.5m} 20n {cm - 0.5m} 20.1n {cm + 0.5m})
rsp    sp inp 2k
rsn    sn inn 2k

* ============================================================================
* comparator, loaded by the encoder gates
* ============================================================================

xdut   inp inn stb q qb vdda 0 comparator
cq     q  0 5f
cqb    qb 0 5f

.control
set num_threads=1
save v(inp) v(inn) v(sp) v(sn) v(stb) v(q) v(qb) v(vdda) i(vdda) i(vstb)
tran 5p 30n
let half = v(vdda)[0]/2

meas tran tstb1 when v(stb)=$&half rise=2
meas tran tq1   when v(q)=$&half rise=1 from=15n
meas tran tstb2 when v(stb)=$&half rise=3
meas tran tq2   when v(q)=$&half fall=1 from=25n
let decision_pos = (tq1 - tstb1)*1e9
let decision_neg = (tq2 - tstb2)*1e9
echo "decision_pos_ns = $&decision_pos"
echo "decision_neg_ns = $&decision_neg"

* disturbance at the inputs beyond the applied difference
let kick = abs((v(inp) - v(inn)) - (v(sp) - v(sn)))
let kickcm = abs((v(inp) + v(inn) - v(sp) - v(sn))/2)
meas tran kickmax max kick from=14n to=30n
meas tran kickcmmax max kickcm from=14n to=30n
let kickback = kickmax*1e3
let kickback_cm = kickcmmax*1e3
echo "kickback_mv = $&kickback"
echo "kickback_cm_mv = $&kickback_cm"

* strobe charge over one rising edge, and supply current over two cycles
meas tran qstb integ i(vstb) from=14.9n to=15.9n
let stb_load = abs(qstb)/v(vdda)[0]*1e15
echo "stb_load_ff = $&stb_load"
meas tran isupply avg i(vdda) from=10n to=30n
let current = abs(isupply)*1e6
echo "current_ua = $&current"
.endc
.end
