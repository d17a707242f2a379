* test_port: kick injection and trigger-state return
.subckt test_port VDDIO VX VSS VCCD TEST_KICK DET GLOW TRIG_SENSE

* weak pull-down, about 5 uA at 1.8 V, holds TEST_KICK low while nobody drives it
XNW TEST_KICK VX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* up-shifter core leg: XNK limits the current so XNC holds QK near VX less a threshold
* XPK sets the rest state from VX whenever TEST_KICK is low, core supply on or off
XNK QK TEST_KICK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPK QK TEST_KICK VX VX sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode gated by VX, own isolated p-well at QK; standard threshold so it does not leak at rest
XNC YK VX QK QK sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* YK follows QK's edges at once, so the cascode never holds the step
XCQY QK YK sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* one diode from the rail and a 1:2 mirror; YK stays a threshold below the rail, so
* the cascode holds the leg's low side and nothing sees more than the upper domain
XPD1 YK YK VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPM1 ZK YK VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRZ ZK VX VSS sky130_fd_pr__res_high_po w=0.35 l=535

* one-shot: the injection ends after about 70 ns however long TEST_KICK stays high
XPI1 ZKB ZK VDDIO VDDIO sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNI1 ZKB ZK VX VX sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* R3 about 200 kOhm and C3 about 0.5 pF from the rail
XR3 ZKB ZKD VDDIO sky130_fd_pr__res_high_po w=0.35 l=214
XC3 ZKD VDDIO ZKD ZKD sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPG1 GB ZK VDDIO VDDIO sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPG2 GB ZKD VDDIO VDDIO sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNG1 GB ZK NG VX sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNG2 NG ZKD VX VX sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPG3 KINJ GB VDDIO VDDIO sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNG3 KINJ GB VX VX sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* injection switch pulls DET to VX
XNJ DET KINJ VX VX sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* trigger-state return, core domain
XPS1 SB GLOW VCCD VCCD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS1 SB GLOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XPS2 TRIG_SENSE SB VCCD VCCD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNS2 TRIG_SENSE SB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* GLOW's hold with the rail down, from the core supply. Below about a 0.7 V rail the lower domain can no
* longer hold GLOW, and the falling GHI and VMID couple it below VSS, so the sense inverter saw VCCD plus
* 0.28 V (2.23 V at ff_cold). XPV and XNV set VXLOW high as VX falls, and XNGK then ties
* GLOW to VSS. 0.42/1 each puts the trip at 0.48 to 0.74 V of VX over the corners, far below VX at
* rest even with VCCD at 1.95 V on a 3.0 V rail
XPV VXLOW VX VCCD VCCD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNV VXLOW VX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* about 75 fF to VCCD: VX's dip at a kick's turn-on reaches VXLOW through XPV's and XNV's gates, and
* without it VXLOW went 23 mV below VSS and XPV saw 1.973 V (kick, ff_hot, extracted)
XCV VCCD VXLOW VCCD VCCD sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 2/1 holds GLOW within 15 mV in a 1 us fall; off whenever the rail is up, so it never meets a firing
XNGK GLOW VXLOW VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends test_port
