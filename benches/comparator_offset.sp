comparator offset bench: input-referred offset from a slow ramp

* ============================================================================
* supply, strobe and ramp
* ============================================================================

vdda   vdda 0 {vdd}
vstb   stb_source 0 pulse(0 {vdd} 2n 100p 100p 1.9n 4n)
rstb   stb_source stb 100

* The difference ramps from -20 to +20 mV over 160 strobes, 0.25 mV apart,
* at the ring common mode of the fold bench.
.param cm = {1.118 + 1.5*(vdd - 1.8)}
vsp    sp 0 pwl(0 {cm - 10m} 640n {cm + 10m})
vsn    sn 0 pwl(0 {cm + 10m} 640n {cm - 10m})
rsp    sp inp 2k
rsn    sn inn 2k

xdut   inp inn stb q qb vdda 0 comparator
cq     q  0 5f
cqb    qb 0 5f

.control
set num_threads=1
save v(q) v(vdda)
tran 10p 640n
let half = v(vdda)[0]/2

* The offset is the difference at the strobe edge before q first rises.
meas tran tflip when v(q)=$&half rise=1 from=4n
let edge = 2.05e-9 + 4e-9*floor((tflip - 2.05e-9)/4e-9)
let offset = (-20e-3 + 40e-3*edge/640e-9)*1e3
echo "offset_mv = $&offset"
.endc
.end
