* ladder: pfet diode ladder for VX with split decoupling
.subckt ladder VDDIO VX VSS

* diode stack, each in its own n-well tied to its source
* W/L 4/0.3: about 1 uA at 0.83 V a diode at tt, 0.15 uA at ss_cold 3.6 V, 22 uA at ff_hot
XP1 N1 N1 VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 VX VX N1 N1 sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3 N2 N2 VX VX sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP4 VSS VSS N2 N2 sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* decoupling, accumulation-mode pfet, same on both sides so the zap splits evenly
* 12 x (100 x 10 um), about 100 pF a side: ten times the charge that both gate drives take from VX
XCH VX VDDIO VX VX sky130_fd_pr__pfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58 m=12
XCL VSS VX VSS VSS sky130_fd_pr__pfet_01v8 w=100 l=10 ad=29 as=29 pd=200.58 ps=200.58 m=12
.ends ladder
