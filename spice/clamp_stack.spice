* clamp_stack: stacked rail clamp with mid-node keeper
.subckt clamp_stack VDDIO VMID GHI GLOW VX VSS

* upper device, isolated p-well at VMID over deep n-well at VDDIO
* 600 x 5 um fingers: 3 mm holds 4.5 V at 1.33 A at ss_hot with both gates driven
XMU VDDIO GHI VMID VMID sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=600
* Magic does not extract the p-well's two junctions, so every netlist that places the stack adds them
* (XDSW and XDSN) with the drawn well's area and perimeter.

* lower device in the substrate, same array
XML VMID GLOW VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=600

* mid-node decoupling to VX, about 20 pF, accumulation-mode pfet
XCM VMID VX VMID VMID sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=24

* gate coupling, about 3 pF MIM from GHI to GLOW: carries each edge of one gate to the other
XCG GHI GLOW sky130_fd_pr__cap_mim_m3_1 w=39 l=39

* keeper, about 300 kOhm: trims leakage mismatch only, well under a tenth of the ladder current
XRK VX VMID VSS sky130_fd_pr__res_high_po w=0.35 l=320
.ends clamp_stack
