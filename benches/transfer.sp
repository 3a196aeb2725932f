EDEFA transfer bench: slow ramps and held inputs at both ends of the range
* ============================================================================
* transfer.sp  end transitions and over-range codes
* ============================================================================
.include spice/edefa.sp

.param fs=100e6 tclk={1/fs} vcm=0.3
.param step=3.125m far=0.6 near=0.425
.param tstop={75*tclk}

* ramp and hold corners of the differential input
.param t7={7.5*tclk} t38={38.5*tclk} t68={68.5*tclk}
.param tjump={38*tclk} tfar={70*tclk} tnear={6*tclk}
.param vhighstart={near-30*step}

* supplies and references
vdda    vdda   0 {vdd}
vddd    vddd   0 {vddd}
vrefh   vrefh  0 1.2
vrefl   vrefl  0 0.8
vbias   vbias  0 {vdd}
ibias   vbias  ibias 20u

* differential input through 50 ohm per side
* Sampling edge n lies at (n + 0.5) tclk. The input jumps only at falling
* edges, and the ramps rise 3.125 mV a clock, four samples an LSB.
*   edges 0 to 5     -600 mV
*   edges 6 and 7    -425 mV
*   edges 8 to 37    -421.875 to -331.25 mV
*   edges 38 to 67   331.25 to 421.875 mV
*   edges 68 and 69  425 mV
*   edges 70 and 71  600 mV
vinp    srcp   0 pwl(0 {vcm-far/2} {tnear} {vcm-far/2} {tnear+100p} {vcm-near/2}
+ {t7} {vcm-near/2} {tjump} {vcm+(-near+step*(tjump-t7)/tclk)/2}
+ {tjump+100p} {vcm+(vhighstart+step*(tjump+100p-t38)/tclk)/2}
+ {t68} {vcm+near/2} {tfar} {vcm+near/2} {tfar+100p} {vcm+far/2})
vinn    srcn   0 pwl(0 {vcm+far/2} {tnear} {vcm+far/2} {tnear+100p} {vcm+near/2}
+ {t7} {vcm+near/2} {tjump} {vcm-(-near+step*(tjump-t7)/tclk)/2}
+ {tjump+100p} {vcm-(vhighstart+step*(tjump+100p-t38)/tclk)/2}
+ {t68} {vcm-near/2} {tfar} {vcm-near/2} {tfar+100p} {vcm-far/2})
rsrcp   srcp   vinp 50
rsrcn   srcn   vinn 50

* clock through a kit driver, 100 ps edges
vclk    clkraw 0 pulse(0 {vddd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
xclkdrv clkraw 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_4
cclk    clk    0 20f

* controls, with one falling edge of RST_N for the asynchronous reset
vrst    rst_n  0 pwl(0 {vddd} 0.5n {vddd} 0.6n 0 {1.2*tclk} 0 {1.2*tclk+100p} {vddd})
vpd     pd     0 0
vcal    cal    0 0

xdut vinp vinn vrefh vrefl ibias clk rst_n pd cal code5 code4 code3 code2 code1 code0
+ valid busy vdda vddd 0 edefa

* output pins loaded as by the next stage
ccode5 code5 0 10f
ccode4 code4 0 10f
ccode3 code3 0 10f
ccode2 code2 0 10f
ccode1 code1 0 10f
ccode0 code0 0 10f
cvalid valid 0 10f
cbusy  busy  0 10f

* KLU and the full truncation tolerance halve the cost of the whole
* converter with its codes unchanged. KLU would break .noise, so they
* stay in this deck.
.options method=gear klu xtrtol=7
.tran 50p {tstop} 0 0.2n
.save v(clk) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(vinp) v(vinn) v(xdut.vtp) v(xdut.vtn)

.control
run
rusage all
wrdata transfer_codes.txt v(clk) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(vinp) v(vinn) v(xdut.vtp) v(xdut.vtn)
.endc
.end
