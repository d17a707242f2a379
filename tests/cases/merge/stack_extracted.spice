* stack, extracted by Magic
.subckt stack VDDIO GHI VMID VSS
X0 VDDIO GHI VMID VMID sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.15
X1 VMID GHI VDDIO VMID sky130_fd_pr__nfet_01v8 ad=0.5 pd=4.2 as=0.725 ps=5.29 w=5 l=0.15
X2 VDDIO GHI VMID VMID sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.15
X3 VMID VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20
Cw0 GHI VSS 2e-14
.ends stack
