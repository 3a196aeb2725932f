* ============================================================================
* coarse_comparator.sp  two-pair StrongARM coarse comparator
* ============================================================================
.subckt coarse_comparator ap an bp bn stb q qb vdda vss

* clocked tail and two input pairs, drains in parallel
xmtail tail  stb   vss   vss  sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ inputs sit near VDDA - 0.3 V, so a small tail is fast
xm1a   xn    ap    tail  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ light load on the preamplifier outputs
xm1b   xn    bp    tail  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ as xm1a
xm2a   xp    an    tail  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ as xm1a
xm2b   xp    bn    tail  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ as xm1a

* regenerative pair
xm3    on    op    xn    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ balanced with the pmos pair
xm4    op    on    xp    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ matched to xm3
xm5    on    op    vdda  vdda sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ larger raises the kickback
xm6    op    on    vdda  vdda sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ matched to xm5

* reset while stb is low
xm7    on    stb   vdda  vdda sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ resets within the 5 ns low phase
xm8    op    stb   vdda  vdda sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ as xm7
xm9    xn    stb   vdda  vdda sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ as xm7
xm10   xp    stb   vdda  vdda sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ as xm7

* Buffer both outputs. The latch inputs load the StrongARM unequally
* depending on the stored state, which gave a hysteresis above 1 mV.
xm19   bufn  on    vdda  vdda sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ small load on the latch node
xm20   bufn  on    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58   $ as xm19
xm21   setn  bufn  vdda  vdda sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ drives one NAND input
xm22   setn  bufn  vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58   $ as xm21
xm23   bufp  op    vdda  vdda sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ as xm19
xm24   bufp  op    vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58   $ as xm19
xm25   setp  bufp  vdda  vdda sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ as xm21
xm26   setp  bufp  vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58  ps=1.58   $ as xm21

* NAND set-reset latch, q set by on falling
xm11   q     setn  vdda  vdda sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ drives about 5 fF of encoder input
xm12   q     qb    vdda  vdda sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ as xm11
xm13   q     setn  n1    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ as xm11
xm14   n1    qb    vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ as xm11
xm15   qb    setp  vdda  vdda sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ as xm11
xm16   qb    q     vdda  vdda sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ as xm11
xm17   qb    setp  n2    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ as xm11
xm18   n2    q     vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ as xm11

.ends coarse_comparator
