EDEFA ladder tap disturbance from preamplifier kickback
* ============================================================================
* ladder_kick.sp  ladder tap disturbance from preamplifier kickback
* ============================================================================

* references through a bench source resistance
vh    rh 0 1.2
rh    rh vrefh 10
vl    rl 0 0.8
rl    rl vrefl 10

xlad vrefh vrefl t1 t2 t3 t5 t6 t7 t9 t10 t11 t13 t14 t15 t17 t18 t19 t21 t22 t23 t25 t26 t27 t29 t30 t31 0 ladder

* kickback
* Each tap holds the input gates of two preamplifiers, whose bus sides move in
* opposite directions at the sampling edge, so most of the charge cancels. A net
* 1 fC per tap, all of one sign, is assumed (20 uA peak over 100 ps) at the
* sampling edge, 5 ns before the strobe.
ik1 t1 0 pwl(0 0 1n 0 1.05n 20u 1.1n 0)
ik3 t3 0 pwl(0 0 1n 0 1.05n 20u 1.1n 0)
ik5 t5 0 pwl(0 0 1n 0 1.05n 20u 1.1n 0)
ik7 t7 0 pwl(0 0 1n 0 1.05n 20u 1.1n 0)
ik9 t9 0 pwl(0 0 1n 0 1.05n 20u 1.1n 0)
ik11 t11 0 pwl(0 0 1n 0 1.05n 20u 1.1n 0)
ik13 t13 0 pwl(0 0 1n 0 1.05n 20u 1.1n 0)
ik15 t15 0 pwl(0 0 1n 0 1.05n 20u 1.1n 0)
ik17 t17 0 pwl(0 0 1n 0 1.05n 20u 1.1n 0)
ik19 t19 0 pwl(0 0 1n 0 1.05n 20u 1.1n 0)
ik21 t21 0 pwl(0 0 1n 0 1.05n 20u 1.1n 0)
ik23 t23 0 pwl(0 0 1n 0 1.05n 20u 1.1n 0)
ik25 t25 0 pwl(0 0 1n 0 1.05n 20u 1.1n 0)
ik27 t27 0 pwl(0 0 1n 0 1.05n 20u 1.1n 0)
ik29 t29 0 pwl(0 0 1n 0 1.05n 20u 1.1n 0)
ik31 t31 0 pwl(0 0 1n 0 1.05n 20u 1.1n 0)

.control
set num_threads=1
save v(t1) v(t15) v(t17) v(t31)
tran 5p 8n

* deviation from each tap's value before the kick
meas tran q1 find v(t1) at=0.9n
meas tran q15 find v(t15) at=0.9n
meas tran q17 find v(t17) at=0.9n
meas tran q31 find v(t31) at=0.9n
let e1 = abs(v(t1) - q1)*1000
let e15 = abs(v(t15) - q15)*1000
let e17 = abs(v(t17) - q17)*1000
let e31 = abs(v(t31) - q31)*1000
meas tran p1 max e1
meas tran p15 max e15
meas tran s1 find e1 at=6n
meas tran s15 find e15 at=6n
meas tran s17 find e17 at=6n
meas tran s31 find e31 at=6n
let tap_peak_mv = p15
if p1 > tap_peak_mv
  let tap_peak_mv = p1
end
let tap_error_mv = s1
if s15 > tap_error_mv
  let tap_error_mv = s15
end
if s17 > tap_error_mv
  let tap_error_mv = s17
end
if s31 > tap_error_mv
  let tap_error_mv = s31
end
echo tap_peak_mv = $&tap_peak_mv
echo tap_error_mv = $&tap_error_mv
.endc
.end
