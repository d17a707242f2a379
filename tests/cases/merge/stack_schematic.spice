* stack
.subckt stack VDDIO GHI VMID VSS
XMU VDDIO GHI VMID VMID sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=3
XRK VMID VSS VSS sky130_fd_pr__res_high_po w=0.35 l=20
.ends stack
