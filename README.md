# bolsterclamp

bolsterclamp is a power-rail ESD clamp for a 3.3 V hot-pluggable I/O supply (VDDIO, 3.0 to 3.6 V), built only from 1.8 V SKY130 devices. Two stacked nfet_01v8 carry the zap current, each with its own gate driver, so both share the rail and no oxide sees more than 1.8 V in normal operation. A small rise-time detector starts the event and a separate pulse-set RC stage decides how long the clamp stays on. Detection stays narrow, so a 1 us hot plug gives no trigger, while the clamp holds through the whole HBM discharge. A test port lets a tester fire the trigger and read its state back.

```
 VDDIO ──┬──────────────┬──────────────────┬───────────────────────────┬────
     ┌───┴─────┐    ┌───┴────┐        ┌────┴─────┐  PULSE  ┌──────────┴──────┐
     │ clamp   │    │ ladder │──VX──▶ │ detector │───────▶ │ ontime          │
     │ stack   │◀VX─│ pfet x4│        │ R1 C1    │   DET   │ set, R2, C2     │
     │         │    │ decaps │        │ INV1     │───────▶ │ upper chain ────┼─ GHI
     │ GHI ◀───┼────┼────────┼────────┼──────────┼─────────┤ down-shifter    │
     │ keeper  │    │        │        └────┬─────┘         │ lower chain ────┼─ GLOW
     │ GLOW ◀──┼────┼────────┼─────────────┼───────────────┤                 │
     └───┬─────┘    └───┬────┘        ┌────┴───────┐       └────────┬────────┘
         │              │ TEST_KICK ─▶│ test_port  │◀── GLOW ───────┘
         │              │TRIG_SENSE ◀─│ up-shifter │◀── VCCD
 VSS ────┴──────────────┴─────────────┴────────────┴─────────────────────────
          trigger_core = ladder + detector + ontime
```

The rail is split at VX, which the ladder holds at VDDIO/2. The upper domain (detector, timer, GHI driver) runs between VX and VDDIO, the lower domain (GLOW driver) between VSS and VX. A self-test logic block on the 50 MHz bench clock fires a kick, counts how long TRIG_SENSE stays high and reports the count and a pass bit, and a continuous Verilog-A model stands in for the clamp where the transistors are too slow. The design is described in [doc/design.md](doc/design.md), and the datasheet with the tester procedure is [doc/datasheet.md](doc/datasheet.md).

## Pins

| Pin | Domain | Voltage | Direction | Function |
|---|---|---|---|---|
| VDDIO | I/O supply | 3.0 to 3.6 V in operation, up to 5 V during a zap | supply | the protected rail, and the supply of the trigger and the clamp |
| VSS | ground | 0 V | ground | the clamp's return and the substrate |
| VCCD | core supply | 0 or 1.6 to 1.95 V | supply | supplies the test port's core-domain input and output only; the clamp works with it off |
| TEST_KICK | core | 0 to VCCD | input | a rising edge fires the trigger for one on-time, as a zap would; a weak pull-down holds it low when undriven. Drive TEST_KICK through 100 Ohm or less with an edge of about 1 ns, as the kick bench does. A weaker driver, such as a sky130_fd_sc_hd__buf_1 or buf_2, lets TEST_KICK rise above VCCD after the kick, and the kick stress row then fails at VCCD = 1.95 V. The self-test logic's kick output must reach TEST_KICK through such a driver. |
| TRIG_SENSE | core | 0 to VCCD | output | high while the lower clamp gate is on, so a tester can time the on-time |
| PAD (pad_diodes) | I/O | 0 to VDDIO | signal | a signal pad's diode pair, a cell of its own with PAD, VDDIO and VSS: a p+/n-well diode from PAD up to VDDIO and an n+/substrate diode from VSS up to PAD, so that a zap on the pad reaches VSS directly or through the rail clamp |

## Results

Every figure below comes from one run of `.ci/run` on a clean clone, that is from the whole `signoff run signoff/bolsterclamp.toml`, in which every block is its extracted layout (capacitance only), the clamp array with its parallel fingers merged, and from the sign-off of each drawn block and of the macro named in the row. The model rows come from the model bench of that run, which fits the Verilog-A model from block runs at each corner, and the logic rows from the logic's own benches. The corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 125 C), ff_hot (3.6 V, 125 C) and ff_cold (3.6 V, -40 C, low resistors and capacitors). Rows marked 3.6 V run every corner at that supply, and mismatch rows take 30 fixed seeds at tt.

| Row | Bench | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|---|
| Peak rail, 2 kV HBM | hbm2k | 5.0 V | 3.27 V | 3.65 V | ss_hot | met |
| Device stress, 2 kV HBM | hbm2k | 3.0 V | 1.76 V | 2.07 V | ss_cold (the upper clamp device, at turn-on) | met |
| On-time, GLOW above half swing | ontime | 1 to 3 us | 1.81 us | 1.47 to 2.32 us | ff_cold, ss_hot | met |
| Steady stress at 3.6 V, TEST_KICK low | steady | 1.98 V | 1.80 V | 1.95 V | ff_hot and ff_cold (the port's sense inverter at VCCD = 1.95 V) | met |
| Steady stress, mismatch | steady | 1.98 V | | 1.81 V | tt, 30 seeds | met |
| Hot plug, 0 to 3.6 V in 1 us | hotplug | 5 mA | 0.21 mA | 0.24 mA | ff_hot | met |
| Hot plug, mismatch | hotplug | 5 mA | | 0.21 mA | tt, 30 seeds | met |
| Device stress in the hot plug, 3.6 V | hotplug | 1.98 V | 1.85 V | 1.96 V | ff_cold (the sense inverter) | met |
| Device stress in the hot plug, mismatch | hotplug | 1.98 V | | 1.86 V | tt, 30 seeds | met |
| Device stress in a 10 us power-up, 3.6 V | startup | 1.98 V | 1.82 V | 1.96 V | ff_cold (the sense inverter) | met |
| Device stress in a 1 ms power-up, 3.6 V | slowramp | 1.98 V | 1.81 V | 1.96 V | ff_cold (the sense inverter) | met |
| Device stress in a 100 ns power-up that fires, 3.6 V, from 0.3 Ohm and 2 nH with 1 nF on the rail | ramp100 | 1.98 V | 1.89 V | 1.96 V | ff_cold (the sense inverter) | met |
| Device stress as the rail falls to 0 V in 10 us, VCCD on | powerdown | 1.98 V | 1.80 V | 1.95 V | ff_cold (the sense inverter) | met |
| Clamp current 4 us after a 100 ns ramp | ramp100 | 1 mA | 0.0018 mA | 0.031 mA | ff_hot | met |
| Clamp current after a 10 us ramp | startup | 1 mA | 0.0018 mA | 0.031 mA | ff_hot | met |
| Static current, 3.3 V, 27 C | static | 2 uA | 0.52 uA | | tt | met |
| Core supply ramps with the rail on | hotplug | 5 mA | 0.0007 mA | 0.031 mA | ff_hot | met |
| Device stress during a test kick, TEST_KICK through 100 Ohm with a 1 ns edge | kick | 1.98 V | 1.82 V | 1.97 V | ff_cold (the sense inverter) | met |
| Device stress during a test kick, mismatch, TEST_KICK as above | kick | 1.98 V | | 1.82 V | tt, 30 seeds | met |
| Device stress over ten kicks 300 us apart, 3.6 V, TEST_KICK as above | repeat_kick | 1.98 V | 1.93 V | 1.97 V | ff_cold (the sense inverter) | met |
| Clamp current 5 us after TEST_KICK sticks high | kick | 1 mA | 0.028 mA | 0.061 mA | ff_hot | met |
| GLOW's fall at a kick's release, 90 to 10% | kick | 50 ns min | 159 ns | 122 to 218 ns | ff_cold, ss_hot | met |
| GHI's fall at a kick's release, 90 to 10% | kick | 50 ns min | 166 ns | 128 to 227 ns | ff_cold, ss_hot | met |
| Rail overshoot at a kick's release | kick | 0.1 V | 0.0001 V | 0.0003 V | ff_hot | met |
| VMID - VX from 1 us after the gates are down | kick | 0.02 V | 0.011 V | 0.011 V | tt | met |
| Firings after the kick's own | kick | 0 | 0 | 0 | every corner | met |
| Firings after the first in a 100 ns power-up | ramp100 | 0 | 0 | 0 | every corner | met |
| Clamp or trigger device stress, test kick | kick | 1.94 V | 1.77 V | 1.933 V | ff_hot (the lower clamp device, at turn-on) | met |
| Clamp or trigger device stress, test kick, mismatch | kick | 1.94 V | | 1.78 V | tt, 30 seeds | met |
| Clamp or trigger device stress, ten kicks, 3.6 V | repeat_kick | 1.94 V | 1.93 V | 1.93997 V | ff_hot (the lower clamp device) | met |
| Clamp or trigger device stress, 100 ns power-up, 3.6 V, from the same source | ramp100 | 1.94 V | 1.89 V | 1.93 V | ff_hot (the VMID equalizer, at the release) | met |
| Static current, ff_hot (stretch) | static | 50 uA | | 31 uA | ff_hot | met |
| Peak rail, 3 kV HBM (stretch) | hbm3k | 6.0 V | 4.07 V | 4.62 V | ss_hot | met |
| Self-test count x 20 ns against the on-time (model with the logic) | model | 10% | 0.52% | 0.60% | ff_cold | met |
| Model peak rail against the transistors, 2 kV HBM | model | 10% | 0.02% | 0.24% | ss_cold | met |
| Model's own peak rail, 2 kV HBM | model | 5.0 V | 3.27 V | | tt | met |
| Self-test bench failures | selftest_bench | 0 | 0 | | | met |
| Unknown outputs after reset, Icarus | selftest_reset | 0 | 0 | | | met |
| Routing violations, sky130hd | flow | 0 | 0 | | | met |
| Worst setup slack, slow and fast, 5% derate | flow | 0 ns min | 11.12 ns | | | met |
| Worst hold slack, slow and fast, 5% derate | flow | 0 ns min | 0.114 ns | | | met |
| Pad, 2 kV into PAD against VSS, positive (PS) | pad_hbm | 6.0 V | 5.46 V | 5.63 V | ss_hot, ss_cold | met |
| Pad, 2 kV into PAD against VSS, negative (NS) | pad_hbm | 2.5 V | 2.26 V | 2.31 V | ff_cold, ss_cold | met |
| Pad, 2 kV into PAD against VDDIO, positive (PD) | pad_hbm | 2.5 V | 2.21 V | 2.33 V | ff_cold, ss_cold | met |
| Pad, 2 kV into PAD against VDDIO, negative (ND) | pad_hbm | 6.0 V | 5.50 V | 5.72 V | ss_hot | met |
| Device stress over the four pad zaps | pad_hbm | 3.0 V | 1.76 V | 2.11 V | ss_cold (the upper clamp device) | met |
| Capacitance at PAD, drawn pair alone (signoff/pad_diodes.toml) | pad_cap | 500 fF | 397 fF | 433 fF | ss_hot | met |
| Clamp stack at 1.33 A, gates driven (signoff/clamp_stack.toml) | clamp_on | 4.5 V | 3.36 V | 3.78 V | ss_hot | met |
| Kick injection width, drawn port alone (signoff/test_port.toml) | port_kick | 20 to 200 ns | 100.6 ns | 96.2 to 100.8 ns | ff_cold, ss_cold | met |
| Peak rail, 2 kV HBM, whole macro extracted (signoff/bolsterclamp_macro.toml) | hbm2k | 5.0 V | 3.27 V | 3.65 V | ss_hot | met |

The stress rows at 1.98 V are the project's own, from the design review. The 100 ns power-up rows hold from the benches' supply of 0.3 Ohm and 2 nH with 1 nF on the rail. From a source of 1 Ohm or more the release puts more than 1.98 V across the upper clamp device, and the row fails. In most benches their worst figure, 1.95 to 1.97 V, is the test port's sense inverter at ff_hot and ff_cold, where VCCD is 1.95 V, rather than a clamp or trigger device. The 1.94 V rows judge the clamp and trigger devices alone, and the test port's core side, which runs from VCCD, is judged by the 1.98 V rows. The largest clamp or trigger stress of the powered benches (kick, ten kicks and the 100 ns power-up) is 1.93997 V, on the lower clamp device in the ten kicks at ff_hot. The test port's rail-down hold runs from VCCD and counts with its core side. With VCCD on, it ties GLOW to VSS once VX has fallen below about 0.6 V, so that the sense inverter stays under 1.98 V as the rail powers down. A 1 us fall reads at most 1.966 V at the corner supplies, and a 100 ns fall 2.00 to 2.11 V, which is on the pending list (`signoff sim` powerdown, every block extracted).

The benches also print figures that no row judges. During a powered kick VMID leaves VX by 0.114 V (ff_cold) to 0.171 V (ff_hot), against the design review's budget of 0.1 V, which is on the pending list after three recorded attempts, and VX stays within 0.09 V of VDDIO/2. In a 2 kV zap VX stays between 0.47 and 0.51 of the rail at four corners, and falls to 0.459 of it at ff_cold in the zap's tail near a 2 V rail, below the plan's 0.47, which is on the pending list (hbm2k.vx_ratio_min). One us after the release of a 100 ns power-up GHI is within 0.03 V of VX and VX within 0.05 V of VDDIO/2 (ramp100.release_ghi_offset_v and release_vx_split_v). While the rail ramps, VMID stays within 0.09 V of VX and GHI within 0.03 V once the rail is at 3.5 V, and below 3.6 V GHI stays within -0.25 to +0.25 V of VX and VMID within 0.27 V, which meets the plan's rest-state windows for them (read from the waveforms of the hotplug, startup and slowramp benches at five corners and the hot plug's 30 seeds; the 10 ms ramp was not run). GLOW misses its window in the 1 ms ramp at the hot corners: it follows VX up to 0.31 V at a 1.9 V rail (ss_hot) and 0.38 V at a 1.6 V rail (ff_hot), where VX has fallen to a fifth of the rail, and the clamp draws up to 0.1 mA there (the landed core showed the same near a 1 V rail). It is on the pending list (rest_state_budget).

The drawn core passes its own sign-off, `signoff run signoff/trigger_core.toml`, which ends SIGNOFF PASS: no DRC violation in Magic or KLayout, LVS match (83 devices, 7 ports), 75,944 um2, and an on-time of 1.43 to 2.27 us over the five corners on the extracted netlist, driven from a 10 ns rail edge with the clamp gates as its load. Two planted faults are judged with the drawn core: a deep n-well drawn short, which puts VX taps in the substrate, is caught by LVS, and the timing capacitor C2 drawn and netlisted with one unit instead of three is caught by the on-time row (0.62 to 1.01 us, under 1 us at four of the five corners). Over the 30 mismatch seeds the ladder holds VX between 0.498 and 0.503 of the rail at 3.6 V, and the detector input lags the rail by 79 to 82 mV in a 1 us hot plug (`make spread` after the whole run). In the whole-clamp run a lower clamp device drawn and netlisted with 200 fingers instead of 600 is caught twice, by the kick stress row and, through the model's fitted clamp line, by the model's own peak rail; the PG restore drawn with its gate on ONB instead of ON is caught by the hot-plug stress row; the VMID equalizer drawn with its gate on EQB, so that it is on while the clamp fires and off at rest, is caught by the row on VMID - VX after a kick's release (0.099 V at ff_cold); and a self-test logic that accepts a start during the hold-off is caught by the self-test bench. The pad diode pair passes its own sign-off, `signoff run signoff/pad_diodes.toml`, which ends SIGNOFF PASS: no DRC violation, LVS match (2 devices after netgen merges the 39 stripes, 3 ports), 1,868 um2, and 363 to 433 fF at PAD over the five corners. Its planted fault, the up diode's taps left off the VDDIO bus, is caught by LVS. The whole-clamp configuration takes the pair with its stripes merged into the schematic's two diodes (`make extracted`). The clamp stack passes its own sign-off, `signoff run signoff/clamp_stack.toml` (DRC, LVS of 1,229 devices against 5, 12,865 um2), and holds 2.89 V (ff_cold) to 3.78 V (ss_hot) at 1.33 A with its gates driven as in a zap, against 4.5 V; its planted fault, the via1 cuts from 200 of the lower device's drain strips to VMID left out, is caught by LVS. The test port passes its own, `signoff run signoff/test_port.toml` (LVS of 27 devices, 12,268 um2), and holds DET below the detector's trip for 96.2 to 100.8 ns after a kick, against 20 to 200 ns. The macro, 401.5 x 300.4 um (120,611 um2), passes `signoff run signoff/bolsterclamp_macro.toml`: DRC, LVS of the whole macro (115 devices, 5 ports), its LEF, and a 2 kV peak rail of 2.83 V (ff_cold) to 3.65 V (ss_hot) on the whole macro extracted as one, within 0.2 mV of the whole-clamp run. The whole-clamp configuration takes the clamp array with its fingers merged, which on hbm2k at tt gives the peak rail of the unmerged netlist to 0.02 mV in a seventh of the time. Every open item and its reason is listed in `signoff/pending`, which CI prints.

![Drawn macro, 401.5 x 300.4 um](doc/bolsterclamp_layout.png)

![Drawn pad diode pair](doc/pad_diodes_layout.png)

![2 kV HBM zap at tt](doc/hbm2k_tt.png)

## Running it

The project needs the `signoff` command, ngspice, Magic, netgen and KLayout (for the drawn blocks' DRC, LVS and extraction), OpenVAF (the model), Icarus Verilog (the logic, also inside ngspice through d_cosim), OpenROAD-flow-scripts under `$FLOW_HOME` with Yosys (the logic's flow), the sky130A PDK under `$PDK_ROOT` and Python 3 with the packages in `requirements.txt` (gdstk draws the core and the pad pair). Only a run whose last line is SIGNOFF PASS is signed off. The whole-clamp run, every block's sign-off and the macro's end SIGNOFF PASS. The items of `signoff/pending` are the project's own open figures (budgets of the plan and cases that no row covers), which no row of the sign-off judges.

On a fresh machine, one command runs the main job, the 2 kV zap at tt with its plot in `build/hbm2k_tt.png`:

```
make setup zap
```

and one runs the tests: pytest, the sign-off of each drawn block (core, pad pair, clamp stack, test port) and of the macro, the whole-clamp sign-off (with the model, the logic's benches and flow, and the planted faults) and the mismatch spread. On 8 cores `.ci/run` takes about 20 minutes on a fresh clone with five corners (1106 s, measured with an empty HOME, with about 6.4 GB of runs under `build/`):

```
make setup test
```

`make layout` draws every block, the pad pair and the macro with its LEF into `build/layout/`, and `make extracted`, which every target that simulates the whole clamp runs first, also extracts the pad pair and the clamp array and merges their stripes and fingers. `make core`, `make pad`, `make stack`, `make port` and `make macro` run one sign-off each. While designing, `make sim BENCH=kick CORNER=ss_cold` runs one bench at one corner, and `make tables` makes the sizing tables in `tables/` again. `make crossings` runs the shortest bench of each block at the corner crossings that sign-off leaves out (fast and hot at 3.0 V, passives against transistors, the skewed corners) and writes [doc/crossings.md](doc/crossings.md). It is not part of CI and takes about five minutes. `make sweep-hbm` (0.5 to 4 kV, about 75 s) and `make sweep-ramp` (10 ns to 10 us to 3.6 V, about 45 s) run at every corner and write their figures, misses included, to `doc/sweeps/` with the plots in `doc/`. `make pad-sizing` prints the pad pair's paper sizing from the kit's diode cards, `make mm` runs the machine model at 100 and 200 V at every corner (about a minute, table in `build/mm.md`) and `make cdm` the CDM study (about three minutes, [doc/cdm.md](doc/cdm.md)). None of the three is part of CI. `make plot-corners` draws the on-time over corners from the last whole run, and `make doc-plots` redraws the committed plots of the zap, the on-time and the layout from one run of its own at tt (`build/signoff/doc-plots`, extracted core).

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file: clamp_stack, ladder, detector, ontime, test_port, pad_diodes, and the levels trigger_core, bolsterclamp (with the well junctions that Magic does not extract), bolsterclamp_macro (the drawn macro as LVS sees it) and pad (the diode pair with its spreading estimates). kit_junctions.spice holds the kit junction card that the configurations include |
| `benches/` | ngspice decks, one a bench, and the CDM study's receiver |
| `bolsterclamp/` | raw-file reading, the measurements that the benches' post step runs, the model fit and the model, self-test, sweep and CDM drivers, the pad pair's paper sizing and the merge of its extracted stripes |
| `model/` | the Verilog-A model |
| `rtl/` | the self-test logic, its reset test and a functional testbench |
| `flow/` | the OpenROAD flow configuration, constraints and script for the self-test logic |
| `sweeps/` | the configurations of the sweeps and the crossings, run outside CI |
| `layout/` | the gdstk scripts that draw each block, the pad diode pair and the macro with its LEF, and their shared shapes |
| `tests/` | pytest cases, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `tables/` | gm/ID, delay and passive tables made in ngspice, with their generator |
| `signoff/` | the configurations (whole clamp, macro, each drawn block, CDM study), the locked limits and the pending list |
| `doc/` | datasheet, design description, review table, design notes, CDM study, sweep figures and plots |
