EDEFA calibration mux bus settling after a full-range tap change
* ============================================================================
* calmux_settle.sp  calibration mux bus settling after a tap change
* ============================================================================

vdd   vdda 0 {vdd}
vh    rh 0 1.2
rh    rh vrefh 10
vl    rl 0 0.8
rl    rl vrefl 10
xlad vrefh vrefl t1 t3 t5 t7 t9 t11 t13 t15 t17 t19 t21 t23 t25 t27 t29 t31 0 ladder
xmux vtp vtn t1 t3 t5 t7 t9 t11 t13 t15 t17 t19 t21 t23 t25 t27 t29 t31 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 vdda 0 calmux

* bus load, T/H followers off
cbp   vtp 0 0.4p
cbn   vtn 0 0.4p

* selects: pair 0, pair 15 from 5 ns, pair 0 from 30 ns, pair 7 from 55 ns
vs0   sel0 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 30.1n 0 30.2n {vdd} 55n {vdd} 55.1n 0)
vsb0  selb0 0 pwl(0 0 5n 0 5.1n {vdd} 30.1n {vdd} 30.2n 0 55n 0 55.1n {vdd})
vs15  sel15 0 pwl(0 0 5.1n 0 5.2n {vdd} 30n {vdd} 30.1n 0)
vsb15 selb15 0 pwl(0 {vdd} 5.1n {vdd} 5.2n 0 30n 0 30.1n {vdd})
vs1 sel1 0 0
vsb1 selb1 0 {vdd}
vs2 sel2 0 0
vsb2 selb2 0 {vdd}
vs3 sel3 0 0
vsb3 selb3 0 {vdd}
vs4 sel4 0 0
vsb4 selb4 0 {vdd}
vs5 sel5 0 0
vsb5 selb5 0 {vdd}
vs6 sel6 0 0
vsb6 selb6 0 {vdd}
vs7   sel7 0 pwl(0 0 55.1n 0 55.2n {vdd})
vsb7  selb7 0 pwl(0 {vdd} 55.1n {vdd} 55.2n 0)
vs8 sel8 0 0
vsb8 selb8 0 {vdd}
vs9 sel9 0 0
vsb9 selb9 0 {vdd}
vs10 sel10 0 0
vsb10 selb10 0 {vdd}
vs11 sel11 0 0
vsb11 selb11 0 {vdd}
vs12 sel12 0 0
vsb12 selb12 0 {vdd}
vs13 sel13 0 0
vsb13 selb13 0 {vdd}
vs14 sel14 0 0
vsb14 selb14 0 {vdd}

.control
set num_threads=1
save v(vtp) v(vtn) v(vrefh) v(vrefl)
tran 10p 77n

* errors against the settled tap voltages, so that the reference source drop cancels
let lsb = (v(vrefh) - v(vrefl))/32
let ep = abs(v(vtp) - v(vrefl) - 31*lsb)*1000
let en = abs(v(vtn) - v(vrefl) - lsb)*1000
let rp = abs(v(vtp) - v(vrefl) - lsb)*1000
let rn = abs(v(vtn) - v(vrefl) - 31*lsb)*1000
let mp = abs(v(vtp) - v(vrefl) - 15*lsb)*1000
let mn = abs(v(vtn) - v(vrefl) - 17*lsb)*1000
meas tran a1 find ep at=25.1n
meas tran a2 find en at=25.1n
meas tran a3 find rp at=50.1n
meas tran a4 find rn at=50.1n
meas tran a5 find mp at=75.1n
meas tran a6 find mn at=75.1n
let settle_mv = a1
if a2 > settle_mv
  let settle_mv = a2
end
if a3 > settle_mv
  let settle_mv = a3
end
if a4 > settle_mv
  let settle_mv = a4
end
if a5 > settle_mv
  let settle_mv = a5
end
if a6 > settle_mv
  let settle_mv = a6
end
echo settle_mv = $&settle_mv
.endc
.end
