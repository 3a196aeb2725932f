* ============================================================================
* insel.sp  preamplifier input selector, bus or own taps
* ============================================================================
.subckt insel vtp vtn ta tb ina inb sel selb vdda vss

* bus side, on in conversion
* The bus swings 0.55 to 1.45 V over corners, where the NMOS is off at
* the top when slow and cold, so the PMOS carries the upper half alone.
xnbp vtp selb ina vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbp vtp sel  ina vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 4 kohm at 0.9 V when slow and cold
xnbn vtn selb inb vss  sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbn vtn sel  inb vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* tap side, on for a member of the group under trim
xntp ta sel  ina vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xptp ta selb ina vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntn tb sel  inb vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xptn tb selb inb vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends insel
