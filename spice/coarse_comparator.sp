* ============================================================================
* coarse_comparator.sp  two-pair StrongARM coarse comparator
* ============================================================================
.subckt coarse_comparator ap an bp bn stb q qb vdda vss

* clocked tail and the two input pairs, drains in parallel
xmtail tail  stb   vss   vss  sky130_fd_pr__nfet_01v8     w=4   l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ inputs sit near VDDA - 0.3 V, so a small tail is fast
xm1a   xn    ap    tail  vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ small load on the preamplifier outputs
xm1b   xn    bp    tail  vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm2a   xp    an    tail  vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm2b   xp    bn    tail  vss  sky130_fd_pr__nfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58

* regenerative pair
xm3    on    op    xn    vss  sky130_fd_pr__nfet_01v8     w=2   l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xm4    op    on    xp    vss  sky130_fd_pr__nfet_01v8     w=2   l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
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

.ends coarse_comparator
