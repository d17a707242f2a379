* detector: rise-time detector in the upper domain
.subckt detector VDDIO VX DET PULSE

* R1 about 100 kOhm, 285 squares, over the n-well at VDDIO
XR1 VDDIO DET VDDIO sky130_fd_pr__res_high_po w=0.35 l=100
* C1 about 300 fF, inversion mode, isolated p-well at VX; R1 C1 near 30 ns
XC1 VX DET VX VX sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58

* INV1: standard-threshold pull-up, so DET's lag on a 1 us hot plug never turns it on
XPI PULSE DET VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNI PULSE DET VX VX sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends detector
