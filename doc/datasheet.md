# bolsterclamp datasheet

bolsterclamp is a power-rail ESD clamp for a 3.3 V I/O supply, built only from 1.8 V SKY130 devices. Two stacked nfet_01v8 of 3 mm each carry the zap current between VDDIO and VSS. A rise-time detector starts a firing, and a separate RC timer holds the clamp on for 1.6 to 2.3 us, long enough for a whole HBM discharge, while a 1 us hot plug does not fire it. The ladder inside holds the mid rail VX at VDDIO/2, so that no device sees more than 1.8 V in operation. A test port lets a tester fire the clamp on a powered rail and time the firing, and a small self-test logic block on the 50 MHz bench clock does this on its own and reports a count and a pass bit. There is no trim. The design is described in [design.md](design.md).

![Drawn macro](bolsterclamp_layout.png)

The macro is drawn, 401.5 x 300.4 um (120,611 um2): the clamp stack at the lower left, the test port beside it and the trigger core (ladder, detector, timer and gate drivers) above both, with its five pins on met4 at the edge and a LEF for placement. Each signal pad of the same I/O gets a drawn diode pair to the two rails (pad_diodes, 1,868 um2), which is not part of the macro.

## Pins

| Pin | Domain | Voltage range | Direction | Function |
|---|---|---|---|---|
| VDDIO | I/O supply | 0 to 3.6 V in operation, to 5 V in a 2 kV zap | supply | protected rail, supplies the trigger and the clamp |
| VSS | ground | 0 V | ground | clamp return, substrate |
| VCCD | core supply | 0, or 1.6 to 1.95 V | supply | supplies only the test port's core side; the clamp works with it off |
| TEST_KICK | VCCD | 0 to VCCD | input | a rising edge fires the clamp for one on-time; a weak pull-down holds it low. Drive it through 100 Ohm or less with an edge of about 1 ns (tester procedure, step 4) |
| TRIG_SENSE | VCCD | 0 to VCCD | output | high while the lower clamp gate is on |

The pad diode pair is a cell of its own, one per signal pad, placed at the pad:

| Pin | Voltage range | Function |
|---|---|---|
| PAD | 0 to VDDIO in operation | the signal pad; p+/n-well diode up to VDDIO, n+/substrate diode down from VSS |
| VDDIO | as above | cathode of the up diode and its n-well ring |
| VSS | 0 V | anode of the down diode, substrate taps and ring |

The self-test logic is a separate synthesised block on the core supply. Its ports are listed under the tester procedure.

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDIO | 3.0 | 3.3 | 3.6 | V |
| VCCD, when on | 1.6 | 1.8 | 1.95 | V |
| Junction temperature | -40 | 27 | 125 | C |
| Bench clock of the self-test logic | | 50 | | MHz |
| Interval between test kicks | 300 | | | us |

The figures below are taken at five corners: tt (3.3 V, VCCD 1.8 V, 27 C), ss_cold (3.0 V, 1.6 V, -40 C), ss_hot (3.0 V, 1.6 V, 125 C), ff_hot (3.6 V, 1.95 V, 125 C) and ff_cold (3.6 V, 1.95 V, -40 C, low resistors and capacitors). Rows marked 3.6 V run every corner at that rail.

## Parameters

Every figure in this table comes from the whole sign-off run (`make signoff`, that is `signoff run signoff/bolsterclamp.toml`) on the committed design. In that run every block is its extracted layout (capacitance only), the clamp array with its parallel fingers merged, which is labelled extracted below. The macro's own sign-off, `signoff run signoff/bolsterclamp_macro.toml`, runs the 2 kV zap on the whole macro extracted as one, with the top level's wiring. Rows labelled model are printed by the model bench of the same run, and rows labelled logic by the logic's own benches. Min and max are over the five corners. The clamp or trigger stress rows leave out the test port's core side, which runs from VCCD.

| Parameter | Conditions | Min | Typ | Max | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold | Source |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Peak rail, 2 kV HBM | 100 pF, 1.5 kOhm, 10 ns edge, 1 nF on the unpowered rail | 2.83 | 3.27 | 3.65 | 5.0 V max | 3.27 | 3.32 | 3.65 | 3.36 | 2.83 | extracted, hbm2k |
| Device stress, 2 kV HBM | largest \|Vgs\|, \|Vgd\| or \|Vds\| | 1.71 | 1.76 | 2.07 | 3.0 V max | 1.76 | 2.07 | 1.89 | 1.71 | 1.74 | extracted, hbm2k |
| Turn-on, 2 kV HBM | rail at 2 V to clamp current at 1.15 A | 4.1 | 4.5 | 5.1 | none, ns | 4.5 | 4.6 | 5.1 | 4.8 | 4.1 | extracted, hbm2k |
| Peak rail, 2 kV HBM, whole macro | as above, the macro extracted as one | 2.83 | 3.27 | 3.65 | 5.0 V max | 3.27 | 3.32 | 3.65 | 3.36 | 2.83 | extracted, macro hbm2k |
| Peak rail, 3 kV HBM | as at 2 kV | 3.42 | 4.07 | 4.62 | 6.0 V max (stretch) | 4.07 | 4.06 | 4.62 | 4.30 | 3.42 | extracted, hbm3k |
| Clamp stack at 1.33 A | gates driven from the rail through the drivers | 2.89 | 3.36 | 3.78 | 4.5 V max | 3.36 | 3.41 | 3.78 | 3.47 | 2.89 | extracted, clamp_on |
| On-time | GLOW above half its swing after a 10 ns edge, powered | 1.47 | 1.81 | 2.32 | 1 to 3 us | 1.81 | 2.00 | 2.32 | 1.73 | 1.47 | extracted, ontime |
| On-time after a test kick | as above, fired by TEST_KICK | 1.50 | 1.83 | 2.33 | none, us | 1.83 | 2.00 | 2.33 | 1.75 | 1.50 | extracted, kick |
| Kick injection width | drawn port alone, DET below the detector's trip | 96.2 | 100.6 | 100.8 | 20 to 200 ns | 100.6 | 100.8 | 100.1 | 100.8 | 96.2 | extracted, port_kick |
| Steady device stress | 3.6 V, TEST_KICK low | 1.80 | 1.80 | 1.95 | 1.98 V max | 1.80 | 1.82 | 1.80 | 1.95 | 1.95 | extracted, steady |
| Hot-plug clamp current | 0 to 3.6 V in 1 us, VCCD on and off | 0.21 | 0.21 | 0.24 | 5 mA max | 0.21 | 0.23 | 0.22 | 0.24 | 0.21 | extracted, hotplug |
| Device stress in a hot plug | 0 to 3.6 V in 1 us, VCCD on and off | 1.83 | 1.85 | 1.96 | 1.98 V max | 1.85 | 1.83 | 1.91 | 1.96 | 1.96 | extracted, hotplug |
| Device stress in a power-up | 10 us ramp to 3.6 V | 1.82 | 1.82 | 1.96 | 1.98 V max | 1.82 | 1.82 | 1.82 | 1.96 | 1.96 | extracted, startup |
| Device stress in a slow power-up | 1 ms ramp to 3.6 V | 1.80 | 1.81 | 1.96 | 1.98 V max | 1.81 | 1.82 | 1.80 | 1.96 | 1.96 | extracted, slowramp |
| Device stress in a fast power-up | 100 ns ramp to 3.6 V, which fires the clamp, from 0.3 Ohm and 2 nH with 1 nF on the rail | 1.89 | 1.89 | 1.96 | 1.98 V max | 1.89 | 1.89 | 1.89 | 1.96 | 1.96 | extracted, ramp100 |
| Clamp or trigger stress in a fast power-up | as above, from the same source, without the test port's core side | 1.89 | 1.89 | 1.93 | 1.94 V max | 1.89 | 1.89 | 1.89 | 1.93 | 1.91 | extracted, ramp100 |
| Device stress as the rail powers down | VDDIO from its corner level to 0 V in 10 us with VCCD on, and the 10 us after | 1.60 | 1.80 | 1.95 | 1.98 V max | 1.80 | 1.63 | 1.60 | 1.95 | 1.95 | extracted, powerdown |
| Clamp current after a fast power-up | from 4 us after a 100 ns ramp to 3.6 V | 0.0001 | 0.0018 | 0.0313 | 1 mA max | 0.0018 | 0.0001 | 0.0113 | 0.0313 | 0.0002 | extracted, ramp100 |
| Clamp current after a slow power-up | 10 us ramp to 3.6 V | 0.0001 | 0.0018 | 0.0312 | 1 mA max | 0.0018 | 0.0001 | 0.0112 | 0.0312 | 0.0002 | extracted, startup |
| Clamp current while VCCD ramps | rail on, VCCD in 10 ns or 10 us | 0.0003 | 0.0009 | 0.0317 | 5 mA max | 0.0009 | 0.0003 | 0.0029 | 0.0317 | 0.0006 | extracted, hotplug |
| Static current | 3.3 V, 27 C |  | 0.52 |  | 2 uA max | 0.52 |  |  |  |  | extracted, static |
| Static current, hot | ff_hot |  |  | 31.2 | 50 uA max (stretch) |  |  |  | 31.2 |  | extracted, static |
| Device stress in a test kick | powered rail, TEST_KICK through 100 Ohm with a 1 ns edge | 1.62 | 1.82 | 1.97 | 1.98 V max | 1.82 | 1.67 | 1.62 | 1.96 | 1.97 | extracted, kick |
| Clamp or trigger stress in a test kick | as above, without the test port's core side | 1.624 | 1.772 | 1.933 | 1.94 V max | 1.772 | 1.671 | 1.624 | 1.933 | 1.912 | extracted, kick |
| Device stress, ten kicks 300 us apart | 3.6 V, TEST_KICK as above | 1.93 | 1.93 | 1.97 | 1.98 V max | 1.93 | 1.93 | 1.93 | 1.96 | 1.97 | extracted, repeat_kick |
| Clamp or trigger stress, ten kicks | as above, without the test port's core side | 1.927 | 1.934 | 1.940 | 1.94 V max | 1.934 | 1.927 | 1.933 | 1.940 | 1.929 | extracted, repeat_kick |
| GLOW fall at a kick's release | 90 to 10% of its swing | 122 | 159 | 218 | 50 ns min | 159 | 176 | 218 | 194 | 122 | extracted, kick |
| GHI fall at a kick's release | GHI - VX, 90 to 10% of its swing | 128 | 166 | 227 | 50 ns min | 166 | 180 | 227 | 197 | 128 | extracted, kick |
| Rail overshoot at a kick's release | above the settled rail | 0.0000 | 0.0001 | 0.0003 | 0.1 V max | 0.0001 | 0.0000 | 0.0000 | 0.0003 | 0.0002 | extracted, kick |
| VMID - VX after a kick's release | from 1 us after both gates are down | 0.005 | 0.011 | 0.011 | 0.02 V max | 0.011 | 0.005 | 0.010 | 0.010 | 0.010 | extracted, kick |
| Clamp current with TEST_KICK stuck high | from 5 us after the kick | 0.016 | 0.028 | 0.061 | 1 mA max | 0.028 | 0.022 | 0.016 | 0.061 | 0.052 | extracted, kick |
| Self-test count | one test on the model with the logic | 74 | 91 | 116 | window 55 to 148 | 91 | 100 | 116 | 86 | 74 | model, model |
| Self-test count error | count x 20 ns against the on-time above | 0.11 | 0.52 | 0.60 | 10% max | 0.52 | 0.11 | 0.18 | 0.47 | 0.60 | model, model |
| Model peak rail error | model against the transistors, 2 kV HBM | 0.02 | 0.02 | 0.24 | 10% max | 0.02 | 0.24 | 0.14 | 0.09 | 0.04 | model, model |
| Model peak rail | the model's own 2 kV zap | 2.83 | 3.27 | 3.66 | 5.0 V max at tt | 3.27 | 3.33 | 3.66 | 3.36 | 2.83 | model, model |
| Self-test bench failures | 16 checks |  | 0 |  | 0 | 0 |  |  |  |  | logic, selftest_bench |
| Unknown outputs after reset | Icarus |  | 0 |  | 0 | 0 |  |  |  |  | logic, selftest_reset |
| Routing violations | sky130hd, 50 MHz |  | 0 |  | 0 | 0 |  |  |  |  | logic, flow |
| Setup and hold slack | slow and fast corners, 5% derate |  | 11.12 and 0.114 |  | 0 ns min |  |  |  |  |  | logic, flow |

Over 30 mismatch seeds at tt the kick stress is at most 1.82 V (1.78 V on a clamp or trigger device), the hot-plug stress 1.86 V, the steady stress at 3.6 V 1.81 V and the hot-plug current 0.21 mA (same run). During a test kick the clamp draws a peak of 1.08 A at tt, 0.80 A at ss_cold, 0.74 A at ss_hot, 1.27 A at ff_hot and 1.61 A at ff_cold from the bench supply, and the rail dips to 2.3 to 2.5 V (read from the kick bench's waveforms of the same run). At the release both gates fall over 120 to 230 ns, so the rail settles with no overshoot to speak of (at most 0.3 mV) and VMID is back within 11 mV of VX 1 us after the gates are down.

While the rail ramps, the gates are held by DC paths: PG at the rail by a restore that the firing decision switches off, GHI at VX and GLOW at VSS by low-threshold holds that two small latches keep on whenever the clamp is not firing. The benches print how far the held nodes move over the whole ramp. Once the rail is at 3.5 V VMID is within 0.09 V of VX and GHI within 0.03 V, and GLOW is under 0.015 V (read from the waveforms of the same run). Below that the figures are (extracted, same run):

| Ramp | Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|
| 1 us hot plug | largest VMID - VX | -0.05 | -0.02 | -0.17 | -0.20 | -0.03 |
| 1 us hot plug | largest GHI - VX | -0.18 | -0.25 | -0.16 | -0.08 | -0.18 |
| 1 us hot plug | highest GLOW | 0.37 | 0.46 | 0.33 | 0.28 | 0.38 |
| 10 us power-up | largest VMID - VX | -0.04 | -0.02 | -0.17 | -0.26 | -0.02 |
| 10 us power-up | largest GHI - VX | -0.13 | -0.21 | -0.11 | 0.08 | -0.13 |
| 10 us power-up | highest GLOW | 0.30 | 0.39 | 0.24 | 0.33 | 0.32 |
| 1 ms power-up | largest VMID - VX | -0.01 | -0.01 | -0.20 | -0.25 | -0.00 |
| 1 ms power-up | largest GHI - VX | -0.07 | -0.15 | 0.18 | 0.25 | -0.08 |
| 1 ms power-up | highest GLOW | 0.18 | 0.29 | 0.31 | 0.38 | 0.21 |

Figures in V, each the excursion of largest size over the ramp with VCCD on and off. The highest GLOW comes near a 1 to 1.5 V rail, where the lower domain has about half a volt, except in the 1 ms ramp at ss_hot and ff_hot, and always with VCCD off. With VCCD on the test port's rail-down hold keeps GLOW under 0.04 V, and GHI, which the 3 pF gate capacitor ties to GLOW, then lags VX by up to 0.25 V near a 0.8 to 1.4 V rail, where the negative figures of GHI come from. There VX falls to a fifth of the rail between about a 1.2 and a 2.1 V rail, GLOW follows it to 0.31 V (at a 1.9 V rail, ss_hot) and 0.38 V (at 1.6 V, ff_hot), and the clamp draws up to 0.1 mA. The VMID equalizer then ties VX to VMID, which the lower clamp device's leakage at 125 C pulls down. No device sees more than 1.97 V while the rail ramps. One us after the release of a 100 ns power-up that fires the clamp, GHI is within 0.03 V of VX and VX within 0.05 V of VDDIO/2 (ramp100).

## Curves

![2 kV HBM zap at tt](hbm2k_tt.png)

The 2 kV zap at tt (bench hbm2k, extracted blocks, drawn by `make doc-plots` from its own run). The gates follow the rail within a few ns, the clamp carries 1.26 A at a 3.27 V peak, and VX stays at half the rail.

![Peak rail against HBM voltage](hbm_sweep.png)

Peak rail from 0.5 to 4 kV at every corner (`make sweep-hbm`, extracted blocks, figures in [sweeps/hbm_sweep.csv](sweeps/hbm_sweep.csv)). At 4 kV the rail reaches 4.01 (ff_cold) to 5.61 V, past the 5.0 V bar that applies at 2 kV at ss_hot and ff_hot, and the device stress 2.12 to 2.91 V. No row of the specification covers 4 kV.

![Peak clamp current against ramp time](ramp_sweep.png)

Peak clamp current for rail ramps to 3.6 V from 10 ns to 10 us (`make sweep-ramp`, extracted blocks, figures in [sweeps/ramp_sweep.csv](sweeps/ramp_sweep.csv)). Every ramp of 300 ns or faster fires the clamp for one on-time, and no ramp of 1 us or slower does. The current 4 us after each ramp is at most 0.032 mA, and no ramp fires the clamp twice. A power-up of 30 ns puts 2.17 V across a device at ff_cold, and one of 10 ns 2.00 V at ff_hot and ff_cold, on the test port's rail-down detector (XNV, whose drain VX's fast rise lifts 50 mV above VCCD), which no row covers. The other corners stay under 1.98 V there. From 100 ns on every ramp stays under 1.97 V at every corner (the landed core read 2.23 V at 30 ns at ss_cold). These ramps, and the 100 ns power-up rows, come from a source of 0.3 Ohm and 2 nH with 1 nF on the rail, as in the tester procedure. From a source of 1 Ohm or more the release puts more than 1.98 V across the upper clamp device, and the row fails.

![On-time over corners](ontime_corners.png)

On-time over corners from the whole sign-off run: GLOW after a 10 ns edge and after a test kick (extracted blocks), and the self-test count times 20 ns (model with the logic).

## Pad diode pair

A 2 kV HBM zap into PAD of an unpowered part, in the four pad modes, with the whole clamp (bench pad_hbm, whole sign-off run, every block and the pair extracted). The pin that is not named floats with the rail's 1 nF. Each diode carries its estimated spreading resistance in series (0.91 Ohm up, 1.02 Ohm down), which the kit's cards lack and the extraction does not give.

| Mode | Path | Limit | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| PS, PAD positive against VSS | up diode and clamp | 6.0 V max | 5.46 | 5.63 | 5.63 | 5.34 | 5.14 |
| NS, PAD negative against VSS | down diode | 2.5 V max | 2.26 | 2.31 | 2.11 | 2.11 | 2.31 |
| PD, PAD positive against VDDIO | up diode | 2.5 V max | 2.21 | 2.33 | 2.01 | 2.01 | 2.33 |
| ND, PAD negative against VDDIO | clamp and down diode | 6.0 V max | 5.50 | 5.60 | 5.72 | 5.44 | 5.12 |
| Device stress over the four modes | largest \|Vgs\|, \|Vgd\| or \|Vds\| | 3.0 V max | 1.76 | 2.11 | 1.88 | 1.71 | 1.74 |

Figures are the magnitude of PAD against the grounded pin in V. The peak current is 1.29 A in every mode. The worst stress is the upper clamp device at the clamp's turn-on at tt and ss_cold, the lower one at ff_cold, and the test port's kick leg (XNK) at ss_hot and ff_hot. The capacitance at PAD, with PAD at VDDIO/2, is 397 fF at tt, 425 fF at ss_cold, 433 fF at ss_hot, 368 fF at ff_hot and 363 fF at ff_cold against the locked 500 fF (bench pad_cap, extracted, `signoff run signoff/pad_diodes.toml`). About 187 fF of it is wiring, and the 250 fF design target is missed, as the design description explains.

## Machine model

A machine-model zap of 200 pF through 0.5 uH and a 10 Ohm arc into the unpowered rail with its 1 nF (`make mm`, extracted blocks, on the core with the soft release and the test port's rail-down hold). The arc resistance is the low end of the 10 to 20 Ohm that "High Voltage Tolerant ESD Protection Circuit for Plug and Play Devices" gives in section 4.2, which makes the ringing and the reverse swing the largest. No row of the specification covers the machine model.

| Corner | Zap | Peak rail (V) | Lowest rail (V) | Peak current (A) | Device stress (V) |
|---|---|---|---|---|---|
| tt | 100 V | 3.78 | -0.80 | 1.66 | 1.92 |
| ss_cold | 100 V | 3.79 | -0.90 | 1.66 | 2.19 |
| ss_hot | 100 V | 4.26 | -0.65 | 1.65 | 2.18 |
| ff_hot | 100 V | 3.95 | -0.65 | 1.65 | 2.00 |
| ff_cold | 100 V | not run to the end | | | |
| tt | 200 V | **6.13** | -0.82 | 3.33 | **3.12** |
| ss_cold | 200 V | **5.79** | -0.91 | 3.34 | 2.96 |
| ss_hot | 200 V | **6.90** | -0.67 | 3.32 | **3.58** |
| ff_hot | 200 V | **6.96** | -0.67 | 3.28 | **3.54** |
| ff_cold | 200 V | 4.83 | -0.91 | 3.36 | 2.44 |

At 100 V every corner that ran stays under the 5.0 V peak rail and the 3.0 V stress bar of a 2 kV HBM zap. At ff_cold the 100 V run stopped 55 ns in with ngspice's "Timestep too small" on the test port's node ZK, so `make mm` ends with an error there and writes no table; the figures above are typed from its log. At 200 V, the level that the plug-and-play thesis reports (about 4 A there, 3.3 A here with the 1 nF in the path), the rail reaches 5.8 to 7.0 V at four corners and 4.8 V at ff_cold, and the test port's kick leg XNK, whose drain follows the rail, sees 3.12 to 3.58 V at three corners (2.96 V at ss_cold). Before PG's firing hold the worst device was the GHI pull-up XP3, at 3.3 to 3.8 V; it no longer is. The clamp is sized for the 1.33 A of a 2 kV HBM zap, and 200 V machine model drives 2.5 times that current through the same 3 mm devices. The negative half of the ringing is carried by the clamp's body and well diodes, with the rail at -0.65 to -0.92 V.

## CDM

Field-induced CDM at 250 and 500 V, both polarities, discharged through VDDIO and through a signal pad with its diode pair and a representative 3.3 V-tolerant receiver (`make cdm`, every block and the pair extracted). The source is 4 pF of package to the field plate, discharged through 150 Ohm and 50 nH, which gives 2.10 A at 500 V into a short with a 299 ps rise and a 1.00 ns width. The die has only its own 18 to 24 pF between VDDIO and VSS at 1 GHz. The stimulus, every run and the plots are in [cdm.md](cdm.md). No row of the specification covers CDM.

| Discharge | VDDIO to VSS (V) | PAD to VSS (V) | Clamp device stress (V) | Receiver pass device (V) |
|---|---|---|---|---|
| -500 V through VDDIO | 4.55 to 5.58 | | **3.44 to 4.23** | |
| -250 V through VDDIO | 3.92 to 4.55 | | 2.93 to **3.51** | |
| -500 V through PAD | 4.55 to 5.58 | **6.79 to 8.00** | **3.43 to 4.24** | **6.79 to 8.00** |
| -250 V through PAD | 3.92 to 4.55 | **5.52 to 6.47** | 2.92 to **3.51** | **5.52 to 6.47** |
| +500 V through PAD | | -2.91 to -3.10, then up to 3.14 | 1.31 to 1.58 | **3.11 to 3.56** |
| +250 V through PAD | | -1.83 to -2.03 | 0.66 to 0.87 | 2.20 to 2.48 |

Ranges are over the five corners (`make cdm` on the core with the soft release), and a bold figure exceeds the 3.0 V stress bar. A negative charge drives current into the die, the clamp's direction. For the first 150 to 200 ps only the die's capacitance carries it, GLOW rises with VX while GHI stays at VX, and the upper clamp device holds most of the rail. The trigger then turns the clamp on, and at the current peak near 500 ps the clamp carries 1.95 to 2.02 A of the 2.08 A. So the trigger matters within the first nanosecond, but the peak rail and the stress come before it. Through PAD the pad stands the rail plus the up diode, and a pass device with its gate on VCCD sees all of it. The clamp misses the 3.0 V bar at 500 V (and at 250 V at three of the five corners), and a receiver of 1.8 V devices at PAD needs protection in front of its pass device that this study does not design.

## Behavioural model

model/bolsterclamp.va is a continuous Verilog-A model for OpenVAF with the ports VDDIO, VSS, KICK, SENSE and VCCD. Its equations and the source of each parameter are in the design description. The model bench fits it afresh at every corner from block runs on transistors, never from the HBM run that it is judged against. The values below are from the whole sign-off run.

| Parameter | Unit | tt | ss_cold | ss_hot | ff_hot | ff_cold | Block run |
|---|---|---|---|---|---|---|---|
| v0 | V | 1.706 | 1.831 | 1.709 | 1.573 | 1.602 | clamp_stack, driven gates, 0.6 and 1.2 A |
| r_on | Ohm | 1.246 | 1.190 | 1.556 | 1.424 | 0.967 | same |
| tau_gate | ns | 2.20 | 2.72 | 2.06 | 1.48 | 2.08 | trigger core, 5 ns unpowered edge |
| tau_on | us | 2.559 | 2.837 | 3.297 | 2.437 | 2.065 | ontime |
| tau_kick_delay | ns | 18.58 | 29.64 | 34.43 | 15.69 | 10.45 | kick |
| tau_kick_width | ns | 46.0 | 48.3 | 28.4 | 43.6 | 74.5 | kick |
| r_leak | MOhm | 6.29 | 402 | 1.22 | 0.115 | 17.1 | static |
| Peak rail, 2 kV, model | V | 3.275 | 3.331 | 3.655 | 3.359 | 2.826 |  |
| Peak rail, 2 kV, transistors | V | 3.274 | 3.323 | 3.650 | 3.362 | 2.827 | hbm2k |

tau_detect (30 ns), v_trip (0.9 V) and tau_set (1 ns) are design values and are not fitted. tau_kick_width also takes up the difference between the kick's sense pulse and the on-time, which is why it spreads more than the test port's 70 ns one-shot would suggest.

## Tester procedure

The self-test logic has these ports:

| Port | Direction | Function |
|---|---|---|
| clk | input | 50 MHz bench clock |
| rst_n | input | reset, active low, asynchronous |
| start | input | TEST, taken on its rising edge |
| trig_sense | input | from TRIG_SENSE |
| shift | input | while high, each clock moves sdo to the next result bit |
| kick | output | to TEST_KICK |
| busy, done | output | test running, result ready |
| pass, sdo | output | pass bit, serial result |

1. Supply VDDIO at 3.0 to 3.6 V from a source that holds up under about 1.3 A for 3 us. The benches use 0.3 Ohm and 2 nH with 1 nF of decoupling on the rail, and the rail then dips to 2.3 to 2.5 V during the firing. A stiffer supply lets the clamp draw more, up to about (VDDIO - v0)/r_on with the model's values below, 1.3 A at tt and 1.4 A at ff_hot.
2. Supply VCCD at 1.6 to 1.95 V. With VCCD off the test port cannot fire.
3. Run the bench clock at 50 MHz. Hold rst_n low, then release it. The kick output is low while rst_n is low, with or without the clock.
4. Wait at least 20 us after the rail has settled (the kick bench fires 20 us after its ramp), then raise start and hold it for at least three clock cycles. The logic fires a 200 ns kick, and busy goes high. Drive TEST_KICK through 100 Ohm or less with an edge of about 1 ns, as the kick bench does. A weaker driver, such as a sky130_fd_sc_hd__buf_1 or buf_2, lets TEST_KICK rise above VCCD after the kick, and the kick stress row then fails at VCCD = 1.95 V. The self-test logic's kick output must reach TEST_KICK through such a driver.
5. Wait for done, within 8.3 us of start. The pass bit is then on sdo.
6. Hold shift high for nine clock cycles and sample sdo just before each rising edge: first the pass bit, then count[7] down to count[0].
7. The count is the time TRIG_SENSE stayed high in 20 ns steps, so count x 20 ns is the on-time to within one count and the kick's offset of -9 to +17 ns (model bench of the whole sign-off run, every block extracted). The part passes when 55 <= count <= 148 and TRIG_SENSE fell before the time-out, 400 cycles after the kick. A count of 0 means the clamp never fired, and a stuck TRIG_SENSE fails by time-out.
8. Leave 300 us between tests. The logic ignores a start within 15,000 cycles of the last one, but a reset clears that count, so after a reset that follows a kick the tester must wait itself.

The window maps the specification's on-time of 1 to 3 us through the kick's measured offset with one count of guard, so a part outside 1 to 3 us fails at every corner. It was set for offsets of -13 to +74 ns and holds for any offset from -20 to +80 ns. The arithmetic is in the design description.

## Estimated, not simulated

The kit's nfet_01v8 and pfet_01v8 models carry no gate tunnelling current (igcmod and igbmod are 0), so the static current does not include the leakage of the MOS capacitors. By hand, the two VX decoupling capacitors hold about 24,000 um2 of 4.1 nm gate oxide at about 1.65 V, and every other MOS capacitor sits near 0 V at rest or is far smaller. For a direct-tunnelling density of 1e-5 to 1e-4 A/cm2 at that field, that is 2 to 24 nA, at most about 1% of the 2 uA limit.

## Not covered

- During a powered firing VMID leaves VX by up to 0.16 V, against the design review's budget of 0.1 V, although every stress row is met. Below about a 1.3 V rail the held gates move by up to 0.35 V at the hot corners (table above). The first is an open item of `signoff/pending`.
- The window assumes the kick offset of the five corners, with 11 to 63 ns to spare. Its spread over mismatch has not been simulated.
- The self-test count is shown on the model with the logic, not on transistors with the synthesised netlist.
- The flow gives the routed logic and its timing. Its own LVS step was not run.
- Noise and latch-up are not simulated.
- Extraction is capacitance only. The clamp array's strap and contact resistance is a hand estimate in the design description, about 0.08 Ohm per device terminal at tt and 0.10 Ohm at the high corner, which would add 0.4 to 0.54 V to the 2 kV peak rail.
- The pad pair's metal has not been checked for zap current. Each up-diode stripe carries about 133 mA in a 0.23 um met1 line fed from one end.
- TEST_KICK held high fails the steady 1.98 V row at the cold corners, pending.
- The machine model at 200 V and CDM at 500 V exceed the 3.0 V stress bar (sections above). No row of the specification covers either.
- With VCCD on, a rail that falls to 0 V in 100 ns puts 2.00 to 2.11 V on the test port's sense inverter (pending). A 10 us fall, the row above, and a 1 us fall (at most 1.966 V) stay under 1.98 V.
