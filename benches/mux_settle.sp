EDEFA member inputs and parked bus settling on their tap pairs in the search
* ============================================================================
* mux_settle.sp  member inputs and parked bus through the search groups
* ============================================================================

* supplies and references
vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}
vh    rh 0 1.2
rh    rh vrefh 10
vl    rl 0 0.8
rl    rl vrefl 10
iref  vdda ibias 20u
xbias ibias 0 vbn vcn_fold vbp_th vbp_bleed vdda 0 bias

* last held sample at full scale, then BUSY at 10.2 ns
vcm   cm 0 0.3
vdiff diff 0 0.4
esp   sp cm diff 0 0.5
esn   sn cm diff 0 -0.5
rsp   sp vinp 50
rsn   sn vinn 50
vtrk  trk   0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vtrkb trkb  0 pwl(0 0 10n 0 10.1n {vdd})
vbsy  busy  0 pwl(0 0 10.2n 0 10.3n {vdd})
vbsyb busyb 0 pwl(0 {vdd} 10.2n {vdd} 10.3n 0)
xth vinp vinn vtp vtn trk trkb busy busyb vbp_th vdda 0 th

* ladder and bus parking
xlad vrefh vrefl t1 t2 t3 t5 t6 t7 t9 t10 t11 t13 t14 t15 t17 t18 t19 t21 t22 t23 t25 t26 t27 t29 t30 t31 0 ladder
xpark vtp vtn t2 t6 t10 t14 t18 t22 t26 t30 park0 park1 park2 park3 park4 parkb0 parkb1 parkb2 parkb3 parkb4 vdda 0 buspark

* search groups from the logic through the kit cells of the top level, group 0
* for six clocks and every later group for three
vpark0 lpark0 0 pwl(0 0 10.2n 0 10.3n {vddd} 70.2n {vddd} 70.3n 0)
xparkbuf0 lpark0 0 0 vddd vddd park0 sky130_fd_sc_hd__buf_1
xparkinv0 lpark0 0 0 vddd vddd parkb0 sky130_fd_sc_hd__inv_1
vpark1 lpark1 0 pwl(0 0 70.2n 0 70.3n {vddd} 100.2n {vddd} 100.3n 0)
xparkbuf1 lpark1 0 0 vddd vddd park1 sky130_fd_sc_hd__buf_1
xparkinv1 lpark1 0 0 vddd vddd parkb1 sky130_fd_sc_hd__inv_1
vpark2 lpark2 0 pwl(0 0 100.2n 0 100.3n {vddd} 130.2n {vddd} 130.3n 0)
xparkbuf2 lpark2 0 0 vddd vddd park2 sky130_fd_sc_hd__buf_1
xparkinv2 lpark2 0 0 vddd vddd parkb2 sky130_fd_sc_hd__inv_1
vpark3 lpark3 0 pwl(0 0 130.2n 0 130.3n {vddd} 160.2n {vddd} 160.3n 0)
xparkbuf3 lpark3 0 0 vddd vddd park3 sky130_fd_sc_hd__buf_1
xparkinv3 lpark3 0 0 vddd vddd parkb3 sky130_fd_sc_hd__inv_1
vpark4 lpark4 0 pwl(0 0 160.2n 0 160.3n {vddd} 190.2n {vddd} 190.3n 0)
xparkbuf4 lpark4 0 0 vddd vddd park4 sky130_fd_sc_hd__buf_1
xparkinv4 lpark4 0 0 vddd vddd parkb4 sky130_fd_sc_hd__inv_1
vmember0 lsel0 0 pwl(0 0 10.2n 0 10.3n {vddd} 70.2n {vddd} 70.3n 0)
xselbuf0 lsel0 0 0 vddd vddd sel0 sky130_fd_sc_hd__buf_1
xselinv0 lsel0 0 0 vddd vddd selb0 sky130_fd_sc_hd__inv_1
vmember1 lsel1 0 pwl(0 0 10.2n 0 10.3n {vddd} 70.2n {vddd} 70.3n 0)
xselbuf1 lsel1 0 0 vddd vddd sel1 sky130_fd_sc_hd__buf_1
xselinv1 lsel1 0 0 vddd vddd selb1 sky130_fd_sc_hd__inv_1
vmember2 lsel2 0 pwl(0 0 10.2n 0 10.3n {vddd} 70.2n {vddd} 70.3n 0)
xselbuf2 lsel2 0 0 vddd vddd sel2 sky130_fd_sc_hd__buf_1
xselinv2 lsel2 0 0 vddd vddd selb2 sky130_fd_sc_hd__inv_1
vmember3 lsel3 0 pwl(0 0 70.2n 0 70.3n {vddd} 100.2n {vddd} 100.3n 0)
xselbuf3 lsel3 0 0 vddd vddd sel3 sky130_fd_sc_hd__buf_1
xselinv3 lsel3 0 0 vddd vddd selb3 sky130_fd_sc_hd__inv_1
vmember4 lsel4 0 pwl(0 0 70.2n 0 70.3n {vddd} 100.2n {vddd} 100.3n 0)
xselbuf4 lsel4 0 0 vddd vddd sel4 sky130_fd_sc_hd__buf_1
xselinv4 lsel4 0 0 vddd vddd selb4 sky130_fd_sc_hd__inv_1
vmember5 lsel5 0 pwl(0 0 70.2n 0 70.3n {vddd} 100.2n {vddd} 100.3n 0)
xselbuf5 lsel5 0 0 vddd vddd sel5 sky130_fd_sc_hd__buf_1
xselinv5 lsel5 0 0 vddd vddd selb5 sky130_fd_sc_hd__inv_1
vmember6 lsel6 0 pwl(0 0 70.2n 0 70.3n {vddd} 100.2n {vddd} 100.3n 0)
xselbuf6 lsel6 0 0 vddd vddd sel6 sky130_fd_sc_hd__buf_1
xselinv6 lsel6 0 0 vddd vddd selb6 sky130_fd_sc_hd__inv_1
vmember7 lsel7 0 pwl(0 0 100.2n 0 100.3n {vddd} 130.2n {vddd} 130.3n 0)
xselbuf7 lsel7 0 0 vddd vddd sel7 sky130_fd_sc_hd__buf_1
xselinv7 lsel7 0 0 vddd vddd selb7 sky130_fd_sc_hd__inv_1
vmember8 lsel8 0 pwl(0 0 100.2n 0 100.3n {vddd} 130.2n {vddd} 130.3n 0)
xselbuf8 lsel8 0 0 vddd vddd sel8 sky130_fd_sc_hd__buf_1
xselinv8 lsel8 0 0 vddd vddd selb8 sky130_fd_sc_hd__inv_1
vmember9 lsel9 0 pwl(0 0 100.2n 0 100.3n {vddd} 130.2n {vddd} 130.3n 0)
xselbuf9 lsel9 0 0 vddd vddd sel9 sky130_fd_sc_hd__buf_1
xselinv9 lsel9 0 0 vddd vddd selb9 sky130_fd_sc_hd__inv_1
vmember10 lsel10 0 pwl(0 0 100.2n 0 100.3n {vddd} 130.2n {vddd} 130.3n 0)
xselbuf10 lsel10 0 0 vddd vddd sel10 sky130_fd_sc_hd__buf_1
xselinv10 lsel10 0 0 vddd vddd selb10 sky130_fd_sc_hd__inv_1
vmember11 lsel11 0 pwl(0 0 130.2n 0 130.3n {vddd} 160.2n {vddd} 160.3n 0)
xselbuf11 lsel11 0 0 vddd vddd sel11 sky130_fd_sc_hd__buf_1
xselinv11 lsel11 0 0 vddd vddd selb11 sky130_fd_sc_hd__inv_1
vmember12 lsel12 0 pwl(0 0 130.2n 0 130.3n {vddd} 160.2n {vddd} 160.3n 0)
xselbuf12 lsel12 0 0 vddd vddd sel12 sky130_fd_sc_hd__buf_1
xselinv12 lsel12 0 0 vddd vddd selb12 sky130_fd_sc_hd__inv_1
vmember13 lsel13 0 pwl(0 0 130.2n 0 130.3n {vddd} 190.2n {vddd} 190.3n 0)
xselbuf13 lsel13 0 0 vddd vddd sel13 sky130_fd_sc_hd__buf_1
xselinv13 lsel13 0 0 vddd vddd selb13 sky130_fd_sc_hd__inv_1
vmember14 lsel14 0 pwl(0 0 130.2n 0 130.3n {vddd} 190.2n {vddd} 190.3n 0)
xselbuf14 lsel14 0 0 vddd vddd sel14 sky130_fd_sc_hd__buf_1
xselinv14 lsel14 0 0 vddd vddd selb14 sky130_fd_sc_hd__inv_1
vmember15 lsel15 0 pwl(0 0 160.2n 0 160.3n {vddd} 190.2n {vddd} 190.3n 0)
xselbuf15 lsel15 0 0 vddd vddd sel15 sky130_fd_sc_hd__buf_1
xselinv15 lsel15 0 0 vddd vddd selb15 sky130_fd_sc_hd__inv_1
vmemberl lsell 0 pwl(0 0 10.2n 0 10.3n {vddd} 70.2n {vddd} 70.3n 0)
xselbufl lsell 0 0 vddd vddd sell sky130_fd_sc_hd__buf_1
xselinvl lsell 0 0 vddd vddd selbl sky130_fd_sc_hd__inv_1
vmemberh lselh 0 pwl(0 0 160.2n 0 160.3n {vddd} 190.2n {vddd} 190.3n 0)
xselbufh lselh 0 0 vddd vddd selh sky130_fd_sc_hd__buf_1
xselinvh lselh 0 0 vddd vddd selbh sky130_fd_sc_hd__inv_1

* input selectors and preamplifiers
xinsel0 vtp vtn t1 t31 in0a in0b sel0 selb0 vdda 0 insel
xpreamp0 in0a in0b t1 t31 p0p p0n p0s1a p0s1b p0s2a p0s2b 0 vbp_bleed vdda 0 preamp
xinsel1 vtp vtn t3 t29 in1a in1b sel1 selb1 vdda 0 insel
xpreamp1 in1a in1b t3 t29 p1p p1n p1s1a p1s1b p1s2a p1s2b 0 vbp_bleed vdda 0 preamp
xinsel2 vtp vtn t5 t27 in2a in2b sel2 selb2 vdda 0 insel
xpreamp2 in2a in2b t5 t27 p2p p2n p2s1a p2s1b p2s2a p2s2b 0 vbp_bleed vdda 0 preamp
xinsel3 vtp vtn t7 t25 in3a in3b sel3 selb3 vdda 0 insel
xpreamp3 in3a in3b t7 t25 p3p p3n p3s1a p3s1b p3s2a p3s2b 0 vbp_bleed vdda 0 preamp
xinsel4 vtp vtn t9 t23 in4a in4b sel4 selb4 vdda 0 insel
xpreamp4 in4a in4b t9 t23 p4p p4n p4s1a p4s1b p4s2a p4s2b 0 vbp_bleed vdda 0 preamp
xinsel5 vtp vtn t11 t21 in5a in5b sel5 selb5 vdda 0 insel
xpreamp5 in5a in5b t11 t21 p5p p5n p5s1a p5s1b p5s2a p5s2b 0 vbp_bleed vdda 0 preamp
xinsel6 vtp vtn t13 t19 in6a in6b sel6 selb6 vdda 0 insel
xpreamp6 in6a in6b t13 t19 p6p p6n p6s1a p6s1b p6s2a p6s2b 0 vbp_bleed vdda 0 preamp
xinsel7 vtp vtn t15 t17 in7a in7b sel7 selb7 vdda 0 insel
xpreamp7 in7a in7b t15 t17 p7p p7n p7s1a p7s1b p7s2a p7s2b 0 vbp_bleed vdda 0 preamp
xinsel8 vtp vtn t17 t15 in8a in8b sel8 selb8 vdda 0 insel
xpreamp8 in8a in8b t17 t15 p8p p8n p8s1a p8s1b p8s2a p8s2b 0 vbp_bleed vdda 0 preamp
xinsel9 vtp vtn t19 t13 in9a in9b sel9 selb9 vdda 0 insel
xpreamp9 in9a in9b t19 t13 p9p p9n p9s1a p9s1b p9s2a p9s2b 0 vbp_bleed vdda 0 preamp
xinsel10 vtp vtn t21 t11 in10a in10b sel10 selb10 vdda 0 insel
xpreamp10 in10a in10b t21 t11 p10p p10n p10s1a p10s1b p10s2a p10s2b 0 vbp_bleed vdda 0 preamp
xinsel11 vtp vtn t23 t9 in11a in11b sel11 selb11 vdda 0 insel
xpreamp11 in11a in11b t23 t9 p11p p11n p11s1a p11s1b p11s2a p11s2b 0 vbp_bleed vdda 0 preamp
xinsel12 vtp vtn t25 t7 in12a in12b sel12 selb12 vdda 0 insel
xpreamp12 in12a in12b t25 t7 p12p p12n p12s1a p12s1b p12s2a p12s2b 0 vbp_bleed vdda 0 preamp
xinsel13 vtp vtn t27 t5 in13a in13b sel13 selb13 vdda 0 insel
xpreamp13 in13a in13b t27 t5 p13p p13n p13s1a p13s1b p13s2a p13s2b 0 vbp_bleed vdda 0 preamp
xinsel14 vtp vtn t29 t3 in14a in14b sel14 selb14 vdda 0 insel
xpreamp14 in14a in14b t29 t3 p14p p14n p14s1a p14s1b p14s2a p14s2b 0 vbp_bleed vdda 0 preamp
xinsel15 vtp vtn t31 t1 in15a in15b sel15 selb15 vdda 0 insel
xpreamp15 in15a in15b t31 t1 p15p p15n p15s1a p15s1b p15s2a p15s2b 0 vbp_bleed vdda 0 preamp
xinsell vtp vtn vrefl vrefh inla inlb sell selbl vdda 0 insel
xpreampl inla inlb vrefl vrefh plp pln pls1a pls1b pls2a pls2b 0 vbp_bleed vdda 0 preamp
xinselh vtp vtn vrefh vrefl inha inhb selh selbh vdda 0 insel
xpreamph inha inhb vrefh vrefl php phn phs1a phs1b phs2a phs2b 0 vbp_bleed vdda 0 preamp

* estimated wire loads, as in the top level
cw_vtp vtp 0 60f
cw_vtn vtn 0 60f
cw_t1 t1 0 20f
cw_t2 t2 0 20f
cw_t3 t3 0 20f
cw_t5 t5 0 20f
cw_t6 t6 0 20f
cw_t7 t7 0 20f
cw_t9 t9 0 20f
cw_t10 t10 0 20f
cw_t11 t11 0 20f
cw_t13 t13 0 20f
cw_t14 t14 0 20f
cw_t15 t15 0 20f
cw_t17 t17 0 20f
cw_t18 t18 0 20f
cw_t19 t19 0 20f
cw_t21 t21 0 20f
cw_t22 t22 0 20f
cw_t23 t23 0 20f
cw_t25 t25 0 20f
cw_t26 t26 0 20f
cw_t27 t27 0 20f
cw_t29 t29 0 20f
cw_t30 t30 0 20f
cw_t31 t31 0 20f

.control
set num_threads=1
save v(vtp) v(vtn) v(vrefh) v(vrefl) v(in0a) v(in0b) v(t1) v(t31) v(in1a) v(in1b) v(t3) v(t29) v(in2a) v(in2b) v(t5) v(t27) v(in3a) v(in3b) v(t7) v(t25) v(in4a) v(in4b) v(t9) v(t23) v(in5a) v(in5b) v(t11) v(t21) v(in6a) v(in6b) v(t13) v(t19) v(in7a) v(in7b) v(t15) v(t17) v(in8a) v(in8b) v(in9a) v(in9b) v(in10a) v(in10b) v(in11a) v(in11b) v(in12a) v(in12b) v(in13a) v(in13b) v(in14a) v(in14b) v(in15a) v(in15b) v(inla) v(inlb) v(inha) v(inhb)
tran 20p 190.2n

* member inputs against the tap nodes that their reference inputs share
let step = (v(vrefh) - v(vrefl))/32
let ea = 1000*abs(v(inla) - v(vrefl))
let eb = 1000*abs(v(inlb) - v(vrefh))
meas tran m0al max ea from=30.2n to=70.2n
meas tran m0bl max eb from=30.2n to=70.2n
let ea = 1000*abs(v(in0a) - v(t1))
let eb = 1000*abs(v(in0b) - v(t31))
meas tran m0a0 max ea from=30.2n to=70.2n
meas tran m0b0 max eb from=30.2n to=70.2n
let ea = 1000*abs(v(in1a) - v(t3))
let eb = 1000*abs(v(in1b) - v(t29))
meas tran m0a1 max ea from=30.2n to=70.2n
meas tran m0b1 max eb from=30.2n to=70.2n
let ea = 1000*abs(v(in2a) - v(t5))
let eb = 1000*abs(v(in2b) - v(t27))
meas tran m0a2 max ea from=30.2n to=70.2n
meas tran m0b2 max eb from=30.2n to=70.2n
let ea = 1000*abs(v(in3a) - v(t7))
let eb = 1000*abs(v(in3b) - v(t25))
meas tran m1a3 max ea from=90.2n to=100.2n
meas tran m1b3 max eb from=90.2n to=100.2n
let ea = 1000*abs(v(in4a) - v(t9))
let eb = 1000*abs(v(in4b) - v(t23))
meas tran m1a4 max ea from=90.2n to=100.2n
meas tran m1b4 max eb from=90.2n to=100.2n
let ea = 1000*abs(v(in5a) - v(t11))
let eb = 1000*abs(v(in5b) - v(t21))
meas tran m1a5 max ea from=90.2n to=100.2n
meas tran m1b5 max eb from=90.2n to=100.2n
let ea = 1000*abs(v(in6a) - v(t13))
let eb = 1000*abs(v(in6b) - v(t19))
meas tran m1a6 max ea from=90.2n to=100.2n
meas tran m1b6 max eb from=90.2n to=100.2n
let ea = 1000*abs(v(in7a) - v(t15))
let eb = 1000*abs(v(in7b) - v(t17))
meas tran m2a7 max ea from=120.2n to=130.2n
meas tran m2b7 max eb from=120.2n to=130.2n
let ea = 1000*abs(v(in8a) - v(t17))
let eb = 1000*abs(v(in8b) - v(t15))
meas tran m2a8 max ea from=120.2n to=130.2n
meas tran m2b8 max eb from=120.2n to=130.2n
let ea = 1000*abs(v(in9a) - v(t19))
let eb = 1000*abs(v(in9b) - v(t13))
meas tran m2a9 max ea from=120.2n to=130.2n
meas tran m2b9 max eb from=120.2n to=130.2n
let ea = 1000*abs(v(in10a) - v(t21))
let eb = 1000*abs(v(in10b) - v(t11))
meas tran m2a10 max ea from=120.2n to=130.2n
meas tran m2b10 max eb from=120.2n to=130.2n
let ea = 1000*abs(v(in11a) - v(t23))
let eb = 1000*abs(v(in11b) - v(t9))
meas tran m3a11 max ea from=150.2n to=160.2n
meas tran m3b11 max eb from=150.2n to=160.2n
let ea = 1000*abs(v(in12a) - v(t25))
let eb = 1000*abs(v(in12b) - v(t7))
meas tran m3a12 max ea from=150.2n to=160.2n
meas tran m3b12 max eb from=150.2n to=160.2n
let ea = 1000*abs(v(in13a) - v(t27))
let eb = 1000*abs(v(in13b) - v(t5))
meas tran m3a13 max ea from=150.2n to=160.2n
meas tran m3b13 max eb from=150.2n to=160.2n
let ea = 1000*abs(v(in14a) - v(t29))
let eb = 1000*abs(v(in14b) - v(t3))
meas tran m3a14 max ea from=150.2n to=160.2n
meas tran m3b14 max eb from=150.2n to=160.2n
let ea = 1000*abs(v(in13a) - v(t27))
let eb = 1000*abs(v(in13b) - v(t5))
meas tran m4a13 max ea from=180.2n to=190.2n
meas tran m4b13 max eb from=180.2n to=190.2n
let ea = 1000*abs(v(in14a) - v(t29))
let eb = 1000*abs(v(in14b) - v(t3))
meas tran m4a14 max ea from=180.2n to=190.2n
meas tran m4b14 max eb from=180.2n to=190.2n
let ea = 1000*abs(v(in15a) - v(t31))
let eb = 1000*abs(v(in15b) - v(t1))
meas tran m4a15 max ea from=180.2n to=190.2n
meas tran m4b15 max eb from=180.2n to=190.2n
let ea = 1000*abs(v(inha) - v(vrefh))
let eb = 1000*abs(v(inhb) - v(vrefl))
meas tran m4ah max ea from=180.2n to=190.2n
meas tran m4bh max eb from=180.2n to=190.2n

* parked bus against the ideal tap levels, 2 clocks after each change and
* 4 clocks after BUSY rises
let ep = 1000*abs(v(vtp) - v(vrefl) - 2*step)
let en = 1000*abs(v(vtn) - v(vrefl) - 30*step)
meas tran b0p max ep from=30.2n to=70.2n
meas tran b0n max en from=30.2n to=70.2n
let ebus = (ep + en + abs(ep - en))/2
meas tran park_last when ebus=0.625 cross=last from=10.2n to=70.2n
meas tran f0p max ep from=50.2n to=70.2n
meas tran f0n max en from=50.2n to=70.2n
let ep = 1000*abs(v(vtp) - v(vrefl) - 10*step)
let en = 1000*abs(v(vtn) - v(vrefl) - 22*step)
meas tran b1p max ep from=90.2n to=100.2n
meas tran b1n max en from=90.2n to=100.2n
let ep = 1000*abs(v(vtp) - v(vrefl) - 18*step)
let en = 1000*abs(v(vtn) - v(vrefl) - 14*step)
meas tran b2p max ep from=120.2n to=130.2n
meas tran b2n max en from=120.2n to=130.2n
let ep = 1000*abs(v(vtp) - v(vrefl) - 26*step)
let en = 1000*abs(v(vtn) - v(vrefl) - 6*step)
meas tran b3p max ep from=150.2n to=160.2n
meas tran b3n max en from=150.2n to=160.2n
let ep = 1000*abs(v(vtp) - v(vrefl) - 30*step)
let en = 1000*abs(v(vtn) - v(vrefl) - 2*step)
meas tran b4p max ep from=180.2n to=190.2n
meas tran b4n max en from=180.2n to=190.2n

let member_error_mv = 0
if m0al > member_error_mv
  let member_error_mv = m0al
end
if m0bl > member_error_mv
  let member_error_mv = m0bl
end
if m0a0 > member_error_mv
  let member_error_mv = m0a0
end
if m0b0 > member_error_mv
  let member_error_mv = m0b0
end
if m0a1 > member_error_mv
  let member_error_mv = m0a1
end
if m0b1 > member_error_mv
  let member_error_mv = m0b1
end
if m0a2 > member_error_mv
  let member_error_mv = m0a2
end
if m0b2 > member_error_mv
  let member_error_mv = m0b2
end
if m1a3 > member_error_mv
  let member_error_mv = m1a3
end
if m1b3 > member_error_mv
  let member_error_mv = m1b3
end
if m1a4 > member_error_mv
  let member_error_mv = m1a4
end
if m1b4 > member_error_mv
  let member_error_mv = m1b4
end
if m1a5 > member_error_mv
  let member_error_mv = m1a5
end
if m1b5 > member_error_mv
  let member_error_mv = m1b5
end
if m1a6 > member_error_mv
  let member_error_mv = m1a6
end
if m1b6 > member_error_mv
  let member_error_mv = m1b6
end
if m2a7 > member_error_mv
  let member_error_mv = m2a7
end
if m2b7 > member_error_mv
  let member_error_mv = m2b7
end
if m2a8 > member_error_mv
  let member_error_mv = m2a8
end
if m2b8 > member_error_mv
  let member_error_mv = m2b8
end
if m2a9 > member_error_mv
  let member_error_mv = m2a9
end
if m2b9 > member_error_mv
  let member_error_mv = m2b9
end
if m2a10 > member_error_mv
  let member_error_mv = m2a10
end
if m2b10 > member_error_mv
  let member_error_mv = m2b10
end
if m3a11 > member_error_mv
  let member_error_mv = m3a11
end
if m3b11 > member_error_mv
  let member_error_mv = m3b11
end
if m3a12 > member_error_mv
  let member_error_mv = m3a12
end
if m3b12 > member_error_mv
  let member_error_mv = m3b12
end
if m3a13 > member_error_mv
  let member_error_mv = m3a13
end
if m3b13 > member_error_mv
  let member_error_mv = m3b13
end
if m3a14 > member_error_mv
  let member_error_mv = m3a14
end
if m3b14 > member_error_mv
  let member_error_mv = m3b14
end
if m4a13 > member_error_mv
  let member_error_mv = m4a13
end
if m4b13 > member_error_mv
  let member_error_mv = m4b13
end
if m4a14 > member_error_mv
  let member_error_mv = m4a14
end
if m4b14 > member_error_mv
  let member_error_mv = m4b14
end
if m4a15 > member_error_mv
  let member_error_mv = m4a15
end
if m4b15 > member_error_mv
  let member_error_mv = m4b15
end
if m4ah > member_error_mv
  let member_error_mv = m4ah
end
if m4bh > member_error_mv
  let member_error_mv = m4bh
end
let park_error_mv = 0
if b0p > park_error_mv
  let park_error_mv = b0p
end
if b0n > park_error_mv
  let park_error_mv = b0n
end
if b1p > park_error_mv
  let park_error_mv = b1p
end
if b1n > park_error_mv
  let park_error_mv = b1n
end
if b2p > park_error_mv
  let park_error_mv = b2p
end
if b2n > park_error_mv
  let park_error_mv = b2n
end
if b3p > park_error_mv
  let park_error_mv = b3p
end
if b3n > park_error_mv
  let park_error_mv = b3n
end
if b4p > park_error_mv
  let park_error_mv = b4p
end
if b4n > park_error_mv
  let park_error_mv = b4n
end
let first_park_error_mv = f0p
if f0n > first_park_error_mv
  let first_park_error_mv = f0n
end
let first_park_ns = park_last*1e9 - 10.2
echo member_error_mv = $&member_error_mv
echo park_error_mv = $&park_error_mv
echo first_park_error_mv = $&first_park_error_mv
echo first_park_ns = $&first_park_ns
.endc
.end
