EDEFA transfer bench: every code, from ramps over the ends, a walk and held inputs
* ============================================================================
* transfer.sp  end transitions, middle codes and over-range codes
* ============================================================================
.include spice/edefa_analog.sp
.include spice/edefa.sp

.param fs=100e6 tclk={1/fs} vcm=0.3
.param step=3.125m far=0.6 near=0.425
.param tstop={129*tclk}

* ramp and hold corners of the differential input
.param tlow={7.5*tclk} thigh={92.5*tclk} tend={122.5*tclk}
.param tnear={6*tclk} tfar={124*tclk}
.param vhighstart={near-30*step}

* middle walk, one held sample at the centre of each code 5 to 58
* The centres lie on the ideal line scaled by the T/H gain at tt (0.971).
* A corner whose gain differs by 1% moves the outermost ones 0.27 LSB.
.param lsb=12.5m thgain=0.97
.func centre(code) {(lsb*(code+0.5)-0.4)/thgain}
.func walk(code) {(33+code)*tclk}

* supplies and references
vdda    vdda   0 {vdd}
vddd    vddd   0 {vddd}
vrefh   vrefh  0 1.2
vrefl   vrefl  0 0.8
vbias   vbias  0 {vdd}
ibias   vbias  ibias 20u

* differential input through 50 ohm per side
* Sampling edge n lies at (n + 0.5) tclk. The input jumps only at falling
* edges, the ramps rise 3.125 mV a clock (four samples an LSB), and the
* walk rises one code a clock.
*   edges 0 to 5       -600 mV
*   edges 6 and 7      -425 mV
*   edges 8 to 37      -421.875 to -331.25 mV
*   edges 38 to 91     centres of codes 5 to 58
*   edges 92 to 121    331.25 to 421.875 mV
*   edges 122 and 123  425 mV
*   edges 124 and 125  600 mV
vinp    srcp   0 pwl(0 {vcm-far/2} {tnear} {vcm-far/2} {tnear+100p} {vcm-near/2}
+ {tlow} {vcm-near/2} {walk(5)} {vcm+(-near+step*(walk(5)-tlow)/tclk)/2}
+ {walk(5)+100p} {vcm+centre(5)/2}
+ {walk(6)} {vcm+centre(5)/2} {walk(6)+100p} {vcm+centre(6)/2}
+ {walk(7)} {vcm+centre(6)/2} {walk(7)+100p} {vcm+centre(7)/2}
+ {walk(8)} {vcm+centre(7)/2} {walk(8)+100p} {vcm+centre(8)/2}
+ {walk(9)} {vcm+centre(8)/2} {walk(9)+100p} {vcm+centre(9)/2}
+ {walk(10)} {vcm+centre(9)/2} {walk(10)+100p} {vcm+centre(10)/2}
+ {walk(11)} {vcm+centre(10)/2} {walk(11)+100p} {vcm+centre(11)/2}
+ {walk(12)} {vcm+centre(11)/2} {walk(12)+100p} {vcm+centre(12)/2}
+ {walk(13)} {vcm+centre(12)/2} {walk(13)+100p} {vcm+centre(13)/2}
+ {walk(14)} {vcm+centre(13)/2} {walk(14)+100p} {vcm+centre(14)/2}
+ {walk(15)} {vcm+centre(14)/2} {walk(15)+100p} {vcm+centre(15)/2}
+ {walk(16)} {vcm+centre(15)/2} {walk(16)+100p} {vcm+centre(16)/2}
+ {walk(17)} {vcm+centre(16)/2} {walk(17)+100p} {vcm+centre(17)/2}
+ {walk(18)} {vcm+centre(17)/2} {walk(18)+100p} {vcm+centre(18)/2}
+ {walk(19)} {vcm+centre(18)/2} {walk(19)+100p} {vcm+centre(19)/2}
+ {walk(20)} {vcm+centre(19)/2} {walk(20)+100p} {vcm+centre(20)/2}
+ {walk(21)} {vcm+centre(20)/2} {walk(21)+100p} {vcm+centre(21)/2}
+ {walk(22)} {vcm+centre(21)/2} {walk(22)+100p} {vcm+centre(22)/2}
+ {walk(23)} {vcm+centre(22)/2} {walk(23)+100p} {vcm+centre(23)/2}
+ {walk(24)} {vcm+centre(23)/2} {walk(24)+100p} {vcm+centre(24)/2}
+ {walk(25)} {vcm+centre(24)/2} {walk(25)+100p} {vcm+centre(25)/2}
+ {walk(26)} {vcm+centre(25)/2} {walk(26)+100p} {vcm+centre(26)/2}
+ {walk(27)} {vcm+centre(26)/2} {walk(27)+100p} {vcm+centre(27)/2}
+ {walk(28)} {vcm+centre(27)/2} {walk(28)+100p} {vcm+centre(28)/2}
+ {walk(29)} {vcm+centre(28)/2} {walk(29)+100p} {vcm+centre(29)/2}
+ {walk(30)} {vcm+centre(29)/2} {walk(30)+100p} {vcm+centre(30)/2}
+ {walk(31)} {vcm+centre(30)/2} {walk(31)+100p} {vcm+centre(31)/2}
+ {walk(32)} {vcm+centre(31)/2} {walk(32)+100p} {vcm+centre(32)/2}
+ {walk(33)} {vcm+centre(32)/2} {walk(33)+100p} {vcm+centre(33)/2}
+ {walk(34)} {vcm+centre(33)/2} {walk(34)+100p} {vcm+centre(34)/2}
+ {walk(35)} {vcm+centre(34)/2} {walk(35)+100p} {vcm+centre(35)/2}
+ {walk(36)} {vcm+centre(35)/2} {walk(36)+100p} {vcm+centre(36)/2}
+ {walk(37)} {vcm+centre(36)/2} {walk(37)+100p} {vcm+centre(37)/2}
+ {walk(38)} {vcm+centre(37)/2} {walk(38)+100p} {vcm+centre(38)/2}
+ {walk(39)} {vcm+centre(38)/2} {walk(39)+100p} {vcm+centre(39)/2}
+ {walk(40)} {vcm+centre(39)/2} {walk(40)+100p} {vcm+centre(40)/2}
+ {walk(41)} {vcm+centre(40)/2} {walk(41)+100p} {vcm+centre(41)/2}
+ {walk(42)} {vcm+centre(41)/2} {walk(42)+100p} {vcm+centre(42)/2}
+ {walk(43)} {vcm+centre(42)/2} {walk(43)+100p} {vcm+centre(43)/2}
+ {walk(44)} {vcm+centre(43)/2} {walk(44)+100p} {vcm+centre(44)/2}
+ {walk(45)} {vcm+centre(44)/2} {walk(45)+100p} {vcm+centre(45)/2}
+ {walk(46)} {vcm+centre(45)/2} {walk(46)+100p} {vcm+centre(46)/2}
+ {walk(47)} {vcm+centre(46)/2} {walk(47)+100p} {vcm+centre(47)/2}
+ {walk(48)} {vcm+centre(47)/2} {walk(48)+100p} {vcm+centre(48)/2}
+ {walk(49)} {vcm+centre(48)/2} {walk(49)+100p} {vcm+centre(49)/2}
+ {walk(50)} {vcm+centre(49)/2} {walk(50)+100p} {vcm+centre(50)/2}
+ {walk(51)} {vcm+centre(50)/2} {walk(51)+100p} {vcm+centre(51)/2}
+ {walk(52)} {vcm+centre(51)/2} {walk(52)+100p} {vcm+centre(52)/2}
+ {walk(53)} {vcm+centre(52)/2} {walk(53)+100p} {vcm+centre(53)/2}
+ {walk(54)} {vcm+centre(53)/2} {walk(54)+100p} {vcm+centre(54)/2}
+ {walk(55)} {vcm+centre(54)/2} {walk(55)+100p} {vcm+centre(55)/2}
+ {walk(56)} {vcm+centre(55)/2} {walk(56)+100p} {vcm+centre(56)/2}
+ {walk(57)} {vcm+centre(56)/2} {walk(57)+100p} {vcm+centre(57)/2}
+ {walk(58)} {vcm+centre(57)/2} {walk(58)+100p} {vcm+centre(58)/2}
+ {walk(59)} {vcm+centre(58)/2}
+ {walk(59)+100p} {vcm+(vhighstart+step*(walk(59)+100p-thigh)/tclk)/2}
+ {tend} {vcm+near/2} {tfar} {vcm+near/2} {tfar+100p} {vcm+far/2})
vinn    srcn   0 pwl(0 {vcm+far/2} {tnear} {vcm+far/2} {tnear+100p} {vcm+near/2}
+ {tlow} {vcm+near/2} {walk(5)} {vcm-(-near+step*(walk(5)-tlow)/tclk)/2}
+ {walk(5)+100p} {vcm-centre(5)/2}
+ {walk(6)} {vcm-centre(5)/2} {walk(6)+100p} {vcm-centre(6)/2}
+ {walk(7)} {vcm-centre(6)/2} {walk(7)+100p} {vcm-centre(7)/2}
+ {walk(8)} {vcm-centre(7)/2} {walk(8)+100p} {vcm-centre(8)/2}
+ {walk(9)} {vcm-centre(8)/2} {walk(9)+100p} {vcm-centre(9)/2}
+ {walk(10)} {vcm-centre(9)/2} {walk(10)+100p} {vcm-centre(10)/2}
+ {walk(11)} {vcm-centre(10)/2} {walk(11)+100p} {vcm-centre(11)/2}
+ {walk(12)} {vcm-centre(11)/2} {walk(12)+100p} {vcm-centre(12)/2}
+ {walk(13)} {vcm-centre(12)/2} {walk(13)+100p} {vcm-centre(13)/2}
+ {walk(14)} {vcm-centre(13)/2} {walk(14)+100p} {vcm-centre(14)/2}
+ {walk(15)} {vcm-centre(14)/2} {walk(15)+100p} {vcm-centre(15)/2}
+ {walk(16)} {vcm-centre(15)/2} {walk(16)+100p} {vcm-centre(16)/2}
+ {walk(17)} {vcm-centre(16)/2} {walk(17)+100p} {vcm-centre(17)/2}
+ {walk(18)} {vcm-centre(17)/2} {walk(18)+100p} {vcm-centre(18)/2}
+ {walk(19)} {vcm-centre(18)/2} {walk(19)+100p} {vcm-centre(19)/2}
+ {walk(20)} {vcm-centre(19)/2} {walk(20)+100p} {vcm-centre(20)/2}
+ {walk(21)} {vcm-centre(20)/2} {walk(21)+100p} {vcm-centre(21)/2}
+ {walk(22)} {vcm-centre(21)/2} {walk(22)+100p} {vcm-centre(22)/2}
+ {walk(23)} {vcm-centre(22)/2} {walk(23)+100p} {vcm-centre(23)/2}
+ {walk(24)} {vcm-centre(23)/2} {walk(24)+100p} {vcm-centre(24)/2}
+ {walk(25)} {vcm-centre(24)/2} {walk(25)+100p} {vcm-centre(25)/2}
+ {walk(26)} {vcm-centre(25)/2} {walk(26)+100p} {vcm-centre(26)/2}
+ {walk(27)} {vcm-centre(26)/2} {walk(27)+100p} {vcm-centre(27)/2}
+ {walk(28)} {vcm-centre(27)/2} {walk(28)+100p} {vcm-centre(28)/2}
+ {walk(29)} {vcm-centre(28)/2} {walk(29)+100p} {vcm-centre(29)/2}
+ {walk(30)} {vcm-centre(29)/2} {walk(30)+100p} {vcm-centre(30)/2}
+ {walk(31)} {vcm-centre(30)/2} {walk(31)+100p} {vcm-centre(31)/2}
+ {walk(32)} {vcm-centre(31)/2} {walk(32)+100p} {vcm-centre(32)/2}
+ {walk(33)} {vcm-centre(32)/2} {walk(33)+100p} {vcm-centre(33)/2}
+ {walk(34)} {vcm-centre(33)/2} {walk(34)+100p} {vcm-centre(34)/2}
+ {walk(35)} {vcm-centre(34)/2} {walk(35)+100p} {vcm-centre(35)/2}
+ {walk(36)} {vcm-centre(35)/2} {walk(36)+100p} {vcm-centre(36)/2}
+ {walk(37)} {vcm-centre(36)/2} {walk(37)+100p} {vcm-centre(37)/2}
+ {walk(38)} {vcm-centre(37)/2} {walk(38)+100p} {vcm-centre(38)/2}
+ {walk(39)} {vcm-centre(38)/2} {walk(39)+100p} {vcm-centre(39)/2}
+ {walk(40)} {vcm-centre(39)/2} {walk(40)+100p} {vcm-centre(40)/2}
+ {walk(41)} {vcm-centre(40)/2} {walk(41)+100p} {vcm-centre(41)/2}
+ {walk(42)} {vcm-centre(41)/2} {walk(42)+100p} {vcm-centre(42)/2}
+ {walk(43)} {vcm-centre(42)/2} {walk(43)+100p} {vcm-centre(43)/2}
+ {walk(44)} {vcm-centre(43)/2} {walk(44)+100p} {vcm-centre(44)/2}
+ {walk(45)} {vcm-centre(44)/2} {walk(45)+100p} {vcm-centre(45)/2}
+ {walk(46)} {vcm-centre(45)/2} {walk(46)+100p} {vcm-centre(46)/2}
+ {walk(47)} {vcm-centre(46)/2} {walk(47)+100p} {vcm-centre(47)/2}
+ {walk(48)} {vcm-centre(47)/2} {walk(48)+100p} {vcm-centre(48)/2}
+ {walk(49)} {vcm-centre(48)/2} {walk(49)+100p} {vcm-centre(49)/2}
+ {walk(50)} {vcm-centre(49)/2} {walk(50)+100p} {vcm-centre(50)/2}
+ {walk(51)} {vcm-centre(50)/2} {walk(51)+100p} {vcm-centre(51)/2}
+ {walk(52)} {vcm-centre(51)/2} {walk(52)+100p} {vcm-centre(52)/2}
+ {walk(53)} {vcm-centre(52)/2} {walk(53)+100p} {vcm-centre(53)/2}
+ {walk(54)} {vcm-centre(53)/2} {walk(54)+100p} {vcm-centre(54)/2}
+ {walk(55)} {vcm-centre(54)/2} {walk(55)+100p} {vcm-centre(55)/2}
+ {walk(56)} {vcm-centre(55)/2} {walk(56)+100p} {vcm-centre(56)/2}
+ {walk(57)} {vcm-centre(56)/2} {walk(57)+100p} {vcm-centre(57)/2}
+ {walk(58)} {vcm-centre(57)/2} {walk(58)+100p} {vcm-centre(58)/2}
+ {walk(59)} {vcm-centre(58)/2}
+ {walk(59)+100p} {vcm-(vhighstart+step*(walk(59)+100p-thigh)/tclk)/2}
+ {tend} {vcm-near/2} {tfar} {vcm-near/2} {tfar+100p} {vcm-far/2})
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
+ v(vinp) v(vinn) v(xdut.xanalog.vtp) v(xdut.xanalog.vtn)

.control
run
rusage all
wrdata transfer_codes.txt v(clk) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(vinp) v(vinn) v(xdut.xanalog.vtp) v(xdut.xanalog.vtn)
.endc
.end
