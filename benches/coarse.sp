coarse bench: threshold of a coarse comparator on preamplifiers 3 and 4

* ============================================================================
* supply, strobe and preamplifier outputs
* ============================================================================

vdda   vdda 0 {vdd}
vstb   stb_source 0 pulse(0 {vdd} 2n 100p 100p 1.9n 4n)
rstb   stb_source stb 100

* The input ramps from -300 to -100 mV over 160 strobes, 1.25 mV apart.
* Preamplifiers 3 and 4 (references -225 and -175 mV) give 3.5 V/V and
* +-0.1 V per side around VDDA - 0.3 V, through their output resistance.
vx     x 0 pwl(0 -0.3 640n -0.1)
bap    oap 0 v = {vdd} - 0.3 + 0.1*tanh(17.5*(v(x) + 0.225))
ban    oan 0 v = {vdd} - 0.3 - 0.1*tanh(17.5*(v(x) + 0.225))
bbp    obp 0 v = {vdd} - 0.3 + 0.1*tanh(17.5*(v(x) + 0.175))
bbn    obn 0 v = {vdd} - 0.3 - 0.1*tanh(17.5*(v(x) + 0.175))
rap    oap ap 1.5k
ran    oan an 1.5k
rbp    obp bp 1.5k
rbn    obn bn 1.5k
cap    ap 0 30f
can    an 0 30f
cbp    bp 0 30f
cbn    bn 0 30f

xdut   ap an bp bn stb q qb vdda 0 coarse_comparator
cq     q  0 5f
cqb    qb 0 5f

.control
set num_threads=1
save v(q) v(vdda) i(vdda)
tran 10p 640n
let half = v(vdda)[0]/2

* threshold at the strobe edge before q first rises, against -200 mV
meas tran tflip when v(q)=$&half rise=1 from=4n
let edge = 2.05e-9 + 4e-9*floor((tflip - 2.05e-9)/4e-9)
let threshold = (-0.3 + 0.2*edge/640e-9)*1e3
let offset = threshold + 200
echo "threshold_mv = $&threshold"
echo "offset_mv = $&offset"
meas tran isupply avg i(vdda) from=100n to=500n
let current = abs(isupply)*1e6
echo "current_ua = $&current"
.endc
.end
