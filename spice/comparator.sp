* ============================================================================
* comparator.sp  StrongARM fine comparator with set-reset latch
* ============================================================================
.subckt comparator inp inn stb q qb vdda vss

* clocked tail and input pair
xmtail tail  stb   vss   vss  sky130_fd_pr__nfet_01v8     w=12  l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ sets the 0.5 ns decision at ss_cold
xm1    xn    inp   tail  vss  sky130_fd_pr__nfet_01v8_lvt w=8   l=0.3  ad=2.32 as=2.32 pd=16.58 ps=16.58  $ area for 4 mV offset sigma
xm2    xp    inn   tail  vss  sky130_fd_pr__nfet_01v8_lvt w=8   l=0.3  ad=2.32 as=2.32 pd=16.58 ps=16.58


* regenerative pair
xm3    on    op    xn    vss  sky130_fd_pr__nfet_01v8_lvt w=2   l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xm4    op    on    xp    vss  sky130_fd_pr__nfet_01v8_lvt w=2   l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xm5    on    op    vdda  vdda sky130_fd_pr__pfet_01v8     w=2   l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xm6    op    on    vdda  vdda sky130_fd_pr__pfet_01v8     w=2   l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58

* reset to VDDA while stb is low
xm7    on    stb   vdda  vdda sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm8    op    stb   vdda  vdda sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm9    xn    stb   vdda  vdda sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm10   xp    stb   vdda  vdda sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58

* buffers, so that the latch state never loads the two sides unequally
xm19   bufn    on    vdda  vdda sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm20   bufn    on    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
xm21   setn    bufn    vdda  vdda sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm22   setn    bufn    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
xm23   bufp    op    vdda  vdda sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm24   bufp    op    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58
xm25   setp    bufp    vdda  vdda sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm26   setp    bufp    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58

* NAND set-reset latch, q set by on falling
xm11   q     setn    vdda  vdda sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm12   q     qb    vdda  vdda sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm13   q     setn    n1    vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm14   n1    qb    vss   vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm15   qb    setp    vdda  vdda sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm16   qb    q     vdda  vdda sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm17   qb    setp    n2    vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm18   n2    q     vss   vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58

.ends comparator
