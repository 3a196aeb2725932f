EDEFA wake-up bench: release from a long power-down
* ============================================================================
* wakeup.sp  release to valid codes, mid-scale and both ends
* ============================================================================
.include spice/edefa_analog.sp
.include spice/edefa.sp

* Each run starts from the operating point with PD high, the state that a
* sleep of any length ends in, so every switched line starts at its
* power-down level. The first run releases with CLK running while the input
* steps through mid-scale and 1 LSB inside both ends on successive samples.
* The second keeps CLK stopped through the release and restarts it 60 ns
* later, as a duty-cycled radio does.
.param step=0.3875 level=0 trelease=40n tclkstop=1 tresume=1

* supplies and references
vdda    vdda   0 {vdd}
vddd    vddd   0 {vddd}
vrefh   vrefh  0 1.2
vrefl   vrefl  0 0.8
vbias   vbias  0 {vdd}
ibias   vbias  ibias 20u

* input through 50 ohm per side, changed while the T/H holds
vcmp    cmp    0 {0.3+level/2}
vupp    upp    cmp  pulse(0 {step/2} 6n 100p 100p 9.9n 30n)
vdnp    srcp   upp  pulse(0 {-step/2} 16n 100p 100p 9.9n 30n)
vcmn    cmn    0 {0.3-level/2}
vupn    upn    cmn  pulse(0 {-step/2} 6n 100p 100p 9.9n 30n)
vdnn    srcn   upn  pulse(0 {step/2} 16n 100p 100p 9.9n 30n)
rsrcp   srcp   vinp 50
rsrcn   srcn   vinn 50

* clock through a kit driver, optionally held low around the release
vclk    clkrun 0 pulse(0 {vddd} 5n 100p 100p 4.9n 10n)
bclk    clkraw 0 v = (time < {tclkstop} || time > {tresume}) ? v(clkrun) : 0
xclkdrv clkraw 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_4
cclk    clk    0 20f

* controls: power-down from the start, a reset pulse inside it
vrst    rst_n  0 pwl(0 {vddd} 0.5n {vddd} 0.6n 0 2n 0 2.1n {vddd})
vpd     pd     0 pwl(0 {vddd} {trelease} {vddd} {trelease+100p} 0)
vcal    cal    0 0

xdut vinp vinn vrefh vrefl ibias clk rst_n pd cal code5 code4 code3 code2 code1 code0
+ valid busy vdda vddd 0 edefa

ccode5 code5 0 10f
ccode4 code4 0 10f
ccode3 code3 0 10f
ccode2 code2 0 10f
ccode1 code1 0 10f
ccode0 code0 0 10f
cvalid valid 0 10f
cbusy  busy  0 10f

.options method=gear klu xtrtol=7
.save v(clk) v(pd) v(valid) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
tran 50p 460n 0 0.2n
rusage all
wrdata wake_steps.txt v(clk) v(pd) v(valid) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
alterparam step=0
alterparam level=0.2
alterparam tclkstop=0
alterparam tresume=100n
reset
tran 50p 460n 0 0.2n
rusage all
wrdata wake_stopped.txt v(clk) v(pd) v(valid) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
