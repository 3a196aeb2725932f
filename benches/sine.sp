EDEFA sine bench: 128 samples near Nyquist at -0.56 dBFS
* ============================================================================
* sine.sp  whole converter on a coherent sine at typical
* ============================================================================
.include spice/edefa_analog.sp
.include spice/edefa.sp

.param fs=100e6 tclk={1/fs} fin={61/128*fs}
.param vcm=0.3 vpeak=0.1875 first=4 samples=128
.param tstop={(first+samples+3)*tclk}

* supplies and references
vdda    vdda   0 {vdd}
vddd    vddd   0 {vddd}
vrefh   vrefh  0 1.2
vrefl   vrefl  0 0.8
* IBIAS from its own supply, so that it stays out of the VDDA figure
vbias   vbias  0 {vdd}
ibias   vbias  ibias 20u

* input through 50 ohm per side
vinp    srcp   0 sin({vcm} {vpeak} {fin} 0 0 0)
vinn    srcn   0 sin({vcm} {-vpeak} {fin} 0 0 0)
rsrcp   srcp   vinp 50
rsrcn   srcn   vinn 50

* clock through a kit driver, 100 ps edges
vclk    clkraw 0 pulse(0 {vddd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
xclkdrv clkraw 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_4
cclk    clk    0 20f

* controls
* RST_N falls once, so that the asynchronous reset sees its edge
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

.options method=gear klu xtrtol=7
.tran 50p {tstop} 0 0.2n
.save v(clk) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid) i(vdda)

.control
run
wrdata sine_codes.txt v(clk) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(vdda)
rusage all
.endc
.end
