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

With the upper device's p-well to deep n-well junction modelled by sky130_fd_pr__diode_pw2nd_05v5, the steady, static and kick benches stopped on a time step too small at 6 to 10 us. That model is the p-well to n+ junction, the wrong one. With sky130_fd_pr__model__parasitic__diode_pw2dn the runs finish, but VMID settles 0.4 V below VX and the static current at tt is 224 uA. The cause is not found yet, so the junctions are left out of the schematic and the item is on the pending list.

## Clamp gates out of step

A powered kick at tt put 2.8 V across the lower device. GHI rose within 0.5 ns of the first gate, while GLOW needed about 2 ns more through the down-shifter, and the upper device pulled VMID up to the rail as a source follower. In a zap at ss_cold the lower chain fired first instead, because node Z lagged VX as it rose, and the upper device saw 3.15 V. Three changes were tried and recorded:

1. A weak stage (XN2H) ahead of the GHI driver. With W/L of 1/0.15, 0.6/0.3 and 0.42/0.5 um the kick stress at tt was 2.83, 2.60 and 3.21 V, the first with the upper gate leading and the others with the lower one leading.
2. A 70 fF capacitor from Z to VX, so the lower chain fires only through the down-shifter, and XN2H at 0.42/0.4 um. The HBM stress is now 2.33 to 2.67 V over corners (limit 3.0 V) and the peak rail is at most 4.21 V. The kick stress is 2.60 to 2.74 V (limit 1.98 V).
3. A slower GHI pull-up (20 um) so that the upper device follows GHI slowly. The upper device's gate is bootstrapped by VMID, so GHI still rose in about 2 ns and VMID reached 2.84 V at tt.

The release is out of step too. In the ontime run at tt GHI falls at 1.37 us and GLOW about 0.2 us later, because Z recovers through its 500 kOhm pull-up, so the upper device holds most of the rail until GLOW falls. The kick row stays unmet. Matching two paths through different domains does not hold over corners, so the next step is structural, such as deriving both gate drives from one timing point in each domain.

## Supply current rang point to point

The first whole run gave 1.06 mA in the held-kick case at ss_hot, 5 us after the firing had ended. The clamp current alternated between +1.06 and -1.02 mA from one time step to the next, which is the trapezoidal rule ringing in the 2 nH and 1 nF of the bench supply. The powered benches now integrate with Gear's method, and the same case reads 0.018 mA.
