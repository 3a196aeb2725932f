* ============================================================================
* ladder.sp  32-segment reference ladder with tap decoupling
* ============================================================================
.subckt ladder vrefh vrefl t1 t2 t3 t5 t6 t7 t9 t10 t11 t13 t14 t15 t17 t18 t19 t21 t22 t23 t25 t26 t27 t29 t30 t31 vss

* string
xr0  vrefl t1    vss sky130_fd_pr__res_high_po_5p73 l=2.34   $ 200 ohm, wide for matching
xr1  t1    t2    vss sky130_fd_pr__res_high_po_5p73 l=2.34
xr2  t2    t3    vss sky130_fd_pr__res_high_po_5p73 l=2.34
xr3  t3    n4    vss sky130_fd_pr__res_high_po_5p73 l=2.34
xr4  n4    t5    vss sky130_fd_pr__res_high_po_5p73 l=2.34
xr5  t5    t6    vss sky130_fd_pr__res_high_po_5p73 l=2.34
xr6  t6    t7    vss sky130_fd_pr__res_high_po_5p73 l=2.34
xr7  t7    n8    vss sky130_fd_pr__res_high_po_5p73 l=2.34
xr8  n8    t9    vss sky130_fd_pr__res_high_po_5p73 l=2.34
xr9  t9    t10   vss sky130_fd_pr__res_high_po_5p73 l=2.34
xr10 t10   t11   vss sky130_fd_pr__res_high_po_5p73 l=2.34
xr11 t11   n12   vss sky130_fd_pr__res_high_po_5p73 l=2.34
xr12 n12   t13   vss sky130_fd_pr__res_high_po_5p73 l=2.34
xr13 t13   t14   vss sky130_fd_pr__res_high_po_5p73 l=2.34
xr14 t14   t15   vss sky130_fd_pr__res_high_po_5p73 l=2.34
xr15 t15   n16   vss sky130_fd_pr__res_high_po_5p73 l=2.34
xr16 n16   t17   vss sky130_fd_pr__res_high_po_5p73 l=2.34
xr17 t17   t18   vss sky130_fd_pr__res_high_po_5p73 l=2.34
xr18 t18   t19   vss sky130_fd_pr__res_high_po_5p73 l=2.34
xr19 t19   n20   vss sky130_fd_pr__res_high_po_5p73 l=2.34
xr20 n20   t21   vss sky130_fd_pr__res_high_po_5p73 l=2.34
xr21 t21   t22   vss sky130_fd_pr__res_high_po_5p73 l=2.34
xr22 t22   t23   vss sky130_fd_pr__res_high_po_5p73 l=2.34
xr23 t23   n24   vss sky130_fd_pr__res_high_po_5p73 l=2.34
xr24 n24   t25   vss sky130_fd_pr__res_high_po_5p73 l=2.34
xr25 t25   t26   vss sky130_fd_pr__res_high_po_5p73 l=2.34
xr26 t26   t27   vss sky130_fd_pr__res_high_po_5p73 l=2.34
xr27 t27   n28   vss sky130_fd_pr__res_high_po_5p73 l=2.34
xr28 n28   t29   vss sky130_fd_pr__res_high_po_5p73 l=2.34
xr29 t29   t30   vss sky130_fd_pr__res_high_po_5p73 l=2.34
xr30 t30   t31   vss sky130_fd_pr__res_high_po_5p73 l=2.34
xr31 t31   vrefh vss sky130_fd_pr__res_high_po_5p73 l=2.34

* decoupling of the preamplifier taps
xc1  t1   vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ 0.8 pF, holds a kick below 0.1 LSB
xc3  t3   vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc5  t5   vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc7  t7   vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc9  t9   vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc11 t11  vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc13 t13  vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc15 t15  vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc17 t17  vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc19 t19  vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc21 t21  vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc23 t23  vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc25 t25  vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc27 t27  vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc29 t29  vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xc31 t31  vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends ladder
