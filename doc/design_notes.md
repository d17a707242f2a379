# Design notes

Each note gives the symptom, its cause and the fix. Figures are from the schematic at the named bench and corner.

## Unpowered rail started at -0.36 V

The first hbm2k run at tt started with the rail at -0.36 V and stopped later on a time step too small. The unpowered rail is tied to ground only through reverse junctions, so the operating point failed and ngspice went on from a wrong one. A 10 MOhm tester bleed did not help. Every bench now starts its transient with `uic`, from all nodes at 0 V, which is the real state of an unpowered rail.

## Clamp conducted 0.2 A during a 10 us power-up

The static bench drew up to 0.2 A while the rail ramped through 1.6 to 2.4 V. The down-shifter's cascode was a low-threshold pfet, which leaked into the mirror at rest, and the weak pfet pull-up of node Z does not conduct while VX is below its threshold. Z stayed low and GLOW followed VX. The cascode is now a standard-threshold pfet into two stacked nfet diodes, and Z is pulled up by a 500 kOhm res_high_po, which works at any VX.

## Ladder current of 50 nA

With diodes of W/L = 2/0.6 the static current at tt was 0.07 uA, far below the 1 uA of the plan. The pfet_01v8 threshold rises from 0.81 V at L = 0.15 um to about 1 V at long L. The diodes are now 4/0.3 um.

## Up-shifter mirror at 3.2 V

In the first kick run the up-shifter's mirror device XPM2 saw 3.16 V between gate and source. The core leg drew about 50 uA, which pushed the two pfet diodes far above threshold. The leg is now a 0.42/2 um nfet and the diodes are 4 um wide.

## Floating node at 5.2 V

A NAND's inner node in the one-shot read 5.2 V in the kick run, above the rail. With a maximum step of 20 ns the charge on that floating node was not conserved. The kick bench now uses a maximum step of 2 ns, and the node then stays under 2.6 V.

## Hot plug fired the clamp at ff_hot

The whole-corner run gave 493 mA in the 1 us hot plug at ff_hot. The first gate's pull-ups and INV1 were low-threshold pfets, whose threshold is 0.13 V at ff_hot, so the small lag of TSET and DET behind the rail turned them on. They are now standard-threshold pfets, and the hot plug peaks at 0.22 mA.

## Clamp gates half on at rest at ff_hot

At ff_hot GHI rested 0.18 V above VX and GLOW at 0.2 V, because the drivers' 100 um pull-ups leaked more than their 0.42/2 um pull-downs could sink. The static current there was 66 uA. The pull-downs are now 1/0.5 um, which still lets the gates fall over tens of ns, and ff_hot draws 29 uA.

## Deep n-well junctions stopped the slow-ramp benches

With the upper device's p-well to deep n-well junction modelled by sky130_fd_pr__diode_pw2nd_05v5, the steady, static and kick benches stopped on a time step too small at 6 to 10 us. That model is the p-well to n+ junction, the wrong one. With sky130_fd_pr__model__parasitic__diode_pw2dn the static bench at tt ran to the end, but VMID sat about 0.5 V below VX and the rail drew 306 uA. The answer moved with the smallest change to the netlist, and a zero-volt probe in series with the diode put VMID at 3.9 V, above the rail.

The junction itself behaves. Alone in a small deck and reverse biased at 3.6 V, the pw2dn card carries 2 nA at 125 C and nothing above gmin's current at 27 C, holds 0.64 pF and breaks down only near 16 V. Its area and perimeter are in um2 and um, as the kit's own transistor cards pass them, and `.option scale` does not touch them. The series resistance is what breaks it. The combined kit gives rs = 900e-12 ohm, and ngspice divides rs by the area, so 3000 um2 leaves 3e-13 ohm between VMID and the junction. Through that 3e12 S, the round-off of a node near 1.7 V (about 2e-16 V) becomes a current near a milliamp, while VMID is held by a balance of leakage currents below a microamp. The pw2nd_05v5 card has the same rs. The ps2dn card has it too but ran, because its anode is VSS, the ground node of every bench, where the round-off is far finer.

The p-well junction now uses the kit's resistor-free card of the same junction, sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor from libs.tech/ngspice. spice/kit_junctions.spice wraps it as the combined kit wraps its cards and scales it with the corner's sw_pw_dnw_cj, and both configurations include it. Reverse biased, it gives the combined card's current and capacitance at 27 and 125 C. It leaves out the well's own resistance of tens of ohms, which a reverse-biased junction of about a picofarad does not notice. The deep n-well to substrate junction keeps the combined ps2dn card, so its anode has to stay on the ground node. With both junctions in, the static current is 0.396 uA at tt (0.394 uA before) and 30.19 uA at ff_hot (30.17 uA before), and every row stays met (whole sign-off run, schematic).

## Clamp gates out of step

A powered kick at tt put 2.8 V across the lower device. GHI rose within 0.5 ns of the first gate, while GLOW needed about 2 ns more through the down-shifter, and the upper device pulled VMID up to the rail as a source follower. In a zap at ss_cold the lower chain fired first instead, because node Z lagged VX as it rose, and the upper device saw 3.15 V. Three changes were tried and recorded:

1. A weak stage (XN2H) ahead of the GHI driver. With W/L of 1/0.15, 0.6/0.3 and 0.42/0.5 um the kick stress at tt was 2.83, 2.60 and 3.21 V, the first with the upper gate leading and the others with the lower one leading.
2. A 70 fF capacitor from Z to VX, so the lower chain fires only through the down-shifter, and XN2H at 0.42/0.4 um. The HBM stress is now 2.33 to 2.67 V over corners (limit 3.0 V) and the peak rail is at most 4.21 V. The kick stress is 2.60 to 2.74 V (limit 1.98 V).
3. A slower GHI pull-up (20 um) so that the upper device follows GHI slowly. The upper device's gate is bootstrapped by VMID, so GHI still rose in about 2 ns and VMID reached 2.84 V at tt.

The release is out of step too. In the ontime run at tt GHI falls at 1.37 us and GLOW about 0.2 us later, because Z recovers through its 500 kOhm pull-up, so the upper device holds most of the rail until GLOW falls. Matching two paths through different domains does not hold over corners, so the fix had to be structural (the next notes).

## Regulated GHI driver was too slow

The first structural try sensed VMID with a common-gate nfet biased a threshold above VX and mirrored its current onto the GHI pull-up, so GLOW alone would decide both edges. In the kick at tt VMID still fell to 0.1 V at turn-on. The lower device pulls VMID down within 0.15 ns of GLOW crossing its threshold, and the bias, which can only run while the clamp fires, was not up by then. The reference current also flowed into VX, and the pull-up's DIBL leak at rest lifted VX by 0.17 V. This driver was dropped.

## GHI driver copied from the GLOW driver

Both gate drivers now switch from the same edge. ZC, the input of the GLOW driver, kicks the input of the GHI driver (PG) through a 2 pF MIM capacitor, so XP3 and XN3 switch with XPL3 and XNL3. A 20 pF capacitor from VMID to VX absorbs what skew is left, and with it the kick stress at ff_hot went from 2.11 V to 1.97 V. The kick stress is now 1.69 to 1.97 V over corners and 1.82 to 1.92 V over 30 mismatch seeds at tt (bench kick, schematic). VMID still leaves VX by up to 0.34 V at turn-on at ss_cold, because the upper device's gate is bootstrapped by VMID while the lower one's is not. That budget of the plan is on the pending list.

## PG did not follow the rail in a zap

With the copied driver the 2 kV zap put 3.8 V on XP3's gate at tt. PG rests at the rail only through a weak restoring pfet, which is off once ON rises, and in a zap ON rises about 2 ns before ZC falls. Through that time C3 held PG near ZC, and ZC's kick then took PG to 0.2 V. Two changes fixed it. The 70 fF capacitor on Z now goes to VSS, so Z lags VX in a zap and the lower chain fires early, with GHI following through C3 from the same edge. A diode to VX and two diodes from the rail bound PG. The zap stress is now 2.11 to 2.33 V and the peak rail 3.30 to 3.69 V (bench hbm2k, schematic, four corners).

A latch on PG, set by the kick and holding the rest state between firings, was tried before that. Its rest state flipped during the zap and at power-up, and the zap stress reached 4.4 V, so it was dropped.

## Timer release crawled through the first gate

At ff_hot VX rose by 0.2 V over the last 0.7 us of a kick. TSET rises with a 2 us time constant, so the first gate and the inverter after it sat in their transition region for hundreds of ns, and their shoot-through current flowed into VX. A pfet from the rail, gated by ON, now snaps TSET up once ON starts to fall. This shortened the on-time to 1.08 us at ff_hot, so R2 went from 750 kOhm to 1 MOhm, and the on-time is now 1.40 to 1.92 us (bench ontime).

## Level shifters above 1.98 V in a kick

Once the clamp devices were in step, other devices showed up in the kick. In the test port the two stacked pfet diodes need about 2.5 V at 20 uA at ss_cold, so YK fell below VX and the mirror saw 2.5 V. It now has one diode and a 1:2 mirror. In the down-shifter Y sat above VX at ff_hot and the cascode XPC saw 2.7 V for a few ns while Y charged. The diodes are now wide low-threshold devices, and capacitors from Q to Y and from QK to YK carry the step across the cascodes.

## GHI rode up on VMID after a fast power-up

A 100 ns power-up to 3.6 V fires the clamp, and at its release the lower device saw 3.26 V at ss_cold. GLOW fell while the rail was still recovering, VMID rose, and the upper device's gate rode up with it against the 1/0.6 um pull-down. A low-threshold nfet from GHI to VX, gated by VMID, now pulls GHI down once VMID is a threshold above VX, which brings the figure to 2.63 V (bench ramp100, ss_cold). That was still above 1.98 V and went on the pending list, until the rest holds below brought it under 1.98 V. Three other tries made the kick worse and were dropped: a capacitor from VMID to PG, a weaker GLOW pull-down, and the GHI pull-down returned to VMID instead of VX, which upset the rest state.

## Supply current rang point to point

The first whole run gave 1.06 mA in the held-kick case at ss_hot, 5 us after the firing had ended. The clamp current alternated between +1.06 and -1.02 mA from one time step to the next, which is the trapezoidal rule ringing in the 2 nH and 1 nF of the bench supply. The powered benches now integrate with Gear's method, and the same case reads 0.018 mA.

## A kick at 3.6 V left no margin

The kick row runs at each corner's own supply, so ss_cold and ss_hot saw only 3.0 V. The repeated-kick bench runs every corner at 3.6 V, and there the first kick already put 2.03 V across the upper device at ss_cold (bench repeat_kick, schematic). GLOW still leads GHI at turn-on by about 0.5 ns, and every firing then leaves VX about 50 mV low, which the cold ladder returns over hundreds of us. With kicks 100 us apart VX settled 0.13 V low and the figure reached 2.13 V. At 300 us the train settles 35 mV low, and at 1 ms the figure did not improve further, so we chose 300 us as the kick interval. Four structural tries were recorded:

1. A 3 pF MIM capacitor from GHI to GLOW, with XN3 at 1/0.7 um, a third PG diode and XPGR at 0.42/0.5 um. GLOW's edge now carried GHI with it, the repeated kick read 1.94 to 1.97 V at all four corners and the 2 kV peak rail fell by 40 mV. A 1 us hot plug, though, drew 42 mA at ff_hot and 101 mA at ss_hot (limit 5 mA). While the rail ramps PG lags it, so XP3 lifts GHI towards the rail (the hot-plug note below), and the capacitor lifts GLOW with it. This was dropped.
2. The same capacitor at 1.5 pF. The hot plug still drew 5.7 mA and the repeated kick read 1.99 to 2.10 V.
3. The capacitor switched onto GHI by an nfet gated by ON, so it is off at rest and during a plug. The hot plug drew 0.53 mA at most, but the repeated kick read 2.00 to 2.09 V and the kick 2.04 V at ff_hot. With a keeper that precharges the switched plate to VX the kick rose to 2.43 V.
4. Stronger or low-threshold gate pull-downs, and a stronger PG restore, with the direct capacitor. Each one either fired in the hot plug (10 to 37 mA) or raised the kick above 2.2 V.

The circuit stayed as it was, and the repeated kick went on the pending list with its figure, until the rest holds below made room for the capacitor. The first try shows where the next structure must act: GHI's rest state while the rail ramps, after which the coupling capacitor can stay.

## Hot plug puts the rail across the lower device

The hot-plug bench now prints the device stress as well. In a 1 us plug to 3.6 V GHI follows the rail, and the upper device pulls VMID up to within 0.5 V of the rail. The lower device then holds 2.6 to 3.2 V for several us until the keeper returns VMID, and VX overshoots to 0.63 of the rail through the 20 pF VMID capacitor (bench hotplug, schematic and extracted). The clamp itself stays off, because GLOW stays low, so the hot-plug row is met. The rest holds of the note Rest state by structure below have since fixed it.

Reading the waveforms at ss_hot, GHI leaves VX before any device conducts: below a 0.7 V rail the upper device's gate-drain capacitance drags it up, and its only pull-down, XN3, is gated by PG, which still sits near VX. From about 1 V on, XP3 conducts because PG lags the rail. The ON-gated restore (0.42/2 um) supplies far less than the 4 uA that C3 needs at 3.6 V/us, and PG reaches only 2.9 V when the rail reaches 3.6 V. A restore 14 times stronger brought the hot-plug current of the coupled-gate circuit down but lifted PG 8 ns early at every release and raised the kick to 2.4 V (first note above). A second restore path, a pfet gated by VX in series with one gated by GHI, so that it cannot act before GHI falls at a release, changed nothing, because GHI is already dragged up when it would start (hotplug at 3.6 V: 2.70 to 3.18 V with and without it, schematic). A 100 kOhm resistor from GHI to VX did not hold GHI against XP3 either (3.23 V at ss_hot, extracted). The next structure needs a GHI hold at rest that works below a 1 V rail and lets go only after ZC has risen at a release.

## Lower clamp device above 1.98 V at a cold kick release

The first crossings run (`make crossings`, doc/crossings.md, schematic) put 2.13 V across the lower clamp device in the kick bench at ff_highrc_cold (ff, 3.6 V, -40 C, high resistors and capacitors) and 2.02 V at sf_cold (sf, 3.3 V, -40 C), against the kick_stress limit of 1.98 V. Every other crossing figure met its limit. Both peaks come at the release. At ff_highrc_cold GLOW is down to 0.61 V while GHI is still 0.8 V above VX, and the rail rings up to 3.82 V as the clamp current stops, so VMID reaches 2.13 V. This is the out-of-step release behind the fast power-up stress and the VMID budget on the pending list, now showing in a kick.

Giving the GHI pull-down XN3 the GLOW pull-down's length of 0.5 um brought the two figures to 2.00 and 1.88 V, which still misses at ff_highrc_cold. Shorter still made it worse there, 2.10 V at 0.45 um and 2.21 V at 0.4 um, and doubling the width of XN3V left it at 2.13 V (bench kick, schematic, both crossings). No single size fixes it, and each change shifts the release balance that the four sign-off corners were settled on, so the circuit stays as it was and the miss is on the pending list. On the extracted core, with the GHI pull-up at 25 fingers, the same crossings read 1.9803 V at ff_highrc_cold and 1.92 V at sf_cold, so the first still misses by a fraction of a mV.

## The kick failed again on the extracted core

With the core drawn, the whole-clamp kick put 2.00 V across the upper device at tt and 2.04 V at ff_hot, against 1.85 and 1.97 V on the schematic. PG carries 0.22 pF of wiring and plate capacitance, which takes a tenth off C3's swing, so GLOW led GHI by about half a ns at turn-on. Scaling the GHI pull-up in the extracted netlist by 1.25 and 1.5 gave 1.98 V at ff_hot for both, and then the down-shifter cascode XPC became the worst device at 1.984 V, because Y lagged Q's 1.1 V step. XP3 now has 25 fingers against XPL3's 20, and the Q to Y capacitor went from 14 to 18 um a side. The kick reads 1.77 to 1.97 V over corners and 1.82 V over 30 seeds (whole run, extracted core). Shorter GHI or GLOW pull-downs were tried against the cold release in the same way and made tt and ss_hot worse.

## Drawn resistors above the schematic

The extracted core's on-time was 12% longer than the schematic's. Magic extracts each 20 um strip as its own res_high_po_0p35, and the kit's model adds a contact head of about 3 kOhm to each, so R2 (50 strips) is 1.135 MOhm against 0.973 MOhm for one 1000 um instance at tt. The on-time of 1.51 to 2.16 us (core_ontime bench, extracted) is well inside 1 to 3 us, so the drawn value was kept.

## Drawing the core

The first drawn core had DRC errors that are worth knowing for the next cell. A poly contact bar as wide as a single-finger gate broke the npc, licon and poly-to-diffusion spacing rules, so the bar now runs 0.11 um past the outer gates. The last contact on a bar needs 0.1 um of li beyond it. Separate n-wells must stay 4.5 um from the deep n-well, so the VDDIO n-wells join its ring instead. Via pads on the MIM top plates were under the met3 minimum area. Long MOS-capacitor rows left p-diffusion more than 15 um from an n-tap (latch-up rule LU.3), so each row got a tap strip, and the 100 um decoupling gates are grouped in threes with a tap strip per group. Overlapping guard ring strips made non-square contacts at the corners, which are now left out.

## Model turn-on delay fitted at the wrong slope

The first fitted model put the 2 kV peak rail at 4.18 V against 3.32 V on transistors at tt, a 26% error (model bench at tt, extracted core, run while fitting). Its turn-on delay came from the core_ontime deck, a 10 ns rail edge (0.33 V/ns), and the gate drive was a first-order lag from the set. In the transistors the gates follow the rail, so they reach half swing at about the same rail voltage whatever the slope, while the model counts a fixed time from the detector's trip. A delayed step in place of the lag gave 4.35 V, and a gate that follows half the rail through a lag gave 4.88 V. The fix was to fit the delay with the core_ontime deck's edge made 5 ns long, about the slope of the zap, with the delayed step. The peak rail error is now 1.0 to 6.2% over corners (model bench, whole sign-off run).

A first sense output that switched sharply with the gate also stalled the secant fit. The deck's 5 ns step limit let ngspice jump across the edge, so the measured delay moved in steps and two trial values gave the same figure. The sense now follows the gate node, whose charge the step control tracks.

## Planted clamp fault first aimed at the zap

The planted fault that netlists the lower clamp device with 60 fingers was first aimed at hbm_2kv_peak_rail. With a tenth of the device the pin current of the 2 kV zap never reaches 1.15 A at tt, so the hbm2k post stopped on its turn-on figure and the row got no value, which sign-off does not count as a catch (a run without a value still fails CI). The fault is now aimed at kick_stress, which it breaks at every corner (2.42 to 3.02 V against 1.98 V, whole sign-off run).

## Rest state by structure

A 1 us hot plug to 3.6 V put 2.66 to 3.18 V across a clamp device (bench hotplug at 3.6 V, schematic), a 10 us start-up 1.95 to 2.04 V and a 100 ns power-up that fires the clamp 1.97 to 2.63 V. PG had no DC rest state while the rail ramped, so XP3 lifted GHI and the upper device lifted VMID. The new structure holds both gates by DC paths and couples them, and each row below started a new count of attempts with it. The figures of steps 1 to 7 are from `signoff sim` on the schematic at 3.6 V, those of steps 8 to 10 on the extracted core.

1. A PG restore of two low-threshold pfets in series, gated by ON and by U, ZB shifted up to the upper domain. The hot plug read 2.23 V at ss_hot. Below a 1.3 V rail ON and U sat above VX, carried up by their gate capacitance to the rail, so the restore stayed off, and nothing held GHI (XN3 is gated by PG, which still lagged).
2. The same with 8/0.35 um restore devices, the 3 pF GHI to GLOW capacitor in the clamp stack and low-threshold gate pull-downs (XN3, XNL3), which are the gates' rest holds. The hot plug read 1.94 V at ss_hot, but GLOW now followed GHI up through the capacitor.
3. 100 fF MIM capacitors from ON and U to VX, so both rest at VX while the rail ramps. The hot plug read 1.82 to 1.97 V at every corner. The kick at ff_hot then read 2.12 V. The restore's leakage lifted PG by 0.4 V over the on-time, and at the release C3 kicked PG 0.2 V above the rail. A weak nfet gated by ON now holds PG at VX while the clamp fires, so PG's firing state is a DC one as well.
4. The kick then showed the shifter itself, the cascode XNUC at 2.1 V while QU stepped down and the mirror device XPUM at 2.0 V while U dipped below VX. A 100 fF capacitor from QU to YU carries the step across the cascode, and XNUP went from 0.42/4 to 0.42/1 um, because its gate capacitance carried ONB's fall onto U.
5. A 100 ns power-up that fires the clamp part way up the ramp put 2.02 to 2.11 V across XP3's gate. PG lagged the rail by 0.7 V when the firing started, and ZC's fall then took it below VX. The ON-gated hold went from 0.42/4 to 0.42/1 um and the restore devices from 4/0.35 to 8/0.35 um, which brought ramp100 to 1.90 to 1.97 V. A hold made of two nfets in series, gated by ON and by U, was dropped, because its middle node was left at VX and then put 2.0 V, and with a tie to PG 2.7 V, on one of them. The U-gated restore device now sits on the rail side, since next to PG it dragged U down with PG's step.
6. Ten kicks read 2.02 V at ss_cold. The repeated-kick deck allowed 100 ns steps, and in three of the ten kicks the solver stepped over the whole 30 ns release in one 64 ns step. With at most 25 ns a step every kick reads 1.91 V. A return current into VX while the clamp fires (a pfet gated by ONB and a resistor, to make up what Z's pull-up draws from VX) had been added against the same figure before the step was found. It halved the kick's VX split at ss_cold but left VX 0.1 V high at ff_hot, and on the drawn core Z, whose resistor it sat beside, rose to 2.01 V at each turn-on, so it was taken out again.
7. Pull-downs of 2 um instead of 1 um, to hold GLOW lower at a 1 V rail, let the gates fall too fast at the release, and the kick read 2.24 V at ss_cold. Standard-threshold pull-downs, tried against the cold crossing below, read 1.98 V on the hot plug at ss_hot. Both were dropped.
8. The first drawn core read 2.03 to 2.06 V in the repeated kick, on the U-gated restore device at tt and ss_cold. U's bus track ran beside PG's over the whole core, 31 fF of coupling, and PG's fall at turn-on pulled U 0.3 V below VX. U's track now runs between the VSS and VX tracks.
9. The fast power-up read 2.04 V at ss_cold with the drawn PG wiring. The restore devices went to 16/0.35 um, which gave 1.98 V at ss_cold and 2.00 V at ss_hot, where PG now sat a threshold below VX for tens of ns while the rail went on rising.
10. The ON-gated hold at 1/0.5 um brought the fast power-up to 1.87 to 1.97 V but pulled PG down in the few ns between ON rising and ZC falling, so GHI led GLOW and the kick read 2.06 V at ff_hot. At 0.42/0.7 um the fast power-up reads 1.91 to 1.97 V and the kick 1.64 to 1.97 V.

On the extracted core every project row is now met at every corner (figures in the datasheet). The rest windows of the plan hold at a 3.6 V rail. Below about a 1.3 V rail the hot corners still leak past the holds. In a 1 ms ramp at ff_hot GHI rises to 0.35 V above VX at a 0.7 V rail, VMID falls to 0.26 V below VX and GLOW rises to 0.37 V near a 1 V rail, and the clamp draws about 90 uA there (bench slowramp, printed as rest_ghi_v, rest_vmid_v and rest_glow_v). The lower domain's inverters have only 0.3 V of VX to work with at that point. The stress stays under 1.97 V because the rail is low.

## The cold crossing release with the new holds

The crossings run on the redrawn core (`make crossings`, extracted core) puts 2.11 V across the upper clamp device at the release of a kick at ff_highrc_cold (ff, 3.6 V, -40 C, high resistors and capacitors), against 1.98 V (it read 1.9803 V before the rest holds). Every other crossing figure is met. The low-threshold pull-downs release the gates in about 13 ns there, the clamp current stops as fast, and the rail rings up to 3.90 V while VMID stays 0.15 V below VX. Three tries on the schematic, all at that crossing: standard-threshold pull-downs read 2.08 V, and the hot plug then read 1.98 V at ss_hot; pull-downs of 0.7 and 0.8 um length read 2.09 V and of 1.0 and 1.2 um 2.01 V; of 1.5 and 1.8 um 1.97 V, but the hot plug then read 2.02 V at ss_hot, because the same devices are the gates' rest holds. The holds want strength at a 1 V rail and the release wants weakness at 3.6 V, and one device cannot give both, so the circuit keeps 0.5 and 0.6 um and the crossing stays on the pending list. A hold that stays strong at a low rail but limits its current at a full one would serve both. With every block drawn the crossing read 2.12 V, and with the PG firing hold (Gate tracking through a powered kick) it reads 2.11 V (`make crossings`). The first rest-state attempt below is such a hold, and it failed on the 100 ns power-up. With the soft release (A kick's release at the fast, cold corner, below) the crossing reads 1.966 V, on the test port's sense inverter, and 1.947 V on a clamp or trigger device, with the gates falling over 157 and 161 ns, and every crossing figure is met (`make crossings`, every block extracted).

## The whole sign-off run filled CI's disk

CI stopped with "No space left on device" in the whole-clamp run. Every bench wrote every node of the run, and three quarters of the vectors were the kit models' internal body nodes (#body, #dbody, #sbody), so the run left 14 GB of raw files (the 30-seed kick alone 6.9 GB). The benches now `save nointernals`, which keeps every node voltage that the stress check reads.

## Pad capacitance of the first cut

The first drawn pair had 33 down-diode stripes (0.90 Ohm) and 0.41 um tap stripes, and PAD read 531 fF at ss_hot in the pad_cap bench, over the locked 500 fF. The met1 along the diode stripes and the li under it were most of the 205 fF of wiring, and Magic counts most of it as fringe to the substrate and to the tap stripes beside it. Tap stripes of 1.2 um, which hold the rails' met1 further off, brought it to 477 fF. With 29 down stripes the down diode's drop at ss_cold (2.36 V on paper, 2.31 V in pad_hbm) matches the up diode's, and PAD reads 433 fF at ss_hot.

## Pad zaps stalled in ngspice

Every pad_hbm run stopped with "Timestep too small", first late in the positive zaps and, with the tolerances loosened to 1e-5, 23 to 28 ps into every negative zap at ss_cold. ngspice 45 carries a junction's sidewall charge above fcs times php on with the bottom junction's terms, so the charge jumps where the down diode passes 0.1 V forward (php is 0.2 V on the pw2nd_05v5 card), and Newton cannot cross the step. Loosened tolerances got past it with 33 stripes and not with 29. The bench now sets fc and fcs of both pad diodes to 1e-4, which leaves the reverse-biased junction as the kit has it, and runs at the default tolerances. That needs the diodes' names, so the pair's extraction enters the whole-clamp configuration with its stripes merged into the schematic's XDUP and XDDN.

## Machine model at 200 V

The machine model at 200 V (200 pF, 0.5 uH, 10 Ohm) drives 3.3 A into the rail, 2.5 times a 2 kV HBM zap, and the rail reaches 5.8 to 7.0 V with the GHI pull-up XP3 at 3.3 to 3.8 V (`make mm`, extracted core). At 100 V it stays under 4.3 V and 2.6 V. With PG's firing hold drawn the rail is unchanged, and the worst device is the test port's kick leg XNK, at 2.96 to 3.56 V at 200 V and at most 2.18 V at 100 V (`make mm`, every block extracted). The clamp is sized for HBM, and nothing in the specification asks for the machine model, so the design is unchanged and the miss is in the datasheet.

With the fifth corner, `make mm` stopped at ff_cold at 100 V: ngspice reported "Timestep too small" 54 ns into the zap on the test port's node QK, and the make target ended with an error before writing its table. The 200 V run at ff_cold finished (4.83 V peak rail, 2.44 V stress). No change was made for it, and the datasheet gives the table typed from the log with the 100 V run at ff_cold marked as not run to the end.

## The sense inverter above VCCD on the drawn port

With the clamp stack and test port drawn, the kick read 2.01 V at ff_hot, and ten kicks the same, on the sense inverter's nfet (XNS1, Vds). In the port's upper bus the SB track ran beside GLOW's and coupled 7.2 fF, so GLOW's 1.6 V rise at turn-on lifted SB 60 mV above VCCD (1.95 V) before XNS1 pulled it down. GLOW's track now sits at the end of the bus beside VSS, the coupling is 0.5 fF, and the kick reads 1.96 V and ten kicks 1.98 V at ff_hot (`signoff sim`, every block extracted).

## The dropped-zero fault once the stack was drawn

The planted fault that netlisted the lower clamp device with 60 fingers instead of 600 was caught by kick_stress while the stack was a schematic. With the stack drawn, a netlist that no longer matches the layout is refused by the extraction match before any bench runs, so the fault would have tested LVS and not the row. The fault now draws the lower array with one pair of rows instead of three and netlists it to match (200 fingers), which LVS accepts. A scratch run read 2.45 V on kick_stress at ff_hot and 5.87 V on the model's own 2 kV peak rail at tt, so both rows catch it. The layout script gained a row-pair count per array for it, and the drawn stack is unchanged (per-layer XOR empty).

## Gate tracking through a powered kick

The pending list gave kick.vmid_offset_v as 0.12 to 0.17 V, which are the kicks at each corner's own supply. At 3.6 V the same bench read 0.12 (ss_hot) to 0.22 V (ss_cold) on the extracted blocks (`signoff sim` kick at vdd=3.6, every corner). Read in three windows, the offset has three causes:

- Turn-on, the first 20 ns. The clamp empties the rail's 1 nF faster than the 2 nH supply can follow, so the rail dips by about 1 V in 1.5 ns and VX by half of that. GLOW follows VX through XPL3. PG was left on C3, tied through ZC to VSS, so XP3's drive rail - PG fell by the whole dip (to 0.75 V at ss_cold), GHI stood 0.25 V above the dipping rail and VMID rose 0.22 V above VX.
- The on-time. With GHI at the rail and GLOW at VX, VMID - VX is rail - 2 VX, twice VX's split. An ammeter in every VX connection (a scratch run at ff_hot) showed Z's 100 kOhm pull-up drawing 16 uA from VX while Z is low. Over the last 140 ns, as TSET crossed the NAND's and the ONB inverter's thresholds, those two passed 37 and 30 uA from the rail into VX. By the end of the on-time VMID was 0.14 V above VX at ss_cold and 0.06 V below it at ff_hot.
- The release. The rail overshoots as the clamp current stops. GHI falls towards VX, which rises, while GLOW falls towards VSS, which does not, so GHI - VX leads GLOW down. That put VMID 0.11 to 0.16 V below VX, and it stays there after the release until the keeper returns it.

Three attempts, each run as a schematic core in a scratch copy (`signoff sim` kick at 3.6 V, every corner), except where extracted is named:

1. A strong firing hold on PG: two 10/0.15 um nfets in series from PG to VX, one gated by GHI and one by ON. PG now follows VX through the dip. Gated by GHI alone, a single device held PG against the restore at the release, and the clamp latched on, with VMID 0.98 V off VX and 3.5 V on a device. The ON-gated device in series lets go when ON falls, before ZC rises. The turn-on window fell to 0.11 to 0.14 V on the schematic and 0.10 to 0.12 V extracted. The whole kick at 3.6 V fell to 0.105 V (ss_hot) to 0.162 V (ss_cold) extracted, from 0.120 to 0.222 V. In a zap the hold also keeps XP3's gate at half the rail, and XP3's gate had set the HBM stress: that fell from 2.07 to 2.28 V to 1.71 to 2.00 V (hbm2k, extracted). Kept and drawn.
2. A return current from the rail into VX while the clamp fires, from a pfet gated by ONB and a resistor matched to Z's pull-up, with a low-threshold XPH to end the timer sooner. The on-time drift went (-0.03 to -0.01 V at tt and the ss corners), but the release offset then stood alone at -0.11 to -0.14 V at every corner. At ff_hot the split rose to 0.13 V, and the on-time fell to 0.95 us, under the specification's 1 us, because the low-threshold XPH leaks TSET up. Dropped. The same return current had been tried against ten kicks before (Rest state by structure, step 6).
3. A MIM capacitor from GHI to VDDIO, so that GHI follows the rail's dip and overshoot. With 1 pF the turn-on offset went to +0.10 V at ff_hot and -0.11 V at ss_cold. With 2 pF it went to -0.14 to -0.21 V at turn-on and +0.18 to +0.24 V at the release. Whichever way, the corners spread by more than the budget. Dropped.

Also run beside these: XP3 at 20 and at 30 fingers (turn-on 0.11 to 0.13 V and 0.13 to 0.14 V) and both drivers at half width (0.11 to 0.17 V).

At turn-on both gates rise by 1.8 V in about 1 ns while the rail dips by 1 V, so the budget's 0.1 V asks for about 50 ps of skew between two drivers in different domains, at every corner. The copied drivers reach 0.10 to 0.12 V there, and the drift and the release add as much again. The plan names the structure that would meet it, an upper-domain stage that regulates VMID against VX, and that stage was tried early on and was too slow (Regulated GHI driver was too slow). The item stays pending with its best figure.

## Rest state budget: three attempts at the holds

With the PG firing hold drawn, two rest readings still miss the budget's 0.3 V window below a 3.6 V rail (extracted blocks, `signoff sim` at 3.6 V). In the 1 us hot plug at ss_cold GHI falls 0.3006 V below VX at a 1.65 V rail. In the 1 ms ramp at ff_hot GHI rises 0.347 V above VX at a 0.6 to 0.77 V rail. At that rail the upper domain has 0.3 to 0.4 V. PG sits at the rail, so XN3 has only rail - VX of gate drive, and the 125 um of XP3 leaks GHI up to the rail at 125 C. XN3 and XNL3 are also the gates' release pull-downs. Three attempts on the schematic core, all four corners at 3.6 V:

1. XN3 and XNL3 at 4/0.5 um, each with 5 kOhm of poly in series, to be strong in subthreshold and current-limited at full drive. GHI read +0.274 V in the slow ramp at ff_hot and -0.278 V in the hot plug at ss_cold, both within 0.3 V. But in a 100 ns power-up the hold must carry about 160 uA of GHI's ramp current. Through the resistor GHI lagged VX by 0.26 V and GLOW rose to 0.45 V, and the firing then put 2.29 V on the upper device (ramp100, ss_cold). The kick's offset also rose to 0.17 V at ff_hot. Dropped.
2. XN3 at 2/0.6 um. The slow ramp still read +0.313 V, and the kick read 2.14 to 2.28 V, because GHI now fell ahead of GLOW at the release. Dropped.
3. XN3 at 2/0.6 and XNL3 at 2/0.5 um. The hot plug read -0.296 V and the slow ramp +0.313 V. The kick read 1.97 to 2.26 V, ten kicks up to 2.26 V, and the 100 ns power-up 2.26 V. Dropped.

The holds want strength in subthreshold at a 0.7 V rail and a slow release at a full one. While one device serves as both, no size gives both, so the item stays pending with the figures above. No device sees more than 1.96 V in either bench.

## VX in the tail of a zap with the PG firing hold

With the PG firing hold drawn, hbm2k.vx_ratio_min read 0.454 at ss_cold and 0.464 at tt, against the plan's 0.47 (whole sign-off run, extracted blocks). Before the hold it read 0.470 and 0.474. Both lows fall in the zap's tail, with the rail between 2.0 and 2.2 V. While the rail is above 2.5 V the ratio is 0.48 to 0.51 at every corner, with or without the hold (scratch runs of both cores). In the tail, in both circuits, the down-shifter's leg runs out of headroom near a 2.2 V rail, Z rises, and the lower gate turns off and on again as the rail falls through 2 V. The hold keeps GHI at the rail through this, so VMID stays higher and VX lower as GLOW drops. No device is stressed there (the zap's worst stress, 2.00 V at ss_cold, comes 7 ns into it, as the clamp turns on), and the figure is printed only, so the design is unchanged and the plan's budget is on the pending list.

Three attempts at VX in the zap's tail followed, on the wired schematic core (`signoff sim` hbm2k at ss_cold and tt), before the fifth corner's figure was known: ladder diodes four times wider read 0.4728 against 0.4727 at ss_cold, the split decoupling at 11 units to the rail and 13 to VSS read 0.440, and Z's pull-up at twice the resistance read 0.472 and let a 1 us hot plug fire the clamp at ss_hot (1 A). With the soft release and the redrawn core the whole sign-off run reads 0.474 at ss_cold and 0.478 at tt, within the plan's 0.47, and 0.459 at ff_cold, where the low comes at 850 ns with the rail falling from 2.3 to 2.0 V and the lower gate turning on again. The item stays pending for ff_cold.

## A kick's release at the fast, cold corner

At ff_cold (ff, 3.6 V, -40 C, low resistors and capacitors) the landed core put 2.08 V on the upper clamp device at the release of a kick, of ten kicks and of a 100 ns power-up (`signoff sim`, every block extracted). The low-threshold pull-downs XNL3 and XN3 were both the rest holds and the release, and at fast and cold they dropped both gates in about 13 ns. The clamp's 1.5 A then stopped as fast, the supply's 2 nH rang the rail from 3.13 to 3.89 V, and VMID was left 0.12 V below VX, to relax through the 300 kOhm keeper over about 6 us. The same core read 2.078 V with its drawn wiring capacitance added to the schematic, which is how the scratch runs below were made (a copy of the trigger core with the landed layout's 355 wire capacitors, labelled "wired").

The release now has a path of its own. GLOW falls through RL (res_high_po, 0.35 x 25 um, about 110 kOhm) and GHI through RH (0.35 x 31 um, about 135 kOhm), each into its own gate capacitance, so the fall is set by a resistor and varies little over corners. Each hold is enabled by a small latch, GLE in the lower domain and EQ in the upper one. The firing decision (ZB) sets GLE low and GHI's rise sets EQ low, and each latch goes high again only once its gate is down, so the holds take over after the release. EQ also drives the VMID equalizer XNEQ, which ties VMID to VX at rest and after a release. Its gate comes from EQ, in the upper domain where it sits. With every change below drawn, the kick at ff_cold reads 1.967 V on the test port's sense inverter and 1.914 V on a clamp or trigger device, the gates fall over 122 and 128 ns, the rail overshoots its settled level by 0.2 mV, and VMID is within 10 mV of VX 1 us after the gates are down (whole sign-off run, extracted blocks). Ten kicks and the 100 ns power-up at ff_cold read 1.929 and 1.913 V on a clamp or trigger device.

## Soft release: what failed on the way

Each of these was a scratch run of the wired core (`signoff sim` kick, repeat_kick and ramp100 at 3.6 V, five corners) unless another run is named.

- Holds enabled by plain gates (EQ = NOR(ON, GHI), and a GLOW-down detector for GLOW's hold). In a 100 ns power-up GHI's coupling dragged GLOW to about 0.65 of VX, which switched GLOW's hold off, and ramp100 read 2.23 V. The enables became latches that the firing decision sets and that reset only once the gate is down.
- Enable devices in series with the holds. The node between them floated and XNE2 saw 2.09 to 2.16 V. The latches hold every node by a conducting path.
- The latch inverters at L = 1 um. Their outputs were kicked below their rail by their own gates and XPEB and XPGB saw 2.0 to 2.12 V. They are now 0.42/0.5 um, and each latch node has a MIM capacitor to the rail it rests at.
- An ON-gated reset of EQ. It let go of GHI's hold 30 ns early in the 100 ns power-up. It was removed.
- GLOW's release switch gated by ZC alone. In a zap's tail, where ZC rises and falls again, it held GLOW down and the 2 kV zap read 2.09 V at ss_cold against 1.99 V. The switch is now in series with one gated by GLEB, so it conducts only between a release and GLOW being down, and XNL3 went from 1/0.5 to 4/0.5 um to hold GLOW through the 100 ns power-up.
- Latches that tripped with GHI - VX near 0.6 V. The hold then switched on while the gate was still half up, and its snap dumped charge into VMID (-0.13 to -0.18 V, ten kicks 1.981 V at ff_cold). The always-on pull-ups of the latches are now 0.42/4 um, so they trip lower. RH is a little above RL, so GHI - VX keeps pace with GLOW as VX rises during the release.
- GHI's hold in series with a PG-gated device, as XN3 was gated before. The node between floated and XN3 saw 1.97 V in ramp100 at ss_hot. XN3 is gated by EQ alone. On the plain schematic, with no wiring capacitance, a 100 ns power-up at ff_cold then fired the lower chain ahead of ON while EQ still held GHI down, and the upper device saw 2.47 V. The landed core on the plain schematic read 2.09 V in the same case, and both read 1.92 V or less with the wiring capacitance, so the plain schematic's race is left to the drawn core's figures. On the drawn core a 30 ns power-up at ff_cold then read 2.17 V on the upper device 27 ns in, at the turn-on, against 1.96 V for 100 ns (`make sweep-ramp`, extracted), which no row covers; its cause was not traced further, and a PG-gated enable in series with the EQ-gated hold, with the floating node it brings, would be one thing to try.
- Latch pull-downs of 2 um. At ff_hot both latches tripped with their gate still 0.45 V up, the holds snapped the gates down out of step, and VMID fell 0.21 V below VX at the release (ramp100 and the fourth of ten kicks, 1.968 V on the upper device, whole sign-off run on the extracted blocks). At 6 um they trip near 0.1 V and the 100 ns power-up reads 1.91 V there (`signoff sim`, extracted, scratch copy).
- The equalizer at 0.42/1 um. At rest it tied VMID to VX with about 7 kOhm, so in a 1 ms power-up at ff_hot the lower clamp device's leakage, which the upper one does not match, pulled VX down through it to 0.24 V at a 1 V rail and 0.38 V at a 2 V rail. GLOW then followed VX up to 0.38 V, GLE's latch lost its rest state, and the clamp drew 86 uA near a 2 V rail (slowramp, extracted, scratch copy). At 0.42/4 um GLOW stays under 0.01 V from a 2 V rail and VMID is still back within 11 mV of VX 1 us after a release. At 0.42/8 um VMID was 29 mV off at ff_cold.
- GLOW's release switches at 4 um each. At turn-on the node between them floats, ZC's fall dumped XNLR's channel charge onto it and took it to -0.5 V, and XNLS saw 1.97 V (kick at 3.6 V, ss_cold, extracted). Both switches are now 1/0.15 um, a few kOhm against RL, with a 5 x 5 um MIM from that node to VSS, and the kick reads 1.948 V there with the detector's XPI as its worst device.

## Margin below 1.98 V in the powered firings

Every powered firing must keep each clamp and trigger device at or below 1.94 V, which leaves 40 mV to the specification's 1.98 V. The test port's core-side devices, which run from VCCD at up to 1.95 V, are judged by the stress rows alone. Three attempts, counted from the new release:

1. The down-shifter's cascode XPC read 1.9798 V in ten kicks at ff_hot. XCQY went from 18 to 24 um, and a new MIM from Q to VX (XCQX) holds Q as ONB falls at turn-on, where XPU had read 1.97 V. XCQX slows the upper chain in a zap, and at 10 um the 2 kV zap read 2.012 V at ss_cold (wired). It is 7 um.
2. The lower device read 1.951 V at turn-on at ff_hot, with GHI leading. XP3 went from 25 to 23 fingers, and the kick then read 1.937 V there (wired). At 27 fingers it read 1.955 V. With 23 fingers GLOW leads a little more in a zap, and the 2 kV stress rose to 2.025 V at ss_cold (wired).
3. GLOW's release switches and their floating node, above.

With every change drawn, the whole sign-off run reads 1.9416 V at ff_hot for the kick and for ten kicks, on the lower device at turn-on, and 1.77 to 1.93 V at every other corner and over 30 seeds. Before the core was compacted (below) the same kick read 1.9373 V. The 100 ns power-up reads 1.925 V. XP3 at 22 fingers was not run, because each finger taken from XP3 raises the 2 kV zap's stress at ss_cold. With the test port's rail-down hold drawn (below) the same rows read 1.933 V for the kick and 1.93997 V for ten kicks at ff_hot, on the lower device, so both are met, ten kicks by 26 uV. The hold adds XNGK's drain and its wiring to GLOW, and that shift was not traced further.


## Two via2 pads of one net too close on the compacted core

After the equalizer went to 0.42/4 um the macro's DRC (Magic and KLayout) flagged met2 spacing at the right end of the core's bus. A lower-row riser and an upper-row riser of the same net landed 0.48 um apart on their track, and their two via2 pads were 0.11 um apart, under the 0.14 um spacing. The core's own spacing check skips shapes of one net, and `signoff extract` runs LVS only, so neither saw it. The bus now joins the pads of one net that land within 0.8 um of each other with a met2 strap, and the core's and the macro's DRC are clean (`signoff run` of each). The test port and the clamp stack, which use the same bus code, are unchanged polygon by polygon.
## The zap's turn-on on the redrawn core

The landed core read 2.00 V in the 2 kV zap at ss_cold, on the upper clamp device 7 ns in as GLOW leads GHI. The first drawn cut of the new core read 2.084 V and the wired schematic 2.057 V, with the same turn-on. On the wired core XCQX, which slows Q and with it Z, and XP3 at 23 fingers give 0.02 to 0.03 V of the rise, and the drawn core gave the rest: its bus grew from 402 to 488 um and every chain net (Z, ZB, ZC, PG, GHI, GLOW, Q, Y, ON, ONB) gained 14 to 18 fF. Attempts (`signoff sim` hbm2k at ss_cold): XP3 back at 25 fingers read 2.050 V on the drawn core, and misses the kick's margin at ff_hot; Z's pull-up at twice the resistance read 2.019 V wired, but a 1 us hot plug then fired the clamp at ss_hot; XCQX at 5 um read 2.002 V wired, but left XPU at 1.94 V in a kick at ss_cold. The core was then compacted, with R1, R2 and the small MIMs moved into the empty upper right, so that the bus is 392 um long. ZC, PG, Z and ONB are then back within 1 fF of the landed core's wiring, GHI and GLOW 8 and 12 fF above it, and ZB, Q and Y 16 to 38 fF above it from the latch and the larger capacitors (`signoff extract`, Cw lines summed per net). The zap read 2.069 V before and 2.067 V after (whole sign-off run), so the layout's share did not come from the bus length alone. hbm_2kv_stress (3.0 V) is met with room, and the figure is on the pending list against the 2.00 V it read before the soft release.

## Rest state with the new holds

The holds no longer set the release, so XNL3 could grow to 4/0.5 um. Read from the whole sign-off run's waveforms (hotplug, startup and slowramp at 3.6 V, five corners, and the hot plug's 30 seeds at tt), once the rail is at 3.5 V VMID is within 0.09 V of VX and GHI within -0.02 to +0.03 V, and below 3.6 V GHI stays within -0.25 to +0.25 V of VX and VMID within 0.27 V. That meets the plan's windows for GHI and VMID (0.10 V at 3.6 V and 0.3 V below), which the landed core missed by GHI at -0.3006 V (hot plug, ss_cold) and +0.347 V (1 ms ramp, ff_hot). The 10 ms ramp and mismatch on the slower ramps were not run.

GLOW's window is missed in the 1 ms ramp at the hot corners. Between about a 1.2 and a 2.1 V rail VX falls to a fifth of the rail, GLOW follows it to 0.31 V at a 1.9 V rail (ss_hot) and 0.38 V at a 1.6 V rail (ff_hot), and the clamp draws up to 0.1 mA. The equalizer ties VX to VMID, which the lower clamp device's leakage pulls down at 125 C, and the ladder cannot hold VX against it at that rail. GLE's latch was read low there (0.16 V against VX at 0.40 V, ff_hot), which fits XNGE2 seeing GLOW above its threshold, with XPL3's leakage keeping GLOW at VX. The landed core showed 0.37 V and about 90 uA near a 1 V rail at ff_hot. Attempts (`signoff sim` slowramp at ss_hot and ff_hot on scratch copies of the drawn core): the equalizer at 0.42/1 um put GLOW at 0.38 V at a 2.05 V rail, at 0.42/4 um (kept) at a 1.6 V rail, and at 0.42/8 um VMID missed its 20 mV after a kick's release at ff_cold; a weak ZC-gated hold beside XNL3, 0.42/4 and 0.42/8 um, changed nothing (0.379 and 0.380 V at ff_hot), which again points at XPL3's leakage, and the 0.42/4 one sped GLOW's fall to 94 ns and raised the 2 kV stress to 2.088 V. A fix would gate the equalizer off while the rail is low, or limit its current to near the ladder's. rest_state_budget stays pending.

## VX with TEST_KICK held high

The kick bench's second run holds TEST_KICK high from 30 us. Reading its waveforms for the margin rows showed VX climbing above half the rail once the one-shot has ended the injection: 1.93 V at 40 us at ff_cold against 1.80 V, still rising by about 15 mV/us, 1.84 V at ff_hot and 1.74 V at tt (whole sign-off run, extracted blocks). The test port's up-shifter keeps its mirror current flowing while TEST_KICK is high, and ZK's pull-down returns it into VX. The run ends 10 us after the kick and no row reads VX there, so a longer hold was not simulated. It is on the pending list.

## GLOW below VSS when the rail powers down

With VCCD on and VDDIO falling to 0 V in 10 us, GLOW ended at -0.28 V at ff_cold and the sense inverter (XPS1 Vgs, XNS1 Vgd) saw 2.23 V, 2.06 V at tt (powerdown bench, whole clamp extracted). No bench had lowered the rail with VCCD on. Below about a 0.7 V rail VX is under 0.35 V, so GLOW's hold XNL3 and its driver are off, and the falling GHI (through the 3 pF gate MIM) and VMID and VX (through the lower clamp device's gate) take GLOW below VSS. Only leakage brings it back.

An nfet on GLOW gated by the sense inverter's output SB, a keeper from VCCD, held it within 5 mV, but it also acts at every release: as GLOW fell through the inverter's trip it snapped GLOW down ahead of GHI, and a kick put 2.00 V (0.42/1) to 2.15 V (1/0.5) on the lower clamp device at ff_hot (trial elements on the extracted blocks). The hold now acts only with the rail down. XPV and XNV, an inverter from VCCD with VX as its input, raise VXLOW once VX is under 0.48 to 0.74 V over the corners, and XNGK (2/1) then ties GLOW to VSS. With the rail up VXLOW is at VSS, so the kick, its release and the zap do not see the hold. Two things failed on the drawn port. With VXLOW's track beside SB in the bus, SB's fall at a kick took VXLOW 0.21 V below VSS and XPV read 2.16 V (kick, ff_hot), so the track now lies between VCCD and VSS. VX's dip at the kick's turn-on still took VXLOW 23 mV below VSS through the two gates (1.973 V), and a 3/3 um pfet capacitor from VXLOW to VCCD (XCV) holds it. XPV went from 0.42/2 to 0.42/1 um so that the capacitor does not slow the rail-down trip.

The 10 us fall now reads 1.955 V at most (ff_cold, on the sense inverter's pfet at VCCD itself) and GLOW stays above -0.03 V. A 1 us fall reads at most 1.966 V at the corner supplies and 1.977 V at ss_cold with 3.6 V and VCCD at 1.95 V. A 100 ns fall still reads 2.00 V at tt, 2.07 V at ff_hot and 2.11 V at ff_cold, because the rail then falls 36 V/us and the charge coupled onto GLOW outruns both holds (`signoff sim` powerdown, every block extracted). That case is on the pending list.

The hold also acts while the rail ramps up with VCCD on, until VX passes its trip. GLOW then stays under 0.04 V in the hot plug, the 10 us and the 1 ms power-up, and GHI, tied to GLOW by the 3 pF gate capacitor, lags VX by up to 0.25 V near a 0.8 to 1.4 V rail (1 us hot plug, ss_cold) against 0.20 V before. That is still inside the plan's 0.3 V window below 3.5 V, and from a 3.5 V rail on nothing moved (whole sign-off run, extracted).

In the ramp sweep a 10 ns power-up with VCCD on now reads 2.00 V at ff_hot and ff_cold, against 1.96 V before, on XNV: VX's rise in a few ns lifts VXLOW 50 mV above VCCD through the two gates before XPV returns it (`make sweep-ramp`). No row covers a 10 ns ramp, and the 100 ns row reads 1.96 V. It is on the pending list with the 100 ns fall.
