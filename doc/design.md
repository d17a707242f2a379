# bolsterclamp design

## Clamp stack

The zap current flows through two nfet_01v8 in series, each 600 fingers of 5 um at L = 0.15 um (3 mm). The upper device sits in an isolated p-well with its body at the mid node VMID, so it has no body effect and leaks like the lower device. Its gate GHI rests at VX and is pulled to VDDIO during the on-time. The lower device's gate GLOW rests at VSS and is pulled to VX. With both gates driven, each device carries half of the rail. A 300 kOhm res_high_po keeper from VX to VMID only trims the leakage mismatch of the two devices.

From the sizing tables (tables/clamp_id_*.csv), an nfet_01v8 carries about 0.5 A per mm at Vgs = Vds = 1.8 V at tt and 0.42 A per mm at ss_hot. At 1.33 A that puts each device near 2 V, so the rail stays near 4 V.

## Ladder and VX

Four pfet_01v8 diodes (W = 4 um, L = 0.3 um), each in its own n-well tied to its source, hold VX at VDDIO/2. The whole IP draws 0.39 uA at 3.3 V and 27 C (bench static, tt), most of it in the ladder. We use L = 0.3 um rather than a long device because pfet_01v8 moves from a threshold of 0.81 V at L = 0.15 um to about 1 V at long L. Long diodes would carry only tens of nA, too little to hold VX against the charge that each firing leaves on it.

VX is decoupled by two equal accumulation-mode pfet capacitors, 120 x (10 x 10 um) each side, about 100 pF. Accumulation mode keeps their value independent of the threshold, and equal sides make a zap split evenly. The hbm2k runs (schematic, every corner) show VX/VDDIO between 0.497 and 0.506.

## Detector

R1 (res_high_po, 0.35 x 100 um, about 100 kOhm) from VDDIO and C1 (nfet_01v8 MOS capacitor, 6 x 6 um, in inversion, about 0.3 pF) to VX set a time constant near 30 ns. In a zap DET stays near VX while the rail rises, and INV1 drives PULSE high. On a 1 us ramp to 3.6 V, DET lags VDDIO by about 50 mV by hand estimate (R1 C1 times half the slope), far below any pfet threshold, so nothing fires. INV1's pull-up is a standard-threshold pfet because the low-threshold one has a threshold of only 0.13 V at ff_hot (tables/gmid_pfet_01v8_lvt_ff_hot.csv).

## On-time stage

PULSE turns on the set switch (nfet_01v8_lvt, 20 um), which pulls the timing node TSET down to VX. R2 (res_high_po, 0.35 x 750 um, about 750 kOhm) and C2 (accumulation-mode pfet, 3 x (10 x 10 um), about 2.4 pF) both hang from VDDIO, so TSET rests at the rail and also starts there at power-up. After the set pulse TSET recharges through R2, and the clamp releases when TSET crosses the first gate's threshold. This gives on-times from 1.37 us at tt to 1.74 us at ss_hot (bench ontime, schematic).

The first gate is a NAND of TSET and DET. DET enters here directly, so the turn-on in a zap does not wait for C2 to be emptied. The upper chain drives GHI through a 100 um pfet pull-up and a 1/0.5 um pull-down, so GHI falls over tens of ns and a powered release does not ring the supply into a second firing.

The state crosses to the lower domain through a single-ended down-shifter. An upper-domain pfet (XPU) drives current through a cascode pfet whose gate is at VX, into two stacked nfet diodes in the lower domain. The cascode holds its source near VX plus a threshold and the diodes hold Y near 1.4 V, so by hand estimate no device of the shifter sees more than about 1.5 V. The steady and kick benches check every device. A cascoded 1:4 mirror pulls node Z down against a 500 kOhm pull-up to VX, which works at any VX and so gives a defined rest state at a low rail. A 70 fF capacitor from Z to VX keeps Z on VX while VX rises in a zap, so the lower chain fires only through the down-shifter. The lower chain drives GLOW with a 100 um pfet from VX.

In the kick bench at tt the GLOW path was about 2 ns longer than the GHI path before the delay stage was added. Whichever gate leads puts most of the rail across the other device until the second gate arrives, so a weak stage (XN2H) holds GHI back by about that delay. This keeps the HBM stress under 3.0 V at every corner, but not the 1.98 V of a powered test kick.

## Test port

TEST_KICK drives a core-domain leg (a weak nfet against a pfet pull-up to VX) through a cascode nfet gated by VX into two stacked pfet diodes from the rail, and a cascoded 1:4 mirror pulls ZK up against a 500 kOhm pull-down to VX. With TEST_KICK low, whether VCCD is on or off, no current flows and ZK rests at VX. A one-shot (an RC of about 70 ns from R3 and C3, and a NAND) limits the injection to that width however long TEST_KICK stays high. The injection switch pulls DET to VX, which fires the trigger as a zap would. GLOW returns to the tester as TRIG_SENSE through two core-domain inverters.

## Power-up and rest states

Every node of the trigger has a rest state that holds at any rail. The pull-ups and pull-downs that set them are resistors or standard-threshold devices, because a low-threshold pfet with its gate a few tens of mV below its source conducts at ff_hot. The hot-plug, startup and core-sequencing benches run with VCCD at its corner value and at 0.
