* ============================================================================
* buspark.sp  bus parking on a tap pair during the search
* ============================================================================
.subckt buspark vtp vtn t2 t6 t10 t14 t18 t22 t26 t30 park0 park1 park2 park3 park4
+ parkb0 parkb1 parkb2 parkb3 parkb4 vdda vss

* group 0, (t2, t30)
xn0p t2  park0  vtp vss  sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp0p t2  parkb0 vtp vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8  as=5.8  pd=40.58 ps=40.58
xn0n t30 park0  vtn vss  sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp0n t30 parkb0 vtn vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8  as=5.8  pd=40.58 ps=40.58

* group 1, (t10, t22)
xn1p t10 park1  vtp vss  sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp1p t10 parkb1 vtp vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8  as=5.8  pd=40.58 ps=40.58
xn1n t22 park1  vtn vss  sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp1n t22 parkb1 vtn vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8  as=5.8  pd=40.58 ps=40.58

* group 2, (t18, t14)
xn2p t18 park2  vtp vss  sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2p t18 parkb2 vtp vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8  as=5.8  pd=40.58 ps=40.58
xn2n t14 park2  vtn vss  sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2n t14 parkb2 vtn vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8  as=5.8  pd=40.58 ps=40.58

* group 3, (t26, t6)
xn3p t26 park3  vtp vss  sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp3p t26 parkb3 vtp vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8  as=5.8  pd=40.58 ps=40.58
xn3n t6  park3  vtn vss  sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp3n t6  parkb3 vtn vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8  as=5.8  pd=40.58 ps=40.58

* group 4, (t30, t2)
xn4p t30 park4  vtp vss  sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp4p t30 parkb4 vtp vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8  as=5.8  pd=40.58 ps=40.58
xn4n t2  park4  vtn vss  sky130_fd_pr__nfet_01v8_lvt w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp4n t2  parkb4 vtn vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8  as=5.8  pd=40.58 ps=40.58
.ends buspark
