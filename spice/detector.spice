* detector: rise-time detector in the upper domain
.subckt detector VDDIO VX DET PULSE

* R1 about 100 kOhm, 285 squares, over the n-well at VDDIO
XR1 VDDIO DET VDDIO sky130_fd_pr__res_high_po w=0.35 l=100
* C1 about 300 fF, inversion mode, isolated p-well at VX; R1 C1 near 30 ns
XC1 VX DET VX VX sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58

* INV1, low-threshold so it starts at a low rail
XPI PULSE DET VDDIO VDDIO sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNI PULSE DET VX VX sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends detector
