EDEFA start-up bench: trim DAC gate line after power-up with PD low
* ============================================================================
* startup.sp  DAC gate line settling after power-up
* ============================================================================
.include spice/edefa_analog.sp
.include spice/edefa.sp

* Supplies, references, IBIAS and the input all rise from zero in 20 ns
* with PD low, and the transient starts with every node at zero. The
* operating point, taken first, gives the line's level. CLK stays low,
* because the line's charge comes from the DAC reference alone and the
* 4,000 clocks of the run would cost hours.
.param tramp=20n tstop=40u

* supplies and references
vdda    vdda   0 dc {vdd}  pwl(0 0 {tramp} {vdd})
vddd    vddd   0 dc {vddd} pwl(0 0 {tramp} {vddd})
vrefhs  refh   0 dc 1.2    pwl(0 0 {tramp} 1.2)
vrefls  refl   0 dc 0.8    pwl(0 0 {tramp} 0.8)
rrefh   refh   vrefh 5
rrefl   refl   vrefl 5
vbias   vbias  0 dc {vdd}  pwl(0 0 {tramp} {vdd})
ibias   vbias  ibias dc 20u pwl(0 0 {tramp} 20u)

* mid-scale input through 50 ohm per side
vinp    srcp   0 dc 0.3 pwl(0 0 {tramp} 0.3)
vinn    srcn   0 dc 0.3 pwl(0 0 {tramp} 0.3)
rsrcp   srcp   vinp 50
rsrcn   srcn   vinn 50

* clock driver held low
vclk    clkraw 0 0
xclkdrv clkraw 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_4
cclk    clk    0 20f

* controls: reset released at 40 ns, PD low throughout
vrst    rst_n  0 dc {vddd} pwl(0 0 40n 0 40.1n {vddd})
vpd     pd     0 0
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
.tran 10n {tstop} 0 50n uic
.save v(xdut.xanalog.vdac)

.control
op
let line_op = v(xdut.xanalog.vdac)
print line_op > startup_op.txt
run
wrdata startup_line.txt v(xdut.xanalog.vdac)
rusage all
.endc
.end
