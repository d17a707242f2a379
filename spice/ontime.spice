* ontime: pulse-set RC timer and the two clamp gate drivers
.subckt ontime VDDIO VX VSS DET PULSE VMID GHI GLOW

* set switch, isolated p-well at VX
* 20 um empties C2 by half the rail in about 1 ns at a 3 V rail
XNS TSET PULSE VX VX sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* timer: R2 and C2 both from VDDIO, so TSET rests at the rail and starts there
* R2 about 1 MOhm, over the n-well at VDDIO
XR2 VDDIO TSET VDDIO sky130_fd_pr__res_high_po w=0.35 l=1000
* C2 about 2.6 pF, accumulation-mode pfet: its value does not move with the threshold
XC2 TSET VDDIO TSET TSET sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=3
* snaps TSET to the rail once ON starts to fall: without it TSET crawls through the first
* gate's threshold for hundreds of ns and the shoot-through lifts VX by 0.2 V at ff_hot
XPH TSET ON VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
* down-shifter: XPU limits the current so XPC holds Q near VX plus a threshold
XPU Q ONB VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNQ Q ONB VX VX sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode gated by VX, own n-well at Q; standard threshold so it does not leak into Y at rest
XPC Y VX Q Q sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Q to Y: Y follows Q's edges at once, so XPC never holds the step and both edges are fast.
* 24 um: at 18 um XPC saw 1.97 V as Q rose in the second of two kicks (repeat_kick, ff_hot)
XCQY Q Y sky130_fd_pr__cap_mim_m3_1 w=24 l=24
* Q to VX: holds Q up as ONB falls at turn-on; without it Q dipped and XPU saw 1.95 to 1.97 V
* (kick, ff_hot). No larger: it slows the upper chain in a zap, and at 10 um the 2 kV zap read
* 2.01 V on the upper device at ss_cold
XCQX Q VX sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* two low-threshold diodes hold Y near 1 V, below VX at every corner and high enough that
* XPC sees under 1.98 V
XND1 Y Y YM VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XND2 YM YM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* cascoded 1:1 mirror pulls Z down against a 100 kOhm pull-up that works at any VX
XNM1 Z Y ZM VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XNM2 ZM YM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRZ VX Z VSS sky130_fd_pr__res_high_po w=0.35 l=107
* about 70 fF to VSS: in a zap Z lags VX, so the lower chain fires early; GHI follows
* through C3 from the same edge
XCZ VSS Z VSS VSS sky130_fd_pr__pfet_01v8 w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* lower chain
XPL1 ZB Z VX VX sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNL1 ZB Z VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPL2 ZC ZB VX VX sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNL2 ZC ZB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* GLOW driver
XPL3 GLOW ZC VX VX sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=20
* GLOW release: RL and GLOW's own capacitance set the fall, about 100 ns at every corner, so the
* supply's inductance does not ring the rail up at a release (with the holds as the release, GLOW
* fell in 13 ns and the rail rang to 3.89 V: kick at ff_cold, extracted). RL is about 110 kOhm.
XRLR GLOW GLR VSS sky130_fd_pr__res_high_po w=0.35 l=25
* the release switch: on with ZC high and GLE low, so it works only between a release and GLOW
* being down; gated by ZC alone it held GLOW in a zap's tail and put 2.09 V on the lower device
* (hbm2k, ss_cold). Low threshold, and a few kOhm against RL
XNLS GLR GLEB GLS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNLR GLS ZC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* GLS floats between the two switches at turn-on, and ZC's fall dumped XNLR's channel onto it: at
* 4 um each with no capacitor GLS went to -0.5 V and XNLS saw 1.97 V (kick, ss_cold, extracted)
XCGS GLS VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* GLE: GLOW's hold enable, a latch in the lower domain. ZB (the firing decision) sets it low; it
* stays low while GLOW is up and goes high once GLOW is down
* pull-up leg from VX, off while ZB is high
XPGE1 GLEP ZB VX VX sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* always-on weak pull-up, 0.42/4: weak, so GLE goes high only once GLOW is well down (a stronger one
* tripped at GLOW - VSS of 0.6 V, and the hold's snap dumped charge into VMID)
XPGL GLE VSS GLEP VX sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* feedback pull-up, on once GLE is high: holds it there at rest
XPGF GLE GLEB GLEP VX sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* set low by the firing decision
XNGE1 GLE ZB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* kept low while GLOW is up, through XNGEF once GLEB is high: both in series, so neither leaves GLE
* floating (a single device gated by GLOW let GLE drift up and its inverter saw 2.1 V). 6 um, so the
* latch trips only with GLOW near 0.1 V: at 2 um both latches tripped with their gate 0.45 V up at
* ff_hot, the holds snapped the gates down out of step and VMID fell 0.21 V below VX (ramp100,
* extracted)
XNGE2 GLE GLOW GLEN VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNGEF GLEN GLEB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* inverter to GLEB; short (0.5 um): at L = 1 its output was kicked below VSS by its own gate and the
* pfet saw 2.12 V (kick, ff_cold)
XPGB GLEB GLE VX VX sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNGB GLEB GLE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* GLE to VX and GLEB to VSS: each latch node rides with the rail it rests at, so a rail step in a
* hot plug or a zap cannot flip the latch
XCGE GLE VX sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCGB GLEB VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* GLOW's rest hold, enabled by GLE: low threshold, so it conducts from the lowest rail. 4/0.5: it
* must hold GLOW against GHI's coupling in a 100 ns power-up (at 1/0.5 ramp100 read 2.23 V)
XNL3 GLOW GLE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* GHI driver: a copy of the GLOW driver one domain up, driven from the same edge
* PG is ZC lifted by VDDIO - VX through C3, so XP3 and XN3 switch with XPL3 and XNL3
XC3 ZC PG sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* Rest state. PG is held at the rail, GHI at VX and GLOW at VSS by DC paths whenever the clamp
* is not firing, from a rail of about 1 V up; each path is switched off by the firing decision
* before either gate moves and carries nothing into or out of VX while the clamp fires.
*
* U: ZB shifted up to the upper domain, VX at rest and the rail while firing. It gates the PG
* restore off until ZB has fallen at a release, so the restore never lifts PG ahead of ZC.
* leg: on only while ZB is high, so the shifter draws nothing at rest and nothing from VX
XNUL QU ZB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* holds QU at VX while ZB is low, so neither the leg nor the cascode sees more than a domain
XPUK QU ZB VX VX sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode gated by VX, in the substrate with its body at VSS, so it needs no isolated well of
* its own; the body effect only trims the leg current
XNUC YU VX QU VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* YU follows QU's edges at once: without it the cascode held QU's step and saw 2.1 V (kick, ff_hot)
XCUY QU YU sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* one diode from the rail and a 1:4 mirror onto U, so U stays high against XNUP at a release
XPUD YU YU VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPUM U YU VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* U to VX at rest; gated by ONB, so it is off while the clamp fires. Low threshold, so it works
* from the lowest rail, and short (0.42/1): at L = 4 its gate carried ONB's fall onto U
XNUP U ONB VX VX sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ON and U rest at VX while the rail ramps: without these, their gate capacitance to the rail
* carried them above VX and kept the restore off below a 1.3 V rail (1 us hot plug, ss_hot)
XCON ON VX sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCU U VX sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* PG restore: two low-threshold pfets in series, gated by U (rail side, away from PG's step,
* which dragged U below VX when it was next to PG) and by ON (off from the start of a firing).
* 16/0.35 each: PG must follow a 100 ns power-up through C3. When the clamp fires part way up
* such a ramp, whatever PG lags behind the rail takes it below VX; at 4/0.35 XP3 saw 2.02 V
* (ramp100, ss_cold, schematic), at 8/0.35 2.04 V with the drawn core's PG wiring
XPR1 PGR U VDDIO VDDIO sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPR2 PG ON PGR VDDIO sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* PG's firing state: ON holds it at VX while the clamp fires, in place of the charge on C3. The
* restore's leakage lifted PG 0.4 V over the on-time at ff_hot, and a firing that starts in a
* fast power-up leaves PG a threshold below VX. Sized between the two: at 0.42/1 the fast
* power-up still put 2.0 V on XP3 at ss_hot, and at 1/0.5 it pulled PG down in the few ns
* between ON rising and ZC falling, so GHI led GLOW and a kick read 2.06 V (extracted core)
XNPF PG ON VX VX sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42
* PG's firing hold, strong: once GHI is up, PG tracks VX as the rail dips at turn-on, so XP3's drive
* rail - PG falls with XPL3's VX - ZC; with PG left on C3 GHI stood 0.25 V above the dipping rail and
* VMID left VX by 0.22 V (kick at 3.6 V, ss_cold). In a zap it also holds XP3's gate at half the rail.
* Gated by GHI, so it does nothing before ZC's edge has moved PG, and in series with an ON-gated
* device, so it lets go when ON falls at a release, before ZC rises and the restore pulls PG up
* (gated by GHI alone it held PG down against the restore and the clamp latched on). Standard
* threshold: both are off at rest with their gates at VX.
XNPG PG GHI PGM VX sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNPO PGM ON VX VX sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* in a zap PG cannot follow the rail, and ZC's kick would take it far below VX: the diode
* to VX and the two diodes from the rail keep XP3's gate within 3 V of its source
XDPG VX VX PG VX sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4
XDP1 PGD PGD VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDP2 PG PG PGD PGD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 15% stronger than XPL3: PG swings only nine tenths of ZC through C3, and the upper device's
* gate is pulled back by VMID as the lower device turns on, so an equal driver lets GLOW lead by
* half a ns (kick at 3.6 V, extracted). At 25 fingers GHI led at ff_hot and the lower device saw
* 1.95 V at turn-on (kick at 3.6 V), above the 1.94 V margin
XP3 GHI PG VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=23
* GHI release: RH and GHI's own capacitance, switched by PG. RH (about 135 kOhm) a little above
* RL, so GHI - VX keeps pace with GLOW as VX rises at a release and VMID stays on VX
XRHR GHI GHR VSS sky130_fd_pr__res_high_po w=0.35 l=31
XNHR GHR PG VX VX sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* EQ: GHI's hold and the equalizer's enable, a latch in the upper domain. GHI's rise sets it low;
* it stays low while GHI is up and goes high once GHI is down and ON has fallen
* pull-up leg from the rail, off while ON is high
XPE1 EQP ON VDDIO VDDIO sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* always-on weak pull-up, as XPGL
XPEL EQ VX EQP VDDIO sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* feedback pull-up, on once EQ is high
XPEF EQ EQB EQP VDDIO sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* set and kept low by GHI, 6 um as XNGE2. No ON-gated pull-down: it set EQ low whenever ON rose,
* and in a 100 ns power-up it released GHI's hold 30 ns early
XNE2 EQ GHI VX VX sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* inverter to EQB, short for the reason given at XPGB
XPEB EQB EQ VDDIO VDDIO sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNEB EQB EQ VX VX sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* EQ to the rail and EQB to VX, each with the rail it rests at
XCEQ EQ VDDIO sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCEB EQB VX sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* GHI's rest hold, enabled by EQ; low threshold, as XNL3. Gated by PG it let go whenever PG lagged
* the rail in a ramp; in series with a PG-gated device the node between them floated and the
* device saw 1.97 V (ramp100, ss_hot)
XN3 GHI EQ VX VX sky130_fd_pr__nfet_01v8_lvt w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VMID equalizer: ties VMID to VX at rest and after a release, when the keeper's 300 kOhm would take
* 6 us; off from GHI's rise until GHI is down. Gate from EQ, in the domain it sits in; standard
* threshold, so it is off at EQ = VX. About 30 kOhm: at 0.42/1 it passed the lower clamp device's
* leakage into VX in a 1 ms power-up at ff_hot, which took VX to 0.24 V at a 1 V rail
XNEQ VMID EQ VX VX sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pulls GHI down hard once VMID runs more than a threshold above VX, which stops the upper
* device's gate from riding up on VMID when GLOW falls first
XN3V GHI VMID VX VX sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ontime
