# bolsterclamp design

## Clamp stack

The zap current flows through two nfet_01v8 in series, each 600 fingers of 5 um at L = 0.15 um (3 mm). The upper device sits in an isolated p-well with its body at the mid node VMID, so it has no body effect and leaks like the lower device. Its gate GHI rests at VX and is pulled to VDDIO during the on-time. The lower device's gate GLOW rests at VSS and is pulled to VX. With both gates driven, each device carries half of the rail. A 300 kOhm res_high_po keeper from VX to VMID only trims the leakage mismatch of the two devices, and a 20 pF capacitor from VMID to VX holds the mid node while the gates switch. The isolated p-well's two junctions, p-well to deep n-well (1,989 um2, VMID to VDDIO) and deep n-well to substrate (2,290 um2, VSS to VDDIO), are not in the block's schematic, since Magic does not extract them. spice/bolsterclamp.spice, the level above, adds them with the drawn well's area and perimeter, as do the benches that place the stack alone. The first uses the kit's card without series resistance, for the reason given in doc/design_notes.md.

From the sizing tables (tables/clamp_id_*.csv), an nfet_01v8 carries about 0.5 A per mm at Vgs = Vds = 1.8 V at tt and 0.42 A per mm at ss_hot. At 1.33 A that puts each device near 2 V, so the rail stays near 4 V.

layout/clamp_stack.py draws the two devices as mirror images about the gap between them, 134.8 x 95.4 um (12,865 um2). Each device is three pairs of rows of 5 um fingers, every row split into two halves of 50 fingers, with the gate bars of a pair shared and fed from the middle of the rows by a met2 spine. The upper array sits in its isolated p-well over deep n-well at VDDIO, with its VMID taps only inside it, and the lower array in the substrate. Met2 straps run across the rows on alternate source and drain strips, and eleven 4.5 um met3 columns carry VMID through both arrays and VDDIO and VSS out to their buses. The keeper (four straight strips of 80 um, 322 kOhm at tt against 319 kOhm for the single strip), the mid-node capacitor (24 gates of 10 x 10 um) and the coupling MIM sit beside the arrays, inside a VSS substrate ring.

Magic extracts the array as 1,229 devices. `signoff run signoff/clamp_stack.toml` checks the block alone: DRC, LVS, and the clamp_on bench on Magic's netlist as it is, which drives the gates from the rail through the drivers' on-resistance (28 Ohm for XP3 and 35 Ohm for XPL3, at ss_hot) with 1.33 A into VDDIO. The stack then holds 3.36 V at tt to 3.78 V at ss_hot, against the 4.5 V of the block's row. The whole-clamp configuration takes the array through signoff's `extracted` key as build/extracted/clamp_stack_merged.spice, which `make extracted` writes from Magic's netlist with each device's parallel fingers merged into the schematic's instance (m copies of the average finger, with the wiring kept). On hbm2k at tt the merged netlist gives a peak rail of 3.26637 V and a stress of 2.10301 V, against 3.26639 V and 2.10299 V finger by finger, and runs in 24 s instead of 169 s (`signoff sim` of each, extracted blocks).

Extraction is capacitance only, so the strap resistance is a hand estimate from the drawn widths and Magic's sheet resistances (met1 and met2 0.125 Ohm/sq, met3 0.047, at the high corner 0.145 and 0.056), with the buses fed along their length and VMID counted from the middle of the gap.

| Terminal | Metal, tt (mOhm) | Metal, high (mOhm) | With contacts, tt (mOhm) | With contacts, high (mOhm) |
|---|---|---|---|---|
| XMU drain (VDDIO) | 29 | 35 | 76 | 104 |
| XMU source (VMID) | 24 | 29 | 71 | 98 |
| XML drain (VMID) | 26 | 31 | 73 | 100 |
| XML source (VSS) | 27 | 32 | 74 | 101 |

The metal alone is about a third of the 0.1 Ohm per terminal that we budgeted. The diffusion contacts add the rest, about 4,200 licons per terminal at 185 Ohm each (280 Ohm at the high corner), plus about 5 mOhm of vias, so the high corner misses the budget by a few mOhm. In series over the four terminals at 1.33 A this adds about 0.40 V to the 2 kV peak rail at tt and 0.54 V at the high corner, on top of the extracted figures, which leaves the 3.64 V of ss_hot under 4.2 V against the 5.0 V limit.

## Ladder and VX

Four pfet_01v8 diodes (W = 4 um, L = 0.3 um), each in its own n-well tied to its source, hold VX at VDDIO/2. The whole IP draws 0.52 uA at 3.3 V and 27 C (bench static, tt, extracted blocks, whole sign-off run), most of it in the ladder. We use L = 0.3 um rather than a long device because pfet_01v8 moves from a threshold of 0.81 V at L = 0.15 um to about 1 V at long L. Long diodes would carry only tens of nA, too little to hold VX against the charge that each firing leaves on it.

VX is decoupled by two equal accumulation-mode pfet capacitors, 12 x (100 x 10 um) each side, about 100 pF. Accumulation mode keeps their value independent of the threshold, and equal sides make a zap split evenly. The hbm2k runs (extracted blocks, every corner, whole sign-off run) show VX/VDDIO between 0.48 and 0.51 while the rail is above 2.5 V, and down to 0.474 (ss_cold) in the zap's tail with the rail between 2.0 and 2.3 V, and 0.459 at ff_cold, where the down-shifter runs out of headroom and the lower gate turns off and on again (design notes, VX in the tail of a zap with the PG firing hold; the plan's 0.47 is on the pending list), and the kick runs show VX within 0.09 V of VDDIO/2 through a powered firing.

## Detector

R1 (res_high_po, 0.35 x 100 um, about 100 kOhm) from VDDIO and C1 (nfet_01v8 MOS capacitor, 6 x 6 um, in inversion, about 0.3 pF) to VX set a time constant near 30 ns. In a zap DET stays near VX while the rail rises, and INV1 drives PULSE high. On a 1 us ramp to 3.6 V, DET lags VDDIO by about 50 mV by hand estimate (R1 C1 times half the slope), far below any pfet threshold, so nothing fires. INV1's pull-up is a standard-threshold pfet because the low-threshold one has a threshold of only 0.13 V at ff_hot (tables/gmid_pfet_01v8_lvt_ff_hot.csv).

## On-time stage

PULSE turns on the set switch (nfet_01v8_lvt, 20 um), which pulls the timing node TSET down to VX. R2 (res_high_po, 0.35 x 1000 um, about 1 MOhm) and C2 (accumulation-mode pfet, 3 x (10 x 10 um), about 2.6 pF) both hang from VDDIO, so TSET rests at the rail and also starts there at power-up. After the set pulse TSET recharges through R2, and the clamp releases when TSET crosses the first gate's threshold. A small pfet gated by ON then snaps TSET to the rail, so the release is a clean edge and the gates after it do not sit in their transition region. This gives on-times from 1.47 us at ff_cold to 2.32 us at ss_hot (bench ontime, extracted blocks, whole sign-off run); the drawn R2 is about 17% above the schematic value, as the Drawn core section explains.

The first gate is a NAND of TSET and DET. DET enters here directly, so the turn-on in a zap does not wait for C2 to be emptied. Its output ON crosses to the lower domain through a single-ended down-shifter. An upper-domain pfet (XPU) drives current through a cascode pfet whose gate is at VX, into two stacked low-threshold nfet diodes in the lower domain. A 0.4 pF capacitor from Q to Y carries each edge across the cascode at once, so Y is driven on both edges. Z itself still recovers through its pull-up, and at the release ZC rises about 8 ns after ON falls (bench kick, ff_hot). A cascoded mirror pulls node Z down against a 100 kOhm pull-up to VX, which works at any VX and so gives a defined rest state at a low rail. A 70 fF capacitor from Z to VSS makes Z lag VX while the rail rises in a zap, so there the lower chain fires early.

Two inverters then drive ZC, the input of the GLOW driver (a 100 um pfet from VX, with the release path below). ZC decides both edges of both gates. It kicks PG, the input of the GHI driver, through a 2 pF MIM capacitor (C3), so PG is ZC lifted by about VDDIO - VX and XP3 switches together with XPL3. For example, in a kick at 3.3 V ZC falls by 1.65 V and PG falls by about 1.4 V, which turns XP3 fully on. We copy the edge rather than matching two delays because a few hundred ps of skew at turn-on already puts most of the rail on one device. Between firings PG is restored to the rail, and while the clamp fires it is held at VX, as the next section but one describes. The firing hold matters at turn-on: the clamp empties the rail's 1 nF faster than the supply's 2 nH can follow, so the rail dips by about 1 V within 1.5 ns and VX by half that. GLOW follows VX through XPL3, and with PG held at VX XP3's drive rail - PG falls with it. With PG left on C3, which ZC ties to VSS, GHI stood 0.25 V above the dipping rail and VMID rose 0.22 V above VX (kick at 3.6 V, ss_cold, extracted). It is also bounded by a diode to VX and two diodes from the rail, which matter only in a zap and a fast power-up. The GHI pull-up (XP3, 23 fingers of 5 um) is 15% wider than GLOW's (XPL3, 20 fingers), because PG swings only about nine tenths of ZC through C3 and because VMID pulls the upper gate back through the upper device's gate capacitance as the lower device turns on. With equal pull-ups GLOW led by about half a ns at turn-on and a kick on the extracted core put 2.04 V across the upper device at ff_hot. The release has a path of its own. When ZC rises, GLOW falls through RL (res_high_po, 0.35 x 25 um, about 110 kOhm) and two small switches, and GHI falls towards VX through RH (0.35 x 31 um) and a PG-gated switch. Each gate then discharges into its own capacitance, so both fall over about 115 to 220 ns, 90 to 10% of the swing, with little spread over corners, and the supply's 2 nH no longer rings the rail at a powered release. RH is a little above RL because VX rises with the rail at the release, so GHI - VX keeps pace with GLOW. A low-threshold nfet gated by VMID also pulls GHI down hard once VMID runs a threshold above VX. A 3 pF MIM capacitor from GHI to GLOW, in the clamp stack, carries each edge of one gate to the other.

With both devices saturated, VMID - VX equals (GHI - VX) - GLOW, so any difference between the two gate drives shows up on the mid node. A 20 pF accumulation-mode capacitor from VMID to VX, in the clamp stack, absorbs what the drivers leave. In the kick bench VMID stays within 0.115 V (ff_cold) to 0.168 V (ss_cold and ff_hot) of VX, and no device sees more than 1.97 V (extracted blocks, whole sign-off run). Turn-on gives 0.11 to 0.13 V of this. The rest comes from VX's drift over the on-time and from the release, where VX rises with the rail's overshoot while GHI falls towards it. The design review's budget is 0.1 V, and it is on the pending list with three recorded attempts (design notes, Gate tracking through a powered kick).

Each firing leaves VX a few tens of mV low, because Z's 100 kOhm pull-up draws from VX while Z is low, and at ss_cold the ladder returns it over hundreds of us. The kick interval is therefore 300 us, and the self-test logic must not start a new kick sooner. Ten kicks at that interval on a 3.6 V rail put at most 1.93 to 1.97 V across a device, and at most 1.94 V across a clamp or trigger device (bench repeat_kick, extracted blocks). The deck limits the time step to 25 ns, because with 100 ns steps the solver stepped over whole releases.

## Drawn core

![Drawn trigger core](trigger_core_layout.png)

The trigger core (ladder, detector and on-time stage) is drawn by layout/trigger_core.py, a short gdstk script run by `make layout`, in 401.5 x 189.2 um (75,944 um2). The lower row holds C3 and XCQY, the on-time stage, both gate drivers side by side (XNL3, XPL3, XP3) and the two latches, with the VX-bodied nfets in one isolated p-well over deep n-well (76.8 x 13.5 um). The bus runs every net across the core on met3 at 1 um pitch, so U and the latch nets GLE, GLEB, EQ and EQB, which must not follow PG's or ZC's edges, have tracks away from theirs. The release resistors RL and RH sit beside their switches, joined by short local straps with no bus track. The upper row holds the ladder as a common-centroid row (A B C D D C B A, each half-device in its own n-well at its source, dummies at both ends), the two decoupling capacitors, each 12 gates of 100 x 10 um, and at its right end R1, R2 and the small MIM capacitors, which moved up there so that the bus is 392 um long rather than 488 um. Each chain net had gained about 16 fF of wiring on the longer bus. The resistors are straight strips joined in series on metal, since a bent resistor that no PCell drew is compared wrongly in LVS, and every substrate tap and the guard ring are on VSS.

The kit's resistor model adds about 3 kOhm of contact head to every strip, so R2 drawn as 50 strips is about 17% above the single-instance schematic, and the on-time of the extracted core is longer than the schematic's (1.55 to 2.19 us in the core_ontime bench of the core's own sign-off). We kept the drawn value because it sits in the middle of the 1 to 3 us window at every corner.

Magic extracts no junction for the isolated p-well, so spice/bolsterclamp.spice and the core_ontime bench add its p-well to deep n-well junction (522 um2, VX to VDDIO) and deep n-well to substrate junction (727 um2) as kit diodes. The n-well to substrate junctions are left out of both the schematic and the extraction. They are reverse biased and add only leakage.

`signoff run signoff/trigger_core.toml` checks the drawn core alone: Magic and KLayout DRC, Magic and netgen LVS, and the on-time row on the extracted netlist. The whole-clamp configuration lists the core with its layout, so every whole-clamp bench simulates the extracted core (capacitance only) together with the other drawn blocks.

## Test port

TEST_KICK drives a core-domain leg (a weak nfet against a pfet pull-up to VX) through a cascode nfet gated by VX into a pfet diode from the rail, and a 1:2 mirror pulls ZK up against a 500 kOhm pull-down to VX. A single diode keeps YK a threshold below the rail, well above VX, and a capacitor from QK to YK carries the kick's edge across the cascode. With TEST_KICK low, whether VCCD is on or off, no current flows and ZK rests at VX. A one-shot (an RC of about 70 ns from R3 and C3, and a NAND) limits the injection to that width however long TEST_KICK stays high. The injection switch pulls DET to VX, which fires the trigger as a zap would. GLOW returns to the tester as TRIG_SENSE through two core-domain inverters.

With VCCD on, the port also holds GLOW at VSS while the rail is down. Below about a 0.7 V rail the lower domain cannot hold GLOW, and as the rail falls the coupling from GHI and VMID would take GLOW below VSS, so the sense inverter would see VCCD plus that excursion. XPV and XNV form an inverter from VCCD with VX at its input, whose output VXLOW rises once VX is below 0.48 to 0.74 V over the corners, and XNGK (2/1 um) then ties GLOW to VSS. With the rail up VXLOW sits at VSS, so a firing never meets the hold, and with VCCD off there is nothing for it to protect. VXLOW carries a 3/3 um pfet capacitor to VCCD (XCV) against VX's dip at a kick's turn-on. The powerdown bench takes VDDIO from the corner's level to 0 V in 10 us with VCCD on (1 Ohm with 100 pF), TEST_KICK driven low through 100 Ohm and TRIG_SENSE into a sky130_fd_sc_hd__buf_1 with 10 fF, and reads the stress from the start of the fall to 10 us after its end: 1.80 V at tt and at most 1.955 V (ff_cold, the sense inverter's pfet at VCCD), with GLOW above -0.03 V (whole sign-off run, extracted). A 1 us fall reads at most 1.966 V at the corner supplies. A 100 ns fall still reads up to 2.11 V, and a 10 ns power-up lifts VXLOW 50 mV above VCCD so that XNV reads 2.00 V. Both are on the pending list.

layout/test_port.py draws the port in 113.3 x 108.3 um (12,268 um2). The lower row holds XNC in its own isolated p-well at QK, the pfets on VDDIO, and the VX-bodied nfets in an isolated p-well at VX, both p-wells over deep n-well at VDDIO with their taps only inside them. The upper row holds the MIM, C3, the two resistors as straight 53.1 um strips joined on metal (XRZ 10 strips, XR3 4 strips) and the core-domain devices, whose n-wells keep about 25 um from the deep n-wells. VXLOW's bus track lies between VCCD and VSS, away from SB, whose fall at a kick coupled it 0.21 V below VSS when they were neighbours. QK is an inner net of the port, so its well's junctions in spice/bolsterclamp.spice reach it by its hierarchical name (XPORT.QK), which ngspice's flattening gives the same node. `signoff run signoff/test_port.toml` checks the port alone with the port_kick bench: TEST_KICK driven through 100 Ohm with a 1 ns edge, DET loaded by R1 and C1, GLOW driven through 35 Ohm. DET is held below the detector inverter's trip for 96.2 to 100.8 ns over corners, against the block's row of 20 to 200 ns, and reaches the trip 4.4 to 15.1 ns after the kick's edge, while TRIG_SENSE follows GLOW within 0.4 to 0.9 ns.

## Macro

![Drawn macro](bolsterclamp_layout.png)

layout/bolsterclamp.py places the three drawn blocks and wires them on met4, which no block uses except over its MIM capacitors, in 401.5 x 300.4 um (120,611 um2). The clamp stack sits at the lower left with the test port beside it, and the trigger core above both, mirrored so that its MIM capacitors and their met4 lie away from the clamp's wires. VDDIO and VSS are wide plates over the clamp's own rail buses (about 1,460 and 6,400 via3), so the zap current goes from the VDDIO pin through the clamp stack to the VSS pin without passing through a narrow wire. GHI and GLOW run side by side as matched 1.5 um lanes of 104 um from the core's drivers to the clamp's gate routes. The five pins are on met4 at the macro's edge, and the script writes a LEF with them and an obstruction over every metal that the macro uses.

`signoff run signoff/bolsterclamp_macro.toml` judges the whole macro: DRC, LVS of the whole macro against spice/bolsterclamp_macro.spice (the three blocks only, since LVS refuses the well junctions), the LEF, and the 2 kV peak rail on Magic's flat extraction (1,424 MOS instances and 9,446 fF of wiring). The extraction names every net after the schematic, so the macro's bench (benches/macro_hbm2k.sp) adds the isolated wells' junctions by hierarchical name on the flattened nets (xdut.vx, xdut.vmid, xdut.xport_qk), with the areas and cards of spice/bolsterclamp.spice. The macro reads 3.27 V at tt to 3.65 V at ss_hot, within 0.4 mV of the whole-clamp configuration, which simulates the blocks extracted one by one without the top-level wiring.

## Pad diodes

A signal pad of the same I/O gets a pair of diodes (spice/pad_diodes.spice, one pair per pad, outside the macro). The up diode is p+ stripes in an n-well at VDDIO, so a positive zap on PAD goes to the rail and through the clamp to VSS. The down diode is n+ stripes in the substrate, so a negative zap is taken from VSS directly. Between the diode stripes run tap stripes of the other type, n-well taps for the up diode and substrate taps for the down diode, each at the rule minimum of 0.27 um (diff/tap.3).

We sized the pair from the voltage at 1.33 A, the peak of a 2 kV HBM zap. Through one diode (NS and PD) PAD may reach 2.5 V, and through the clamp (PS and ND) 6.0 V. The kit's diode cards carry almost no series resistance, so a card alone reads 0.8 to 1.2 V at 1.33 A whatever its size. The rest of the drop is the well's spreading resistance between the junction and the taps, which we estimate from the drawn geometry as the sheet resistance times the tap gap over the facing edge (both long sides of every stripe). Magic's sky130A tech file gives 950 Ohm/sq for the n-well (1,350 at the high corner, 550 at the low one) and 4,400 Ohm/sq for the p-well. The current also has to pass under the trench between stripe and tap, so the true path is longer than the gap and this estimate is on the low side.

| Diode | Stripes | Facing edge | Spreading resistance | Sum over 1.33 A |
|---|---|---|---|---|
| up, p+ in n-well | 10 of 20 x 0.25 um | 400 um | 1,350 x 0.27 / 400 = 0.91 Ohm | 1.21 V |
| down, n+ in substrate | 29 of 20 x 0.25 um | 1,160 um | 4,400 x 0.27 / 1,160 = 1.02 Ohm | 1.36 V |

The p-well's sheet is 4.6 times the n-well's, so the down diode needs nearly three times the edge for a similar resistance, and it sets most of the pad's capacitance. spice/pad.spice puts both resistances in series with the pair as labelled estimates, the up diode's at the high corner's sheet for every corner, and the pad benches use it. The first-order sizing over corners, from the two cards and the estimate (`make pad-sizing`, junctions only, no wiring):

| Corner | Up drop (V) | Down drop (V) | Up (fF) | Down (fF) | Pair (fF) |
|---|---|---|---|---|---|
| tt | 1.89 | 2.31 | 52 | 159 | 211 |
| ss_cold | 2.37 | 2.36 | 56 | 183 | 238 |
| ss_hot | 2.06 | 2.16 | 57 | 189 | 246 |
| ff_hot | 1.34 | 2.16 | 48 | 132 | 180 |

Both drops are largest at ss_cold, where the cards read highest, and we gave the down diode just enough edge to match the up diode there. A first cut with 33 down stripes (0.90 Ohm) held NS at 2.16 V but put 477 fF on PAD at ss_hot once drawn, 4.6% under the locked 500 fF.

The drawn pair (layout/pad_diodes.py, 79 x 24 um, 1,868 um2) puts every stripe inside a p+ substrate ring at VSS, with the up diode's n-well inside its own n+ ring at VDDIO. Each stripe carries its contact row and met1 over its whole length, and PAD leaves on a met3 bar over the stripes' upper ends, VSS and VDDIO on met2 bars over the taps' lower ends. The tap stripes are 1.2 um wide, wider than their contacts need, to keep the rails' met1 away from PAD's. Extracted, PAD carries 368 fF (ff_hot) to 433 fF (ss_hot) in the pad_cap bench of `signoff run signoff/pad_diodes.toml`, of which about 187 fF is wiring (134 fF to VSS and 52 fF to VDDIO). The junctions alone already exceed the 250 fF design target at ss, so the pair misses the target by 118 to 183 fF while meeting both pad budgets. Reaching it would take about 40% less edge on both diodes, which the one-diode budget does not allow.

Magic extracts each stripe as its own diode. The whole-clamp and CDM configurations take the pair through signoff's `extracted` key as build/extracted/pad_diodes_merged.spice, which `make extracted` writes from Magic's netlist with the parallel stripes of each diode merged into the schematic's XDUP and XDDN (area and perimeter summed, wiring kept). The pad benches need those names, because ngspice 45 carries a junction's sidewall charge above fcs times php on with the bottom junction's terms, so the charge jumps as the down diode passes 0.1 V forward and a negative zap stalls. The benches set fc and fcs of the two diodes to 1e-4 with `altermod`, which leaves the reverse-biased junction as the kit has it.

No document at hand gives a failure current per um of diode edge for this kit, so we take no floor from one. At 1.33 A the up diode carries 3.3 mA per um of facing edge and the down diode 1.1 mA per um, well below the tens of mA per um that the design review quotes (finding U4). The metal has not been checked for zap current. Each up-diode stripe carries about 133 mA in a 0.23 um met1 line fed from one end, which should be widened or fed from both ends before the pair goes on silicon.

## Power-up and rest states

Every node of the trigger has a rest state held by a DC path, and no rest state is left to charge on a capacitor. This matters most for the two clamp gates while the rail ramps: if GHI rises with the rail, the upper device pulls VMID towards the rail and the lower device holds most of it, which the first circuit did for several us in a 1 us hot plug (2.8 to 3.2 V).

GHI is held at VX by XN3 (1/0.6 um) and GLOW at VSS by XNL3 (4/0.5 um), both low-threshold so that they conduct from about a 1 V rail. Neither is part of the release. Each is enabled by a small latch. GLE, in the lower domain, is set low by ZB at the firing decision, is kept low while GLOW is up, and goes high once GLOW has fallen to about 0.1 V. EQ, in the upper domain, is set low by GHI's rise and goes high once GHI is down and ON has fallen. Each latch has a weak always-on pull-up (0.42/4 um) against a 6 um pull-down gated by its gate, so it trips only when the gate is nearly down, and a MIM capacitor to the rail it rests at, so a rail step cannot flip it. EQ also drives the VMID equalizer, a 0.42/1 um standard-threshold nfet from VMID to VX in the upper domain. It ties VMID to VX at rest and after a release, where the 300 kOhm keeper alone took about 6 us, and it is off from GHI's rise until GHI is down, so it carries nothing into VX while the clamp fires. GLOW's release switches conduct only with ZC high and GLE low, that is between a release and GLOW being down, so in a zap's tail, where ZC can rise and fall again, they leave GLOW alone. PG itself is restored by two low-threshold pfets in series (16/0.35 um each). The one next to PG is gated by ON, so it is off from the first instant of a firing. The one at the rail is gated by U, which is ZB shifted up to the upper domain: a weak leg gated by ZB, a cascode gated by VX and a 1:4 pfet mirror pull U to the rail while ZB is high, and an ONB-gated nfet returns U to VX once the firing has ended. U therefore stays high until ZB has fallen at the release, so the restore never lifts PG ahead of ZC, and it does not wait for GHI to fall either, which after a firing that began part way up a ramp it would not do. Small MIM capacitors from ON and U to VX keep both at VX while the rail ramps, since their gate capacitance to the rail otherwise carried them up and kept the restore off below a 1.3 V rail. While the clamp fires a weak ON-gated nfet (0.42/0.7 um) holds PG at VX, so that the restore's leakage cannot lift it over a 2 us on-time and a firing that begins in a fast power-up does not leave it a threshold below VX. Once GHI is up, a strong hold takes over: two 10/0.15 um standard-threshold nfets in series from PG to VX, the one at PG gated by GHI and the one at VX by ON. Gated by GHI, it does nothing before ZC's edge has moved PG, so it cannot make GHI lead. The ON-gated device lets it go when ON falls at the release, before ZC rises and the restore pulls PG up. Gated by GHI alone, it held PG down against the restore, and the clamp latched on. In a zap it holds XP3's gate at about half the rail, and the 2 kV stress fell from 2.07 to 2.28 V to 1.71 to 2.00 V (hbm2k, extracted blocks, every corner). Nothing in these paths carries current into or out of VX during a firing, apart from the holds' share of the restore's leakage. The shifter's leg draws current from the rail to VSS only while the clamp fires, and nothing at rest.

The benches print how far the held nodes move while the rail ramps (rest_vmid_v, rest_ghi_v, rest_glow_v in hotplug, startup and slowramp). Once the rail is at 3.5 V they are within 0.05 V of their rest levels. Below about 1.3 V the upper domain has less than 0.65 V and the hot corners leak past the holds, so GHI, VMID and GLOW move by up to 0.35 V there, with the rail too low to stress anything. The pull-ups that set the trigger's rest states are resistors or standard-threshold devices, because a low-threshold pfet with its gate a few tens of mV below its source conducts at ff_hot. The hot-plug, startup, slow-ramp and core-sequencing benches run with VCCD at its corner value and at 0.

## Behavioural model

model/bolsterclamp.va is a continuous Verilog-A model of the whole clamp for OpenVAF, with the ports VDDIO, VSS, KICK, SENSE and VCCD. It has no event functions, since OpenVAF compiles cross, timer, transition, idtmod and absdelay but gives wrong answers with them. Every state is an internal node whose voltage obeys one first-order equation, with S(x) a smooth step from 0 to 1 (a tanh over 20 mV):

| Part | Equation |
|---|---|
| rise detector | tau_detect dV_lag/dt = V_DDIO - V_lag, fire = S(V_DDIO - V_lag - v_trip) |
| kick input | K = S(V_KICK - V_CCD/2) S(V_CCD - 1 V) |
| kick start delay and one-shot | tau_kick_delay dk1/dt = K - k1, tau_kick_width dk2/dt = k1 - k2, inject = S(k1 - 1/2) S(1/2 - k2) |
| on-time state | ds/dt = set (1 - s)/tau_set - s/tau_on, with set = fire + inject - fire inject, on = S(s - 1/2) |
| turn-on delay | tau_gate dg/dt = on - g, drive = S(g - 1/2) over a tenth of the swing |
| clamp and leakage | I(VDDIO) = drive softplus(V_DDIO - v0)/r_on + V_DDIO/r_leak |
| test port | V_SENSE = drive V_CCD, through r_sense |

So the on-time state is set to 1 by the detector or the kick and decays with tau_on, the clamp is on while it is above one half, and the gates follow a delay of about tau_gate ln 2. The stack is one knee and slope, V = v0 + r_on I, with both gates driven.

| Parameter | Unit | Where it comes from |
|---|---|---|
| v0, r_on | V, Ohm | clamp_stack alone (benches/model/clamp_iv.sp) with GHI at the rail and GLOW and VX at half of it, as in a zap, at 0.6 A and 1.2 A. The line through the two points |
| tau_gate | s | the trigger core with the clamp stack (the core_ontime deck with its edge made 5 ns long, about the slope of a 2 kV zap), unpowered. Fitted so that the model's TRIG_SENSE crosses half way as long after the rail's half point as GLOW does |
| tau_on | s | the ontime bench (whole clamp, 10 ns edge on a powered rail). Fitted so that the model's sense pulse is as wide as GLOW above half its swing |
| tau_kick_delay, tau_kick_width | s | the kick bench (whole clamp). Fitted so that the model's TRIG_SENSE rises as long after TEST_KICK and stays high as long as the transistors' |
| r_leak | Ohm | the static bench, the rail over its idle current |
| tau_detect, v_trip, tau_set | s, V, s | design values: R1 C1 (30 ns), INV1's trip below the rail (0.9 V), the set switch emptying C2 (1 ns) |

The timing parameters are fitted by running the model through the same decks, with the clamp instance swapped for the model, and solving for each time constant by the secant method (bolsterclamp/model_fit.py). None of them comes from the 2 kV HBM run, which only judges the result.

The model bench (`model`, bolsterclamp/model_bench.py) runs at every corner. It simulates the six block runs on transistors through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` (every block extracted, the clamp array with its fingers merged), fits, runs the model under the same 2 kV zap as hbm2k, and then runs the model with the self-test logic through one test. It prints peak_rail_error_pct, the model's peak rail against the transistors', and count_error_pct, the count times 20 ns against the ontime bench's on-time at that corner. It writes no cache, so every corner fits afresh.

The gates of the real clamp follow the rail closely in a zap, so the turn-on delay is worth fitting at the rail slope of the zap. With the 10 ns edge of the core_ontime bench (0.33 V/ns, half the zap's slope) the fitted delay left the model's clamp 1.5 ns late in the zap, and its peak rail came out 4.35 V against 3.32 V at tt. With a 5 ns edge it is 3.28 V (model bench at tt, extracted core, both).

## Self-test logic

rtl/selftest.sv is a small synchronous block on the 50 MHz bench clock. On a rising edge of `start` (TEST) it drives `kick` for 10 cycles (200 ns) into TEST_KICK, counts the clock cycles for which the synchronised TRIG_SENSE is high, from the first kick cycle until the sense falls, compares the count with the window and shifts the result out.

| Port | Direction | Function |
|---|---|---|
| clk | input | 50 MHz bench clock |
| rst_n | input | asynchronous reset, active low, released through a two-flop synchroniser |
| start | input | TEST from the tester, asynchronous, taken on its rising edge |
| trig_sense | input | TRIG_SENSE, asynchronous, through a two-flop synchroniser |
| shift | input | while high, each clock moves sdo to the next result bit |
| kick | output | to TEST_KICK, high for 10 cycles |
| busy | output | high from an accepted start until the result is ready |
| done | output | high once a result is ready, until the next accepted start |
| pass | output | the count was inside the window and the sense fell before the time-out |
| sdo | output | the result, pass first, then count[7] down to count[0] |

The count saturates at 255 (5.1 us). A measurement ends when the sense falls, or 400 cycles after the kick, and a time-out always fails, so a dead part (count 0) or a stuck sense fails. Every flop resets asynchronously, the kick flop included, so the kick is off while rst_n is low even with no clock. After each accepted start a hold-off counter refuses new starts for 15,000 cycles (300 us), the kick interval of the repeated-kick bench. A start during the hold-off is dropped, not queued. Reset clears the hold-off, so after a reset that follows a kick the tester must itself wait the kick interval.

The count measures TRIG_SENSE, which a kick holds high for a little longer or shorter than GLOW stays above half swing after a 10 ns edge, the on-time of the specification. The model bench prints this offset at every corner (kick_offset_ns, the kick's sense width less the ontime bench's on-time). We set the window when only the core was drawn, with offsets of +15 ns at tt, +74 ns at ss_cold, -13 ns at ss_hot and +1 ns at ff_hot, so -13 to +74 ns. A part of on-time T gives a count of (T + offset)/20 ns, rounded down or up. The window is set so that a part outside 1 to 3 us fails at every corner, with one count of guard:

- low edge: (1000 + 74) ns / 20 ns = 53.7, at most 54 counts, so WINDOW_LO = 54 + 1 = 55
- high edge: (3000 - 13) ns / 20 ns = 149.4, at least 149 counts, so WINDOW_HI = 149 - 1 = 148

With every block drawn, the soft release and the test port's rail-down hold, the offsets are +3 ns at tt, +10 ns at ss_cold, -9 ns at ss_hot, -2 ns at ff_hot and +17 ns at ff_cold (model bench of the whole sign-off run, extracted blocks), so -9 to +17 ns. The same arithmetic then asks for no more than (1000 + 17) / 20 = 50.85, at most 51 counts, so WINDOW_LO = 52, and (3000 - 9) / 20 = 149.6, at least 149 counts, so WINDOW_HI = 148. The window of 55 to 148 lies inside that, so it still fails every part outside 1 to 3 us, and it keeps 63 ns at the low edge (it fails a 1 us part for any offset up to +80 ns) and 11 ns at the high edge (a 3 us part for any offset down to -20 ns) for an offset that the five corners do not show, such as mismatch. We left rtl/selftest.sv unchanged. The cost is that a part with an on-time between 1.00 and about 1.08 us, or between about 2.96 and 3.00 us, fails although it meets the specification.

The nominal parts count 74 (ff_cold) to 116 (ss_hot) in the model bench of the whole sign-off run, well inside 55 to 148.

The self-test bench (`selftest_bench`, bolsterclamp/selftest_bench.py) runs the model with the logic in ngspice, the logic in Icarus through d_cosim, with the model's on-time set for each case. It checks a 2 us part, a 0.8 us and a 3.4 us part, parts that count exactly 55, 54, 148 and 149, a part that never raises the sense, TEST held high (one kick only) and three starts at 12, 112 and 330 us (the second refused). It reads the result through the shift port as a tester would, and prints the number of failed checks. The reset test (`selftest_reset`, rtl/selftest_reset_tb.sv) holds reset with the clock stopped, floating and running, releases it, runs one test and counts the output bits ever seen at X or Z. The flow (`flow`, flow/run_flow.py) takes the logic through the stock OpenROAD flow for sky130hd at 50 MHz, with the slow and fast corners and a 5% derate on cell and net delays, and prints the routing violations and the worst setup and hold slacks.
