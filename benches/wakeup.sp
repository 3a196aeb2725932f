EDEFA wake-up bench: release from power-down at three DC inputs
* ============================================================================
* wakeup.sp  release to valid codes, mid-scale and both ends
* ============================================================================
.include spice/edefa.sp

* The last run stops CLK before PD rises and restarts it 60 ns after
* release, as a duty-cycled radio does.
.param vin=0 tpdrise=1n trelease=30n tclkstop=1 tresume=1

* supplies and references
vdda    vdda   0 {vdd}
vddd    vddd   0 {vddd}
vrefh   vrefh  0 1.2
vrefl   vrefl  0 0.8
vbias   vbias  0 {vdd}
ibias   vbias  ibias 20u

* DC input through 50 ohm per side
vinp    srcp   0 {0.3+vin/2}
vinn    srcn   0 {0.3-vin/2}
rsrcp   srcp   vinp 50
rsrcn   srcn   vinn 50

* clock through a kit driver, optionally held low around the release
vclk    clkrun 0 pulse(0 {vddd} 5n 100p 100p 4.9n 10n)
bclk    clkraw 0 v = (time < {tclkstop} || time > {tresume}) ? v(clkrun) : 0
xclkdrv clkraw 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_4
cclk    clk    0 20f

* controls: a reset pulse with its falling edge, power-down from tpdrise
* to trelease
vrst    rst_n  0 pwl(0 {vddd} 0.5n {vddd} 0.6n 0 2n 0 2.1n {vddd})
vpd     pd     0 pwl(0 0 {tpdrise} 0 {tpdrise+100p} {vddd} {trelease} {vddd} {trelease+100p} 0)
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
tran 50p 310n 0 0.2n
wrdata wake_mid.txt v(clk) v(pd) v(valid) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
alterparam vin=0.3875
reset
tran 50p 310n 0 0.2n
wrdata wake_top.txt v(clk) v(pd) v(valid) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
alterparam vin=-0.3875
reset
tran 50p 310n 0 0.2n
wrdata wake_bottom.txt v(clk) v(pd) v(valid) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
alterparam vin=0.2
alterparam tpdrise=280n
alterparam trelease=330n
alterparam tclkstop=260n
alterparam tresume=390n
reset
tran 50p 620n 0 0.2n
wrdata wake_stopped.txt v(clk) v(pd) v(valid) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
