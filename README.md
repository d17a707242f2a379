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

The rail is split at VX, which the ladder holds at VDDIO/2. The upper domain (detector, timer, GHI driver) runs between VX and VDDIO, the lower domain (GLOW driver) between VSS and VX. The design is described in [doc/design.md](doc/design.md).

## Pins

| Pin | Domain | Voltage | Direction | Function |
|---|---|---|---|---|
| VDDIO | I/O supply | 3.0 to 3.6 V in operation, up to 5 V during a zap | supply | the protected rail, and the supply of the trigger and the clamp |
| VSS | ground | 0 V | ground | the clamp's return and the substrate |
| VCCD | core supply | 0 or 1.6 to 1.95 V | supply | supplies the test port's core-domain input and output only; the clamp works with it off |
| TEST_KICK | core | 0 to VCCD | input | a rising edge fires the trigger for one on-time, as a zap would; a weak pull-down holds it low when undriven |
| TRIG_SENSE | core | 0 to VCCD | output | high while the lower clamp gate is on, so a tester can time the on-time |

## Results

All figures are from the schematic (no block is drawn yet), simulated in ngspice by one whole `signoff run signoff/bolsterclamp.toml` at the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 125 C) and ff_hot (3.6 V, 125 C). Rows marked 3.6 V run every corner at that supply. Mismatch rows take 30 fixed seeds at tt.

| Row | Bench | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|---|
| Peak rail, 2 kV HBM | hbm2k | 5.0 V | 3.30 V | 3.69 V | ss_hot | met |
| Device stress, 2 kV HBM | hbm2k | 3.0 V | 2.16 V | 2.33 V | ss_hot | met |
| On-time, GLOW above half swing | ontime | 1 to 3 us | 1.46 us | 1.40 to 1.92 us | ff_hot, ss_hot | met |
| Steady stress at 3.6 V | steady | 1.98 V | 1.80 V | 1.95 V | ff_hot (the core inverter at VCCD = 1.95 V) | met |
| Steady stress, mismatch | steady | 1.98 V | | 1.81 V | tt, 30 seeds | met |
| Hot plug, 0 to 3.6 V in 1 us | hotplug | 5 mA | 0.28 mA | 0.36 mA | ss_hot | met |
| Hot plug, mismatch | hotplug | 5 mA | | 0.29 mA | tt, 30 seeds | met |
| Clamp current 4 us after a 100 ns ramp | ramp100 | 1 mA | 0.0013 mA | 0.030 mA | ff_hot | met |
| Clamp current after a 10 us ramp | startup | 1 mA | 0.0014 mA | 0.030 mA | ff_hot | met |
| Static current, 3.3 V, 27 C | static | 2 uA | 0.40 uA | | tt | met |
| Core supply ramps with the rail on | hotplug | 5 mA | 0.0010 mA | 0.030 mA | ff_hot | met |
| Device stress during a test kick | kick | 1.98 V | 1.85 V | 1.97 V | ff_hot | met |
| Device stress during a test kick, mismatch | kick | 1.98 V | | 1.88 V | tt, 30 seeds | met |
| Clamp current 5 us after TEST_KICK sticks high | kick | 1 mA | 0.028 mA | 0.060 mA | ff_hot | met |
| Static current, ff_hot (stretch) | static | 50 uA | | 30 uA | ff_hot | met |
| Peak rail, 3 kV HBM (stretch) | hbm3k | 6.0 V | 4.10 V | 4.66 V | ss_hot | met |

The kick bench also prints two figures that no row judges. VMID leaves VX by 0.13 V (ff_hot) to 0.34 V (ss_cold) during a powered firing, against the design review's budget of 0.1 V, and VX stays within 0.08 V of VDDIO/2. The Verilog-A model, the self-test logic, the drawn trigger core and the planted faults are not built yet. Every open item and its reason is listed in `signoff/pending`, which CI prints.

![2 kV HBM zap at tt](doc/hbm2k_tt.png)

## Running it

The project needs the `signoff` command, ngspice, the sky130A PDK under `$PDK_ROOT` and Python 3 with the packages in `requirements.txt`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means every failure is on the pending list.

On a fresh machine, one command runs the main job, the 2 kV zap at tt with its plot in `doc/hbm2k_tt.png`:

```
make setup zap
```

and one runs the tests, pytest and then the whole sign-off:

```
make setup test
```

While designing, `make sim BENCH=kick CORNER=ss_cold` runs one bench at one corner, and `make tables` makes the sizing tables in `tables/` again. `make crossings` runs the shortest bench of each block at the corner crossings that sign-off leaves out (fast and hot at 3.0 V, passives against transistors, the skewed corners) and writes [doc/crossings.md](doc/crossings.md). It is not part of CI and takes about five minutes.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file: clamp_stack, ladder, detector, ontime, test_port, and the levels trigger_core and bolsterclamp. kit_junctions.spice holds the kit junction card that the configurations include |
| `benches/` | ngspice decks, one a bench |
| `bolsterclamp/` | raw-file reading and the measurements that the benches' post step runs |
| `tests/` | pytest cases and their inputs in `tests/cases/` |
| `tables/` | gm/ID, delay and passive tables made in ngspice, with their generator |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design description, review table, design notes and plots |
