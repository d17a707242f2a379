# CDM study

In a charged-device event the package and die are charged against a field plate, and the whole charge leaves through the one pin that touches a grounded pogo pin. For our die that means the rails are not held by anything off the die. The macro's own capacitance between VDDIO and VSS takes the first part of the current, and the clamp has to be on before that capacitance is charged to a damaging voltage. We run the whole clamp through field-induced CDM at 250 V and 500 V, both polarities, discharged once through VDDIO and once through a signal pad with its diode pair and a representative receiver. No row of the specification covers CDM, so nothing here is pending. The figures show where the clamp and the pad miss the 3.0 V ESD stress bar, and the misses are listed at the end.

## Stimulus

### Source model

Two documents were read for the model. "High Voltage Tolerant ESD Protection Circuit for Plug and Play Devices", section 4.3, describes an IC that is charged, directly or by induction, and discharged to ground through a single pin within about 5 ns, with a rise of around 250 ps. Its table 4.1 gives for CDM test levels of 250 to 1000 V, a pulse width of 1 ns, a peak current of 5 A at 2 kV and a rise time of 250 to 400 ps. "Area Efficient Device Optimization for ESD Protection in High Speed Interface ICs", chapter II, section A (Charged Device Model) and its table 2, gives the same picture (a single-pin discharge through a contact with the handler, a width of about 1 ns, about 5 A at 2 kV and a rise under 400 ps). Its figure 11 is the CDM equivalent circuit, but the copy we read holds no figure images. Neither source gives numeric values for the resistance, inductance or capacitance of the discharge path.

We therefore took the waveform targets of table 4.1 and derived the three values ourselves. The charged capacitance is fixed at 4 pF, a small package. The resistance and inductance were then chosen so that the current into a shorted pin rises in 250 to 400 ps and lasts about 1 ns at half height.

| Element | Value | Where it comes from |
|---|---|---|
| Package body to field plate (CBODY) | 4 pF | chosen, the low end of a small package (4 to 10 pF) and the closest to the table's peak current |
| Discharge resistance (RDIS) | 150 Ohm | derived from the rise and width targets |
| Discharge inductance (LDIS) | 50 nH | derived from the rise and width targets |
| Field plate | held at the charging voltage | its capacitance to the tester is taken as much larger than the package's |

Into a shorted pin this source gives the following (bench cdm_source, every corner alike).

| Charging voltage | Peak current | 10 to 90% rise | Width at half height |
|---|---|---|---|
| 250 V | 1.05 A | 299 ps | 1.00 ns |
| 500 V | 2.10 A | 299 ps | 1.00 ns |
| 2 kV, scaled | 8.4 A | 299 ps | 1.00 ns |

The table's 5 A at 2 kV is not met. A 1 ns pulse of 5 A holds only the charge of about 3.6 pF at 2 kV, so with 4 pF or more and the rise held to 250 to 400 ps the peak comes out higher. Our source is about 1.7 times harsher in peak current than the table, which errs on the safe side. The path is slightly underdamped (R over twice the square root of L/C is 0.67), so the current reverses after the main pulse by about 5% of its peak. That reverse swing matters for the positive runs below.

### The die

The charged capacitance sits between the field plate and VSS, which stands for the substrate and the package ground that carry most of the die's area. Node 0 of the decks is VSS, because the kit's ps2dn junction card needs its anode on the bench ground (design notes). The field plate and the pogo pin therefore move against the die. A body charged to the test voltage is equivalent to an empty one behind a step of that voltage, so the decks step the plate-to-pogo voltage at the touch (VCDM, 10 ps edge) with every node of the die at 0 V. The pogo pin reaches the die through RDIS and LDIS, and VPIN measures the pin current, counted positive out of the die.

| On the die | Model |
|---|---|
| Clamp | spice/bolsterclamp.spice, with every block extracted (the clamp array with its fingers merged) |
| Signal pad | spice/pad.spice with the drawn diode pair (extracted, its stripes merged) and its spreading estimates |
| Receiver at PAD | benches/cdm_receiver.spice |
| VDDIO to VSS | the macro's own capacitance only, no decoupling (the benches' 1 nF is on the board) |
| VCCD | 100 pF to VSS, assumed for the core's own decoupling, which is not part of this macro |
| TEST_KICK, TRIG_SENSE | 10 kOhm to VSS (the self-test logic's output) and 20 fF |

A small-signal run of the same die with the rails at 0 V (bench cdm_cap) gives the capacitance that the first part of the discharge charges.

| Corner | VDDIO to VSS at 1 MHz | VDDIO to VSS at 1 GHz | PAD to VSS and VDDIO at 1 MHz |
|---|---|---|---|
| tt | 25.1 pF | 20.7 pF | 0.60 pF |
| ss_cold | 33.9 pF | 23.5 pF | 0.62 pF |
| ss_hot | 21.4 pF | 19.0 pF | 0.65 pF |
| ff_hot | 20.6 pF | 18.2 pF | 0.58 pF |
| ff_cold | 30.9 pF | 22.4 pF | 0.55 pF |

The VX decoupling capacitors (about 100 pF a side) are accumulation-mode pfets, which are not in accumulation with the rail at 0 V, so the rail sees far less than their nominal value. Holding VCCD at VSS is the harder case for the receiver, because its pass device then has its gate at VSS.

### Receiver

The receiver is a typical 3.3 V-tolerant input of 1.8 V devices, added only for this study.

| Device | Size (um) | Reason |
|---|---|---|
| XNP, pass nfet_01v8, gate on VCCD | 4 / 0.15 | keeps INNER a threshold below VCCD, so a 3.6 V pad never reaches the first gate |
| XPI, pfet_01v8 of the first gate | 2 / 0.15 | the smallest 2:1 inverter that drives the next gate in a few tens of ps |
| XNI, nfet_01v8 of the first gate | 1 / 0.15 | as above |

At a full pad in operation, INNER settles near VCCD through the pass device's leakage, and the pass device has at most 1.77 V across any two terminals (operating points of the receiver alone at tt, ss_cold and ff_hot with their supplies).

The receiver has no secondary protection. The first gate sees at most 1.37 V in every run, so it needs none. The pass device is the exposed device. Its drain is the pad and its gate is VCCD, so it sees the full PAD to VSS voltage between gate and drain. Protection for it would have to sit in front of it, a series resistor from PAD to its drain with a local clamp at that node, and the local clamp would have to hold the node under about 3 V against VSS without going through VDDIO. A diode to VDDIO does not do that here, because VDDIO itself rises to 4.8 to 5.5 V, and the kit's models carry no snapback, so a grounded-gate nfet would show nothing in simulation. The study leaves the receiver's protection as a finding and does not design it.

## Results

The study is run by `make cdm`, which calls `python3 -m bolsterclamp.cdm`. That runs two `signoff sim` calls on signoff/cdm.toml, the source and capacitance benches and then

```
signoff sim signoff/cdm.toml cdm_vddio cdm_pad --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0 -j 2 --out build/signoff/cdm --at vcdm=-500,-250,250,500
```

and writes build/signoff/cdm/table.md, table.csv and the plot below. Every block and the pad pair are extracted, as in sign-off, and the receiver is a schematic. The whole study takes about 3 minutes on two cores. The configuration includes the sign-off limits for the five corners and takes the drawn pad pair with its stripes merged into the schematic's two diodes (`make extracted`), because the junction workaround below names its diodes by instance.

The charging voltage is signed: a negative charge makes current flow into the die through the pin. VDDIO, PAD, GHI and GLOW are against VSS. The macro stress is the largest |Vgs|, |Vgd| or |Vds| of any transistor in the clamp (bolsterclamp/stress.py), and a bold figure exceeds the 3.0 V ESD bar. "Clamp takes half" is the time after the touch at which the lower clamp device's channel first carries half of the pin current.

| Pin | Corner | Charge (V) | Pin current (A) | VDDIO max (V) | VDDIO max at (ps) | VDDIO min (V) | PAD max (V) | PAD min (V) | GHI max (V) | GLOW max (V) | Clamp takes half (ps) | Clamp at peak (A) | Macro stress (V) | Pass device (V) | First gate (V) | Worst macro device |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| VDDIO | tt | -500 | -2.08 | +5.13 | 176 | -0.71 | +1.23 | -0.15 | 4.20 | 2.13 | 191 | +1.99 | **3.89** | 1.23 | 0.00 | xmu vds |
| VDDIO | tt | -250 | -1.04 | +4.28 | 252 | +0.00 | +1.03 | -0.00 | 2.92 | 1.51 | 282 | +1.01 | **3.24** | 1.03 | 0.00 | xmu vds |
| VDDIO | tt | +250 | +1.05 | +1.02 | 3448 | -0.80 | +0.24 | -0.20 | 0.49 | 0.33 |  | +0.00 | 0.68 | 0.24 | 0.00 | x6 vds |
| VDDIO | tt | +500 | +2.10 | +2.09 | 3342 | -0.82 | +0.49 | -0.21 | 1.34 | 0.74 |  | +0.00 | 1.33 | 0.49 | 0.00 | xmu vds |
| VDDIO | ss_cold | -500 | -2.08 | +5.38 | 181 | -0.81 | +1.24 | -0.17 | 4.06 | 2.14 | 201 | +2.02 | **4.14** | 1.24 | 0.00 | xmu vds |
| VDDIO | ss_cold | -250 | -1.04 | +4.55 | 272 | -0.03 | +1.05 | +0.00 | 2.89 | 1.56 | 297 | +1.03 | **3.51** | 1.05 | 0.00 | xmu vds |
| VDDIO | ss_cold | +250 | +1.05 | +0.83 | 3457 | -0.90 | +0.19 | -0.21 | 0.39 | 0.27 |  | +0.00 | 0.63 | 0.21 | 0.00 | x6 vds |
| VDDIO | ss_cold | +500 | +2.10 | +1.95 | 3436 | -0.91 | +0.46 | -0.21 | 0.92 | 0.63 |  | +0.00 | 1.27 | 0.46 | 0.00 | x6 vds |
| VDDIO | ss_hot | -500 | -2.08 | +5.58 | 201 | -0.53 | +1.26 | -0.18 | 4.65 | 2.45 | 206 | +1.98 | **4.23** | 1.26 | 0.00 | xmu vds |
| VDDIO | ss_hot | -250 | -1.03 | +4.55 | 267 | +0.00 | +1.04 | -0.00 | 3.16 | 1.69 | 292 | +1.00 | **3.49** | 1.04 | 0.00 | xmu vds |
| VDDIO | ss_hot | +250 | +1.05 | +1.25 | 3437 | -0.64 | +0.12 | -0.31 | 0.61 | 0.42 |  | +0.00 | 0.84 | 0.31 | 0.01 | x6 vds |
| VDDIO | ss_hot | +500 | +2.10 | +2.23 | 3227 | -0.67 | +0.32 | -0.33 | 1.41 | 0.80 |  | +0.00 | 1.58 | 0.34 | 0.02 | xmu vds |
| VDDIO | ff_hot | -500 | -2.08 | +4.85 | 166 | -0.55 | +1.22 | -0.21 | 4.48 | 2.23 | 181 | +1.96 | **3.56** | 1.22 | 0.00 | xmu vds |
| VDDIO | ff_hot | -250 | -1.04 | +3.99 | 232 | -0.09 | +1.01 | -0.00 | 3.03 | 1.50 | 262 | +1.00 | 2.93 | 1.01 | 0.00 | xmu vds |
| VDDIO | ff_hot | +250 | +1.05 | +1.28 | 3420 | -0.64 | +0.18 | -0.32 | 0.72 | 0.43 |  | +0.00 | 0.81 | 0.32 | 0.05 | x65 vds |
| VDDIO | ff_hot | +500 | +2.10 | +2.12 | 2956 | -0.67 | +0.37 | -0.33 | 1.47 | 0.77 |  | +0.00 | 1.45 | 0.43 | 0.07 | xmu vds |
| VDDIO | ff_cold | -500 | -2.08 | +4.55 | 156 | -0.83 | +1.16 | -0.18 | 3.59 | 1.75 | 171 | +2.01 | **3.44** | 1.16 | 0.00 | xmu vds |
| VDDIO | ff_cold | -250 | -1.04 | +3.92 | 232 | -0.03 | +1.00 | -0.00 | 2.60 | 1.30 | 257 | +1.02 | 2.95 | 1.00 | 0.00 | xmu vds |
| VDDIO | ff_cold | +250 | +1.05 | +0.87 | 3453 | -0.90 | +0.22 | -0.23 | 0.41 | 0.27 |  | +0.00 | 0.60 | 0.23 | 0.00 | x6 vds |
| VDDIO | ff_cold | +500 | +2.10 | +1.97 | 3392 | -0.91 | +0.51 | -0.23 | 1.26 | 0.68 |  | +0.00 | 1.23 | 0.51 | 0.00 | x65 vds |
| PAD | tt | -500 | -2.07 | +5.13 | 176 | +0.00 | +7.45 | -0.95 | 4.18 | 2.12 | 196 | +1.98 | **3.89** | **7.45** | 0.83 | xmu vds |
| PAD | tt | -250 | -1.03 | +4.28 | 255 | +0.00 | +6.05 | -0.87 | 2.91 | 1.51 | 285 | +1.01 | **3.24** | **6.05** | 0.80 | xmu vds |
| PAD | tt | +250 | +1.04 | +1.13 | 3500 | -0.02 | +2.00 | -1.98 | 0.54 | 0.37 |  | +0.00 | 0.75 | 2.36 | 1.08 | x6 vds |
| PAD | tt | +500 | +2.09 | +2.13 | 3340 | -0.02 | +3.06 | -3.04 | 1.39 | 0.77 |  | +0.00 | 1.42 | **3.41** | 1.29 | xmu vds |
| PAD | ss_cold | -500 | -2.07 | +5.38 | 183 | -0.00 | +7.79 | -1.03 | 4.05 | 2.13 | 203 | +2.01 | **4.14** | **7.79** | 0.94 | xmu vds |
| PAD | ss_cold | -250 | -1.03 | +4.55 | 274 | -0.00 | +6.47 | -0.95 | 2.89 | 1.56 | 304 | +1.02 | **3.51** | **6.47** | 0.91 | xmu vds |
| PAD | ss_cold | +250 | +1.04 | +1.00 | 3486 | -0.02 | +2.04 | -2.03 | 0.48 | 0.33 |  | +0.00 | 0.68 | 2.48 | 1.16 | x6 vds |
| PAD | ss_cold | +500 | +2.09 | +2.07 | 3457 | -0.02 | +3.13 | -3.10 | 0.97 | 0.66 |  | +0.00 | 1.31 | **3.56** | 1.37 | x6 vds |
| PAD | ss_hot | -500 | -2.07 | +5.58 | 203 | -0.00 | +8.00 | -0.78 | 4.64 | 2.45 | 208 | +1.97 | **4.24** | **8.00** | 0.65 | xmu vds |
| PAD | ss_hot | -250 | -1.03 | +4.54 | 270 | -0.00 | +6.14 | -0.69 | 3.15 | 1.68 | 295 | +1.00 | **3.49** | **6.14** | 0.61 | xmu vds |
| PAD | ss_hot | +250 | +1.04 | +1.30 | 3494 | -0.01 | +1.92 | -1.83 | 0.64 | 0.44 |  | +0.00 | 0.87 | 2.24 | 0.92 | x77 vgs |
| PAD | ss_hot | +500 | +2.09 | +2.23 | 3239 | -0.02 | +2.93 | -2.91 | 1.42 | 0.80 |  | +0.00 | 1.58 | **3.23** | 1.13 | xmu vds |
| PAD | ff_hot | -500 | -2.07 | +4.86 | 170 | +0.00 | +7.37 | -0.79 | 4.46 | 2.22 | 185 | +1.95 | **3.56** | **7.37** | 0.65 | xmu vds |
| PAD | ff_hot | -250 | -1.03 | +3.99 | 231 | +0.00 | +5.52 | -0.69 | 3.02 | 1.50 | 261 | +0.99 | 2.92 | **5.52** | 0.61 | xmu vds |
| PAD | ff_hot | +250 | +1.04 | +1.32 | 3460 | -0.01 | +1.96 | -1.83 | 0.91 | 0.50 |  | +0.00 | 0.83 | 2.20 | 0.93 | x65 vds |
| PAD | ff_hot | +500 | +2.09 | +2.12 | 2955 | -0.02 | +2.87 | -2.91 | 1.47 | 0.77 |  | +0.00 | 1.45 | **3.11** | 1.14 | xmu vds |
| PAD | ff_cold | -500 | -2.07 | +4.55 | 156 | +0.00 | +6.79 | -1.03 | 3.57 | 1.75 | 171 | +2.00 | **3.43** | **6.79** | 0.94 | xmu vds |
| PAD | ff_cold | -250 | -1.03 | +3.92 | 235 | +0.00 | +5.77 | -0.95 | 2.59 | 1.30 | 260 | +1.01 | 2.95 | **5.77** | 0.91 | xmu vds |
| PAD | ff_cold | +250 | +1.04 | +1.03 | 3484 | -0.02 | +2.06 | -2.03 | 0.50 | 0.33 |  | +0.00 | 0.66 | 2.45 | 1.18 | x65 vds |
| PAD | ff_cold | +500 | +2.09 | +2.06 | 3364 | -0.02 | +3.14 | -3.09 | 1.33 | 0.71 |  | +0.00 | 1.34 | **3.51** | 1.38 | xmu vds |

xmu is the upper clamp device. x75 and x79 are extracted devices of the trigger core (XPU of the down-shifter and a ladder diode), both well under the bar.

![CDM at -500 V through PAD, ss_hot](cdm_worst.png)

The plot is the run with the largest stress, -500 V through PAD at ss_hot (bench cdm_pad, extracted blocks, from `make cdm`). The pin current is counted out of the die, so here it is negative, and the red trace is the lower clamp device's channel current.

## What the runs show

### Negative charge, the clamp's direction

The pin current is set by the source alone (2.07 to 2.08 A at 500 V), because the die's few volts are small against the charging voltage. For the first 150 to 200 ps the die's own 18 to 24 pF takes the current, and VDDIO peaks at 4.6 to 5.6 V at 156 to 203 ps (500 V). In that time GLOW rises with VX through its capacitance and driver, while GHI stays at or just below VX. For example, at tt and -500 V through VDDIO, at 150 ps GLOW is at 1.10 V, GHI is 0.15 V below VX and VMID has fallen to 1.22 V, so the upper device holds 3.57 V of the 4.80 V rail. The largest stress of every negative run is this Vds of the upper clamp device, 3.51 to 4.17 V at 500 V and 2.88 to 3.47 V at 250 V.

The trigger does matter within the first nanosecond. From about 200 ps the GHI driver lifts GHI above VX (2 V above VX by 500 ps), the clamp carries half of the pin current at 171 to 208 ps (500 V) and 257 to 304 ps (250 V), and at the current peak near 500 ps it carries 1.95 to 2.02 A of the 2.07 to 2.08 A. So the trigger carries the peak, but the peak rail and the stress come before it, while only the die's capacitance is there.

### Positive charge

A positive charge leaves the die through forward junctions and does not use the clamp. Through VDDIO the deep n-well junctions take it with VDDIO at -0.64 to -0.91 V. The kit's ps2dn card has no series resistance, so these minima are optimistic. Through PAD the down diode and its 1.02 Ohm spreading estimate take it, with PAD down to -1.8 to -2.0 V at 250 V and -2.9 to -3.1 V at 500 V. After the main pulse the source's reverse swing charges the die the other way, which gives the late VDDIO maxima near 3 ns (up to 2.2 V) and PAD maxima of up to 3.1 V. The pass device's 3.10 to 3.56 V at +500 V comes from that swing, with INNER still left negative from the main pulse. It depends on how much the real tester's current reverses, which our derived source only approximates.

### The pad and the receiver

A negative charge through PAD goes through the up diode into VDDIO and then through the clamp, so PAD stands the rail plus the up diode and its 0.91 Ohm spreading estimate, 5.5 to 8.0 V. The pass device sees all of it between gate and drain. Protection behind the pass device would not change this, which is why the Receiver section puts it in front. The first gate never sees more than 1.38 V.

## Misses

These exceed the 3.0 V bar. The circuit files are unchanged, and the points are reported for the clamp and pad designs.

- Upper clamp device (XMU), Vds at turn-on: 3.43 to 4.24 V at -500 V at every corner, and 3.24 to 3.51 V at -250 V at tt, ss_cold and ss_hot (2.92 to 2.95 V at ff_hot and ff_cold), through either pin. GHI lags GLOW in the first 200 ps, and the die holds only about 20 pF between VDDIO and VSS. Making GHI follow a fast rail edge as GLOW does, or adding fast capacitance between VDDIO and VSS on the die, would address it.
- Receiver pass device at PAD: 5.52 to 8.00 V at -250 and -500 V, and 3.11 to 3.56 V at +500 V, at every corner. With the present pad pair and clamp, no 1.8 V device whose gate is on VCCD can connect to PAD. That needs a path from PAD to VSS that does not go through VDDIO and the clamp, with far less resistance than the up diode's 0.91 Ohm.
- VDDIO to VSS itself reaches 4.6 to 5.6 V at -500 V and 3.9 to 4.6 V at -250 V, above the 5.0 V HBM rail limit at three corners at -500 V, although no row applies to CDM.

## Limits of the model

The kit's transistor models have no breakdown or snapback, so a device above 3 V in these runs carries no avalanche current here. The figures are stress, not a prediction of where the current goes.

ngspice 45 continues a junction's sidewall charge above fcs times php with the bottom junction's F1 term, so the charge jumps there. With the kit's pw2nd_05v5 card (php = 0.2 V) the first forward-biased run stopped at 0.1 V, and runs with other kit junctions forward biased crawled at a few fs per step. The decks therefore set fc and fcs of every junction card on the die to 1e-4 with `altermod`, which moves both joins to 0 V and leaves reverse bias exactly as the kit has it. A run of cdm_vddio at tt, -250 V, on the schematic core, where no junction turns on, gave the same peaks to four digits with and without the change.

The whole charged capacitance sits on VSS, the package and the other pins are left out, and the field plate is ideal. The pad pair's spreading resistances are estimates, not extracted.
