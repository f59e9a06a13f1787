# misfire-guard

misfire-guard is a 1.8 V power-rail ESD clamp hard macro for SKY130, written for the duty-cycled receiver domain of a radio chip. It holds a 2 kV human body model zap on the rail to a few volts and stays off when that domain ramps its supply on in 20 ns. Detection and on-time are separated. A fast RC detector only starts the clamp, and a capacitively biased long-channel PMOS that recharges a hold capacitor sets how long the 2000 um BigFET stays on. Because the detector no longer has to hold the clamp on, its time constant is 3 ns instead of the microsecond of a classic RC-timed clamp.

```
 VDD ──┬──────────────┬──────────────────────┬───────────────┬───────────────┐
   ┌───┴──────┐  ┌────┴─────────────┐   ┌────┴──────┐        │        ┌──────┴──────┐
   │ detector │  │ on-time control  │   │ driver    │  gate  │ 5 Ohm  │ BigFET      │
   │ C, R,    ├──┤ MSET, MCLR,      ├───┤ 2 stages, ├────────┴─/\/\───┤ nfet_01v8   │
   │ inverter,│  │ C_hold, C_top,   │on │ fast path,│          200 fF │ 400 x 5 um  │
   │ buffer   │  │ C_bot, MREST,    │   │ holding   │                 │ L 0.18 um   │
   └───┬──────┘  │ one-shot, sense  │   │ diode,    │                 └──────┬──────┘
       │   trig  │ inverter         │   │ bleeder   │                        │
       │         └────┬─────────────┘        │                               │
 VSS ──┴──────────────┴──────────────────────┴───────────────────────────────┘
        └──────────── trigger core: drawn, extracted ─────┘   schematic, buses
```

| Pin | Direction | Description |
|---|---|---|
| VDD | inout | protected rail, 1.62 to 1.98 V in operation |
| VSS | inout | ground and substrate tie |

The misfire-guard datasheet describes the macro for a chip team that places it. The design and every change from the published clamp are explained in the misfire-guard design note. The faults found in the plan and in the circuit, and how each is covered, are in Design review, the failures met while designing are in Design failures, and the crossings run is in Crossings. All five are in doc/.

## How it holds

The output stage charges the BigFET gate through an lvt diode, so the gate sits one threshold below the rail while the clamp is on. A clamp fired on a supply behind a resistance therefore holds that supply at 1.2 to 1.7 V, where the restore PMOS still times the on-time well, instead of pulling it down to the BigFET's 0.8 V on-voltage. A settling one-shot holds the timing at its start until the rail has settled, so the on-time does not depend on the domain decoupling (10 to 100 pF).

## Results

The tables below come from the last whole `signoff run` of each configuration, written by `make results`. In the clamp's configuration the trigger core is the netlist extracted from its layout and the BigFET a schematic behind the estimated buses. signoff calls such a row "on the schematic" because the BigFET has no layout. The detect and bias rows run on the schematic blocks alone, and the model rows compare the Python model, fitted to block simulations of the extracted core, with the whole clamp. Each row's worst corner is given under Where, and Least and Greatest span the corners.

<!-- results: written by make results -->

`signoff run signoff/misfire_guard.toml`, verdict PASS:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 2 kV HBM, peak rail voltage | at most 5 | 3.0791 | V | ss_hot vzap=2000 | 2.9096 | 3.0791 | met on the schematic |
| Main function at typical: 2 kV HBM, peak rail voltage | at most 5 | 2.9236 | V | tt vzap=2000 | 2.9236 | 2.9236 | met on the schematic |
| 4 kV HBM, peak rail voltage | at most 6 | 3.9428 | V | ss_hot vzap=4000 | 3.6292 | 3.9428 | met on the schematic (stretch) |
| On-time, 5 V / 50 Ohm pulse, gate above half the rail | at least 400 | 1203 | ns | ss_cold | 1203 | 1646 | met on the schematic |
| On-time under mismatch | at least 400 | 1280.7 | ns | tt sample 20 | 1280.7 | 1355.1 | met on the schematic |
| Release on a held 1.98 V / 50 Ohm step, gate below 0.3 V | at most 5 | 3.0284 | us | ff_hot | 2.0757 | 3.0284 | met on the schematic |
| 20 ns power-up ramp to 1.98 V, peak BigFET channel current | at most 1 | 0.0045766 | mA | ff_hot | 4.7503e-06 | 0.0045766 | met on the schematic |
| Power-up ramp current under mismatch | at most 1 | 0.00032219 | mA | tt sample 5 | 0.00026882 | 0.00032219 | met on the schematic |
| 500 MHz rail noise, 0.6 V p-p, peak BigFET channel current | at most 5 | 0.00057947 | mA | ff_hot | 1.5827e-07 | 0.00057947 | met on the schematic |
| Standby current, 1.8 V, 27 C | at most 300 | 1.9163 | nA | tt | 1.9163 | 1.9163 | met on the schematic |
| Standby current, fast corner, 85 C | at most 2000 | 397.33 | nA | ff_hot | 397.33 | 397.33 | met on the schematic (stretch) |
| Model on-time error against the transistors | at most 15 | 5.142 | % | ss_cold | 1.208 | 5.142 | met on the schematic |
| 0.5 V/ns ramp to 1.98 V: hold_n below the sense threshold | at least 0.1 | 0.91352 | V | ss_cold | 0.91352 | 0.98531 | met on the schematic |
| 0.1 V/ns ramp to 1.98 V: hold_n above the sense threshold | at least 0.1 | 0.23727 | V | ss_hot | 0.23727 | 0.25874 | met on the schematic |
| 0.5 V/ns ramp, ss, -40 C, low R and C: hold_n below the sense threshold | at least 0.1 | 0.91422 | V | ss_hot temp=-40 | 0.91422 | 0.91422 | met on the schematic |
| On-time, 5 V / 50 Ohm pulse, ss, -40 C, low R and C, 10 to 100 pF | at least 400 | 950.95 | ns | ss_hot cdomain=100p temp=-40 | 950.95 | 980.46 | met on the schematic |
| 2 kV HBM: voltage left on the 100 pF when the gate releases | at most 5 | 1.9317 | V | ss_cold vzap=2000 | 0.90295 | 1.9317 | met on the schematic |
| 2 kV HBM, 100 pF domain decoupling, peak rail voltage | at most 5 | 3.0247 | V | ss_hot cdomain=100p vzap=2000 | 2.82 | 3.0247 | met on the schematic |
| On-time, 5 V / 50 Ohm pulse, 100 pF domain decoupling | at least 400 | 1193.4 | ns | ss_cold cdomain=100p | 1193.4 | 1645 | met on the schematic |
| On-time, 5 V / 50 Ohm pulse, 47 pF domain decoupling | at least 400 | 1197.7 | ns | ss_cold cdomain=47p | 1197.7 | 1645.3 | met on the schematic |
| Release on a held 1.62 V / 50 Ohm step, gate below 0.3 V | at most 5 | 3.7628 | us | ff_hot vstep=1.62 | 2.6334 | 3.7628 | met on the schematic |
| On-time under mismatch at the corner where it is shortest | at least 400 | 1181.2 | ns | ss_cold sample 21 | 1181.2 | 1267.3 | met on the schematic |
| Release under mismatch at the corner where it is longest | at most 5 | 3.1637 | us | ff_hot sample 29 | 2.9617 | 3.1637 | met on the schematic |
| Holding voltage, 5.5 V source through 50 Ohm (about 80 mA) | at most 1.7 | 1.6658 | V | ss_cold | 1.4403 | 1.6658 | met on the schematic |
| Holding voltage, 2.5 V source through 50 Ohm (about 20 mA) | at least 1.2 | 1.2838 | V | ff_hot | 1.2838 | 1.5252 | met on the schematic |
| Held rail, 3 V source steps in 1 ns: overshoot past the new level | at most 100 | 79.553 | % | ss_hot cdomain=10p | 26.924 | 79.553 | met on the schematic |
| Held rail, 3 V source steps in 1 ns: settling within 10% of the step | at most 10 | 2.8514 | ns | ss_hot cdomain=100p | 1.2069 | 2.8514 | met on the schematic |
| Bias divider: share k of a 0.2 V rail step that reaches MREST's V_SG | at least 0.7 | 0.82994 |  | ss_cold | 0.82994 | 0.83127 | met |
| 2 kV HBM on a rail at vdd behind 50 Ohm, peak rail voltage | at most 5 | 4.1895 | V | ff_hot_lowrc vzap=2000 | 4.0231 | 4.1895 | met on the schematic |
| 2 kV HBM on a rail at vdd behind 50 Ohm: gate below 0.3 V and rail within 5% of the supply | at most 5 | 2.8781 | us | ff_hot vzap=2000 | 1.7244 | 2.8781 | met on the schematic |
| Supply rising to vdd in 1 us to 10 ms, peak BigFET channel current | at most 1 | 0.064186 | mA | ff_hot trise=10m | 0.00023817 | 0.064186 | met on the schematic |
| Model on-time error against the transistors, 100 pF domain decoupling | at most 15 | 5 | % | ss_cold cdomain=100p | 1.303 | 5 | met on the schematic |

`signoff run signoff/trigger.toml`, verdict PASS:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Trigger core on the 5 V / 50 Ohm pulse, gate above half the rail | at least 400 | 1203 | ns | ss_cold | 1203 | 1646 | met |

<!-- end of results -->

![2 kV HBM and 5 V pulse at tt](doc/hbm_pulse.png)

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45, Magic, the SKY130 kit under `$PDK_ROOT` and Python 3.11. Only a last line of SIGNOFF PASS is signed off. Both configurations end SIGNOFF PASS in their last whole runs (tables above), and signoff/pending is empty. The clamp's configuration also runs the Python model's bench at each corner, which holds the model to the transistors in the rows model_ontime and model_ontime_100p, and its two planted circuit faults (driver_from_hold and mrest_short_channel). The trigger core's configuration plants the layout fault.

## Raw files

The measurement and results scripts read ngspice raw files with the project's own reader in benches/, which fails on any file it cannot read in full. We read ngspice 45 output (transients with subcircuit, device and let vectors, a DC sweep, an AC sweep and files of two plots, binary and ASCII) and the cases in tests/cases with spicelib 1.6.4 as well. Both readers gave the same vectors with the same values to the bit, except that the own reader refuses the complex AC data, which no bench writes. spicelib 1.6.4 hung on a two-plot ASCII file written in batch mode (`ngspice -b -r` with `filetype=ascii`) and returned without an error on an empty file, a header with no data, a binary or ASCII file with more points than its header gives, garbage or a header alone after the last plot, NaN or inf values, a time axis that decreases and two vectors of the same name, so the own reader stays.

## Use

Two commands do all the set-up on a fresh machine. Both create a Python environment in .venv from requirements.txt first.

| Command | What it does |
|---|---|
| `make check` | runs pytest, builds the layout, then runs `signoff run` on each configuration in signoff/ |
| `make results` | after `make check`, writes the row tables of both whole runs into doc/results.md, this README and the datasheet, with the datasheet's model and area sections, and draws doc/hbm_pulse.png and the datasheet's plots (`make datasheet-plots`: hbm.png, pulse_release.png, ramp.png, ontime.png) |

`make layout` writes the trigger core's GDS to build/gds/, and `make layout-plot` draws doc/trigger_layout.png from it. `make crossings` runs the shortest bench of each block once at the crossings of the specification's ranges that the locked corners leave out, and writes doc/crossings.rst. It takes a few minutes and is not part of CI. `make model` runs the model bench at tt, ss_cold and ff_hot on pulse sources of 2.5 to 8 V and the 2 kV zap at tt, and plots model against transistors into doc/model_ontime.png and doc/model_hbm.png. It takes about ten minutes and is not part of CI either. `make rc-core` extracts the trigger core with wire and contact resistance, prints the resistance of its gate path from the VDD pin to the gate pin, and runs the 2 and 4 kV HBM bench at tt on that netlist and on the usual capacitance-only one, outside CI as well. `make tables` writes the gm/ID, threshold, restore-current and delay tables in tables/, and `make bench-times` times one ngspice run of each bench after `make check`. CI runs `bash .ci/run`, which installs what it needs and calls `make check`.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file: detector, ontime, driver, bigfet, and the levels above them, trigger and clamp |
| benches/ | the ngspice decks, the HBM network, the generated rail-noise source and the measurement script |
| model/ | the Python clamp model, its bench, the block decks it runs at each corner, and its plot script |
| tables/ | gm/ID and delay table generators and their tables |
| layout/ | the trigger core's layout script and the plot script for its picture |
| signoff/ | the configurations of the whole clamp and of the drawn trigger core, the locked limits and the pending list |
| crossings/ | the crossing corners, in a configuration that includes the clamp's |
| tests/ | pytest, with generated cases in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, design note, design review, failures, crossings, results, their scripts and plots |
