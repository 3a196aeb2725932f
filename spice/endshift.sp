* ============================================================================
* endshift.sp  fixed outward shift of the out-of-range preamplifiers
* ============================================================================
.subckt endshift s1a s1b s2a s2b busy vdac vdda vss

* sources
* The steered source alone sets the shift, 32 half units against the 31
* that the DAC's half scale would give, which centres the shift at 23.25 mV
* over the corners. The fixed source on s2b keeps both pairs at equal
* current.
xe1      s2b vdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32 mult=32
xe2      ye  vdac vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=32 mult=32

* BUSY inverter
xibp     busyb busy vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xibn     busyb busy vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* steering
* BUSY low puts both sources on the moving side. BUSY high balances them
* against each other, so the search sees no shift. PH takes the cell with
* its pairs exchanged (s2a s2b s1a s1b), which keeps the steered source on
* the low pair at both ends. On the high pair the unit's output conductance
* made PH's shift 3.8% larger than PL's (dac_step bench, schematic, tt).
xsa      s1a busyb ye vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsb      s1b busy  ye vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends endshift
