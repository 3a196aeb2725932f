* ============================================================================
* trimdac.sp  5-bit steered trim current DAC
* ============================================================================
.subckt trimdac outp outn b4 b3 b2 b1 b0 busy vbn vcn_dac vdda vss

* reference branch
xr0  nr0 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58       $ 2.5 uA, half a unit
xrc0 pg vcn_dac nr0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ power-down switch and cascode
xpd  pg pg vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ 2.5 uA diode
xpm  ng pg vdda vdda sky130_fd_pr__pfet_01v8 w=3.3 l=2 ad=0.96 as=0.96 pd=7.18 ps=7.18       $ 2.1 uA into eight units, 1.5 mV step

* unit diode
* Each group of W=2 units is one device of nf fingers, so that every
* finger keeps the unit's width. Wider single fingers ran weak at this
* density and broke the binary ratio.
xnd  ng ng vss vss sky130_fd_pr__nfet_01v8 w=16 nf=8 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ eight units, 0.26 uA each

* binary sources
xs0  k0 ng vss vss sky130_fd_pr__nfet_01v8 w=2  l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ one unit
xs1  k1 ng vss vss sky130_fd_pr__nfet_01v8 w=4 nf=2 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ two units
xs2  k2 ng vss vss sky130_fd_pr__nfet_01v8 w=8 nf=4 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ four units
xs3  k3 ng vss vss sky130_fd_pr__nfet_01v8 w=16 nf=8 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ eight units
xs4  k4 ng vss vss sky130_fd_pr__nfet_01v8 w=32 nf=16 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58   $ sixteen units

* cascodes
xc0  j0 vcn_dac k0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1  j1 vcn_dac k1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2  j2 vcn_dac k2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc3  j3 vcn_dac k3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc4  j4 vcn_dac k4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* steering against the cascode line
* The outp side of each bit takes its gate from vcn_dac (about 1.0 V), so
* a bit at VDDA or at VSS steers every unit to one side without a local
* inverter. vcn_dac falls to VSS in power-down with the sources.
xsn0 outn b0 j0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum, keeps the output load small
xsp0 outp vcn_dac j0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn1 outn b1 j1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp1 outp vcn_dac j1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn2 outn b2 j2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp2 outp vcn_dac j2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn3 outn b3 j3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp3 outp vcn_dac j3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsn4 outn b4 j4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp4 outp vcn_dac j4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends trimdac
