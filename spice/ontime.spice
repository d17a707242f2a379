* ontime: pulse-set RC timer and both clamp gate drivers
.subckt ontime VDDIO VX VSS DET PULSE GHI GLOW

* set switch, isolated p-well at VX
* 20 um empties C2 by half the rail in about 1 ns at a 3 V rail
XNS TSET PULSE VX VX sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* timer: R2 and C2 both from VDDIO, so TSET rests at the rail and starts there
* R2 about 750 kOhm, over the n-well at VDDIO
XR2 VDDIO TSET VDDIO sky130_fd_pr__res_high_po w=0.35 l=750
* C2 about 2.6 pF, accumulation-mode pfet: its value does not move with the threshold
XC2 TSET VDDIO TSET TSET sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=3

* ON = DET low or TSET low; DET enters here so the turn-on skips C2
* standard-threshold pull-ups: the low-threshold pfet is on at 0.13 V at ff_hot, where
* the small lag of TSET and DET on a 1 us hot plug would fire the clamp
XPA1 ON TSET VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA2 ON DET VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNA1 ON TSET NA VX sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA2 NA DET VX VX sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* upper chain
XP2 ONB ON VDDIO VDDIO sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2 ONB ON VX VX sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* separate, weak stage for the GHI driver: it holds GHI back by about the down-shifter's
* delay, because whichever clamp gate leads throws the whole rail on the other device
XP2H ONBH ON VDDIO VDDIO sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2H ONBH ON VX VX sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* GHI driver: 100 um pull-up; the 1/0.5 pull-down lets GHI fall over about 50 ns and
* still beats the pull-up's leakage at ff_hot
XP3 GHI ONBH VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=20
XN3 GHI ONBH VX VX sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* down-shifter: XPU limits the current so XPC holds Q near VX plus a threshold
XPU Q ONB VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNQ Q ONB VX VX sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode gated by VX, own n-well at Q; standard threshold so it does not leak into Y at rest
XPC Y VX Q Q sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* two wide diodes hold Y near 1.4 V, so XPC and the mirror see well under 1.98 V
XND1 Y Y YM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XND2 YM YM VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascoded 1:4 mirror pulls Z down against a 500 kOhm pull-up that works at any VX
XNM1 Z Y ZM VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNM2 ZM YM VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRZ VX Z VSS sky130_fd_pr__res_high_po w=0.35 l=535
* about 70 fF to VX keeps Z on VX while VX rises in a zap, so the lower chain fires
* only through the down-shifter and never ahead of the upper chain
XCZ Z VX Z Z sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* lower chain
XPL1 ZB Z VX VX sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNL1 ZB Z VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPL2 ZC ZB VX VX sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNL2 ZC ZB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* GLOW driver, sized as the GHI driver
XPL3 GLOW ZC VX VX sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=20
XNL3 GLOW ZC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ontime
