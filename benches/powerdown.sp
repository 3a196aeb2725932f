EDEFA power-down bench: VDDA current with PD high
* ============================================================================
* powerdown.sp  supply current in power-down, clock running then stopped
* ============================================================================
.include spice/edefa_analog.sp
.include spice/edefa.sp

.param tclk=10n

* supplies and references
vdda    vdda   0 {vdd}
vddd    vddd   0 {vddd}
vrefh   vrefh  0 1.2
vrefl   vrefl  0 0.8
* IBIAS from its own supply, so that it stays out of the VDDA figure
vbias   vbias  0 {vdd}
ibias   vbias  ibias 20u

* mid-scale input through 50 ohm per side
vinp    srcp   0 0.3
vinn    srcn   0 0.3
rsrcp   srcp   vinp 50
rsrcn   srcn   vinn 50

* clock through a kit driver, running to 400 ns, then stopped low
vclk    clkraw 0 pulse(0 {vddd} 5n 100p 100p 4.9n {tclk} 40)
xclkdrv clkraw 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_4
cclk    clk    0 20f

* controls: power-down from 50 ns
* RST_N falls once, so that the asynchronous reset sees its edge
vrst    rst_n  0 pwl(0 {vddd} 0.5n {vddd} 0.6n 0 12n 0 12.1n {vddd})
vpd     pd     0 pwl(0 0 50n 0 50.1n {vddd})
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
.tran 50p 660n 0 0.2n
.save i(vdda) v(valid) v(busy)

.control
run
meas tran idd_running avg i(vdda) from=150n to=350n
meas tran idd_stopped avg i(vdda) from=450n to=650n
meas tran valid_late max v(valid) from=60n to=650n
let idd_ua = -idd_running * 1e6
let idd_stopped_ua = -idd_stopped * 1e6
echo "idd_ua = $&idd_ua"
echo "idd_stopped_ua = $&idd_stopped_ua"
echo "valid_in_powerdown_v = $&valid_late"
rusage all
.endc
.end
