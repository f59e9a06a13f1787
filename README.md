# misfire-guard

misfire-guard is a 1.8 V power-rail ESD clamp hard macro for SKY130, written for the duty-cycled receiver domain of a radio chip. It holds a 2 kV human body model zap on the rail to a few volts and stays off when that domain ramps its supply on in 20 ns. Detection and on-time are separated. A fast RC detector only starts the clamp, and a capacitively biased long-channel PMOS that recharges a hold capacitor sets how long the 2000 um BigFET stays on. Because the detector no longer has to hold the clamp on, its time constant is 3.7 ns instead of the microsecond of a classic RC-timed clamp.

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

The output stage charges the BigFET gate through an lvt diode, so the gate sits one threshold below the rail while the clamp is on. A clamp fired on a supply behind a resistance therefore holds that supply at 1.2 to 1.7 V, where the restore PMOS still times the on-time well, instead of pulling it down to the BigFET's 0.8 V on-voltage. A settling one-shot holds the timing at its start until the rail has settled, so the on-time does not depend on the domain decoupling (10 to 100 pF). The driver's own falling edge starts the one-shot, and the rail only supplies it, so an edge that fires the clamp late, on a rail of 2.4 to 3.3 V that the BigFET then pulls far below its holding level, still gets the whole on-time (design note, Settling one-shot).

At the end of the on-time the clamp lets go slowly. The bleeder that lets the gate follow a falling rail works only while the clamp is held, and the released gate drains on a few tens of microamperes, so the BigFET's current falls over about 70 to 150 ns (the design note gives the runs). A supply behind a package's bond wire is then not kicked hard enough to fire the clamp again. Edges of a few hundred picoseconds, faster than the detector's chain, are caught by an edge kick, a small MIM that drives a follower from VDD onto the gate during the edge itself.

## Results

The tables below come from the last whole `signoff run` of each configuration, written by `make results`. In the clamp's configuration the trigger core is the netlist extracted from its layout and the BigFET a schematic behind the estimated buses. signoff calls such a row "on the schematic" because the BigFET has no layout. The detect rows run on the schematic blocks alone, the bias row on the extracted core alone, and the model rows compare the Python model, fitted to block simulations of the extracted core, with the whole clamp. Each row's worst corner is given under Where, and Least and Greatest span the corners.

<!-- results: written by make results -->

`signoff run signoff/misfire_guard.toml`, verdict PASS:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 2 kV HBM, peak rail voltage | at most 5 | 3.0216 | V | ss_hot vzap=2000 | 2.8168 | 3.0216 | met on the schematic |
| Main function at typical: 2 kV HBM, peak rail voltage | at most 5 | 2.8676 | V | tt vzap=2000 | 2.8676 | 2.8676 | met on the schematic |
| 4 kV HBM, peak rail voltage | at most 6 | 3.941 | V | ss_hot vzap=4000 | 3.6321 | 3.941 | met on the schematic (stretch) |
| On-time, 5 V / 50 Ohm pulse, gate above half the rail | at least 400 | 1220.7 | ns | ss_cold | 1220.7 | 1731.9 | met on the schematic |
| On-time under mismatch | at least 400 | 1315.6 | ns | tt sample 16 | 1315.6 | 1395.1 | met on the schematic |
| Release on a held 1.98 V / 50 Ohm step, gate below 0.3 V | at most 5 | 3.303 | us | ff_hot | 2.1035 | 3.303 | met on the schematic |
| 20 ns power-up ramp to 1.98 V, peak BigFET channel current | at most 1 | 0.070661 | mA | ff_hot | 0.00036147 | 0.070661 | met on the schematic |
| Power-up ramp current under mismatch | at most 1 | 0.010599 | mA | tt sample 7 | 0.010205 | 0.010599 | met on the schematic |
| Power-up ramp current under mismatch at the fast corners | at most 1 | 0.071822 | mA | ff_hot sample 7 | 0.069406 | 0.071822 | met on the schematic |
| 500 MHz rail noise, 0.6 V p-p, peak BigFET channel current | at most 5 | 0.00033552 | mA | ff_hot | 5.6396e-08 | 0.00033552 | met on the schematic |
| Standby current, 1.8 V, 27 C | at most 300 | 3.781 | nA | tt | 3.781 | 3.781 | met on the schematic |
| Standby current, fast corner, 85 C | at most 2000 | 548.22 | nA | ff_hot | 548.22 | 548.22 | met on the schematic (stretch) |
| Model on-time error against the transistors | at most 15 | 1.137 | % | ss_cold | 0.2665 | 1.137 | met on the schematic |
| 0.5 V/ns ramp to 1.98 V: hold_n below the sense threshold | at least 0.1 | 0.91222 | V | ss_cold | 0.91222 | 0.9849 | met on the schematic |
| 0.1 V/ns ramp to 1.98 V: hold_n above the sense threshold | at least 0.1 | 0.23469 | V | ss_hot | 0.23469 | 0.25686 | met on the schematic |
| 0.5 V/ns ramp, ss, -40 C, low R and C: hold_n below the sense threshold | at least 0.1 | 0.9131 | V | ss_hot temp=-40 | 0.9131 | 0.9131 | met on the schematic |
| 0.13 V/ns linear ramp to 1.98 V, peak BigFET channel current | at most 1 | 0.084448 | mA | ff_hot slope=0.13 | 0.00051815 | 0.084448 | met on the schematic |
| 0.385 V/ns linear ramp to 1.98 V, peak BigFET channel current | at least 100 | 205.83 | mA | ss_cold slope=0.385 | 205.83 | 256.47 | met on the schematic |
| 0.385 V/ns linear ramp, ss, -40 C, low R and C, peak BigFET channel current | at least 100 | 207.65 | mA | ss_hot slope=0.385 temp=-40 | 207.65 | 207.65 | met on the schematic |
| 0.5 V/ns linear ramp under mismatch, ss, -40 C, low R and C, peak BigFET channel current | at least 100 | 205.66 | mA | ss_hot slope=0.5 temp=-40 sample 2 | 205.66 | 210.38 | met on the schematic |
| On-time, 5 V / 50 Ohm pulse, ss, -40 C, low R and C, 10 to 100 pF | at least 400 | 992.46 | ns | ss_hot cdomain=10p temp=-40 | 992.46 | 993.41 | met on the schematic |
| On-time under mismatch, 5 V / 50 Ohm pulse, ss, -40 C, low R and C, 100 pF | at least 400 | 960.84 | ns | ss_hot cdomain=100p temp=-40 sample 16 | 960.84 | 1019.5 | met on the schematic |
| 2 kV HBM: voltage left on the 100 pF when the gate releases | at most 5 | 1.2727 | V | ss_cold vzap=2000 | 0.88353 | 1.2727 | met on the schematic |
| 2 kV HBM, 100 pF domain decoupling, peak rail voltage | at most 5 | 3.0216 | V | ss_hot cdomain=100p vzap=2000 | 2.8168 | 3.0216 | met on the schematic |
| On-time, 5 V / 50 Ohm pulse, 100 pF domain decoupling | at least 400 | 1220.3 | ns | ss_cold cdomain=100p | 1220.3 | 1731.8 | met on the schematic |
| On-time, 5 V / 50 Ohm pulse, 47 pF domain decoupling | at least 400 | 1220.5 | ns | ss_cold cdomain=47p | 1220.5 | 1731.7 | met on the schematic |
| Release on a held 1.62 V / 50 Ohm step, gate below 0.3 V | at most 5 | 4.1114 | us | ff_hot vstep=1.62 | 2.6396 | 4.1114 | met on the schematic |
| On-time under mismatch at the corner where it is shortest | at least 400 | 1181.5 | ns | ss_cold sample 16 | 1181.5 | 1252.1 | met on the schematic |
| Release under mismatch at the corner where it is longest | at most 5 | 3.399 | us | ff_hot sample 15 | 3.17 | 3.399 | met on the schematic |
| Holding voltage, 5.5 V source through 50 Ohm (about 80 mA) | at most 1.7 | 1.6574 | V | ss_cold | 1.4307 | 1.6574 | met on the schematic |
| Holding voltage, 2.5 V source through 50 Ohm (about 20 mA) | at least 1.2 | 1.273 | V | ff_hot | 1.273 | 1.5153 | met on the schematic |
| Held rail, 3 V source steps in 1 ns: overshoot past the new level | at most 100 | 87.329 | % | ss_hot cdomain=10p | 33.63 | 87.329 | met on the schematic |
| Held rail, 3 V source steps in 1 ns: settling within 10% of the step | at most 10 | 3.2803 | ns | ss_hot cdomain=100p | 1.4404 | 3.2803 | met on the schematic |
| Bias divider: share k of a 0.2 V rail step that reaches MREST's V_SG | at least 0.7 | 0.83117 |  | ss_cold | 0.83117 | 0.83222 | met |
| 2 kV HBM on a rail at vdd behind 50 Ohm, peak rail voltage | at most 5 | 4.0892 | V | ff_hot_lowrc vzap=2000 | 3.9129 | 4.0892 | met on the schematic |
| 2 kV HBM on a rail at vdd behind 50 Ohm: gate below 0.3 V and rail within 5% of the supply | at most 5 | 3.1202 | us | ff_hot vzap=2000 | 1.8241 | 3.1202 | met on the schematic |
| Rail at vdd behind 0.2 Ohm and 1 to 10 nH, fired once by a 0.5 A kick: gate below 0.3 V | at most 5 | 1.3879 | us | ss_cold cdomain=100p lbond=10n | 0.082019 | 1.3879 | met on the schematic |
| 2 kV HBM on a rail at vdd behind 0.2 Ohm and 1 to 10 nH, peak rail voltage | at most 5 | 4.1197 | V | ff_hot_lowrc cdomain=10p lbond=10n vzap=2000 | 2.3443 | 4.1197 | met on the schematic |
| 2 kV HBM on a rail at vdd behind 0.2 Ohm and 1 to 10 nH: gate below 0.3 V | at most 5 | 1.6274 | us | ss_cold cdomain=10p lbond=10n vzap=2000 | 0 | 1.6274 | met on the schematic |
| Very fast TLP, 0.2 ns rise, 2 A, peak rail voltage | at most 5 | 4.5822 | V | ss_hot vtlp=100 | 4.0651 | 4.5822 | met on the schematic |
| Very fast TLP, 0.2 ns rise, 2 A, peak rail voltage, goal | at most 4 | 4.5822 | V | ss_hot vtlp=100 | 4.0651 | 4.5822 | missed on the schematic (stretch) |
| Very fast TLP, 0.2 ns rise, 1 A, peak rail voltage | at most 4 | 4.0424 | V | ss_hot vtlp=50 | 3.5158 | 4.0424 | missed on the schematic (stretch) |
| Supply rising to vdd in 1 us, 100 us or 10 ms, peak BigFET channel current | at most 1 | 0.09125 | mA | ff_hot trise=100u | 0.00027839 | 0.09125 | met on the schematic |
| Model on-time error against the transistors, 100 pF domain decoupling | at most 15 | 1.096 | % | ss_cold cdomain=100p | 0.3026 | 1.096 | met on the schematic |

`signoff run signoff/trigger.toml`, verdict OPEN:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Trigger core on the 5 V / 50 Ohm pulse, gate above half the rail | at least 400 | 1220.7 | ns | ss_cold | 1220.7 | 1731.9 | met |

<!-- end of results -->

![2 kV HBM and 5 V pulse at tt](doc/hbm_pulse.png)

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45, Magic, the SKY130 kit under `$PDK_ROOT` and Python 3.11. Only a last line of SIGNOFF PASS is signed off. In their last whole runs (tables above) the clamp's configuration ends SIGNOFF PASS and the trigger core's SIGNOFF OPEN, because the core with its tap rings, drawn a fourth time for the settling one-shot, measures 1282.7 um2 against the 1000 um2 goal of the first plan (and 1200 um2 in the plan's later budget). That goal is out of reach after three recorded drawings with the earlier devices and stands in signoff/pending, which CI prints, together with the rows of the drawn BigFET and of the whole macro, which are not drawn yet. The clamp's configuration also runs the Python model's bench at each corner, which holds the model to the transistors in the rows model_ontime and model_ontime_100p, and its two planted circuit faults (driver_from_hold and mrest_short_channel). The trigger core's configuration plants the layout fault.

## Raw files

The measurement and results scripts read ngspice raw files with the project's own reader in benches/, which fails on any file it cannot read in full. We read ngspice 45 output (transients with subcircuit, device and let vectors, a DC sweep, an AC sweep and files of two plots, binary and ASCII) and the cases in tests/cases with spicelib 1.6.4 as well. Both readers gave the same vectors with the same values to the bit, except that the own reader refuses the complex AC data, which no bench writes. spicelib 1.6.4 hung on a two-plot ASCII file written in batch mode (`ngspice -b -r` with `filetype=ascii`) and returned without an error on an empty file, a header with no data, a binary or ASCII file with more points than its header gives, garbage or a header alone after the last plot, NaN or inf values, a time axis that decreases and two vectors of the same name, so the own reader stays.

## Use

Two commands do all the set-up on a fresh machine. Both create a Python environment in .venv from requirements.txt first.

| Command | What it does |
|---|---|
| `make check` | runs pytest, builds the layout, then runs `signoff run` on each configuration in signoff/ |
| `make results` | after `make check`, writes the row tables of both whole runs into doc/results.md, this README and the datasheet, with the datasheet's model and area sections, and draws doc/hbm_pulse.png and the datasheet's plots (`make datasheet-plots`: hbm.png, pulse_release.png, ramp.png, ontime.png) |

`make layout` writes the trigger core's GDS to build/gds/, and `make layout-plot` draws doc/trigger_layout.png from it. `make crossings` runs the shortest bench of each block once at the crossings of the specification's ranges that the locked corners leave out, and writes doc/crossings.rst. It is not part of CI; at four runs at a time it takes about two minutes a crossing (the run of doc/crossings.rst, with the crossings split over two such loops, took 11 minutes on 8 cores). `make model` runs the model bench at tt, ss_cold and ff_hot on pulse sources of 2.5 to 8 V and the 2 kV zap at tt, and plots model against transistors into doc/model_ontime.png and doc/model_hbm.png. It takes about twelve minutes and is not part of CI either. `make firing-slope` bisects the slope of a linear 0 to 1.98 V ramp at which the clamp fires, and the rise time at which a raised-cosine and an exponential power-up fire, at the five corners and the cold, fast-RC crossing, runs the 20 ns linear, raised-cosine and exponential power-ups, and writes doc/firing_slope.rst (`SCHEMATIC=1` simulates the schematic core). It takes about four minutes and is not part of CI. `make rc-core` extracts the trigger core with wire and contact resistance, prints the resistance of its gate path from the VDD pin to the gate pin, and runs the 2 and 4 kV HBM bench at tt on that netlist and on the usual capacitance-only one, outside CI as well. `make tables` writes the gm/ID, threshold, restore-current and delay tables in tables/, and `make bench-times` times one ngspice run of each bench after `make check`. CI runs `bash .ci/run`, which installs what it needs and calls `make check`.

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
