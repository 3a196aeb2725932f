* ============================================================================
* comparator.sp  StrongARM fine comparator with set-reset latch
* ============================================================================
.subckt comparator inp inn stb q qb vdda vss

* clocked tail and input pair
xmtail tail  stb   vss   vss  sky130_fd_pr__nfet_01v8     w=8    l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ narrower lowers the pair's overdrive at ff_hot
xm1    xn    inp   tail  vss  sky130_fd_pr__nfet_01v8_lvt w=12   l=0.3  ad=3.48 as=3.48 pd=24.58 ps=24.58  $ larger area costs ring pole, 411 MHz at ss_cold
xm2    xp    inn   tail  vss  sky130_fd_pr__nfet_01v8_lvt w=12   l=0.3  ad=3.48 as=3.48 pd=24.58 ps=24.58  $ matched to xm1

* regenerative pair
xm3    on    op    xn    vss  sky130_fd_pr__nfet_01v8_lvt w=6    l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ Vt mismatch here dominated the offset at ff_hot
xm4    op    on    xp    vss  sky130_fd_pr__nfet_01v8_lvt w=6    l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ matched to xm3
xm5    on    op    vdda  vdda sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ larger raises the kickback
xm6    op    on    vdda  vdda sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ matched to xm5

* reset while stb is low
xm7    on    stb   vdda  vdda sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ full reset of the wider xm3 and xm4
xm8    op    stb   vdda  vdda sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ as xm7
xm9    xn    stb   vdda  vdda sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ as xm7
xm10   xp    stb   vdda  vdda sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ as xm7

* Buffer both outputs. The latch inputs load the StrongARM unequally
* depending on the stored state, which gave a hysteresis above 1 mV.
xm19   bufn  on    vdda  vdda sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ high threshold, trips early on a falling on
xm20   bufn  on    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58   $ small load on the latch node
xm21   setn  bufn  vdda  vdda sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ as xm19
xm22   setn  bufn  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ drives one latch gate
xm23   bufp  op    vdda  vdda sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ as xm19
xm24   bufp  op    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58   $ as xm20
xm25   setp  bufp  vdda  vdda sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ as xm21
xm26   setp  bufp  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ as xm22

* Drive q and qb directly from both buffers, with a weak keeper that holds
* the result through the reset phase. A NAND latch set q low only through
* qb, one gate later than q high, and missed 0.5 ns at ss_cold.
xm11   q     setn  vdda  vdda sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ sets q, about 5 fF of encoder input
xm13   q     bufp  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ clears q
xm15   qb    setp  vdda  vdda sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ as xm11
xm17   qb    bufn  vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ as xm13

* keeper
xm12   q     qb    vdda  vdda sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42  ps=1.42   $ weak, overdriven by xm11 and xm13
xm14   q     qb    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42  ps=1.42   $ as xm12
xm16   qb    q     vdda  vdda sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42  ps=1.42   $ as xm12
xm18   qb    q     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42  ps=1.42   $ as xm12

.ends comparator
