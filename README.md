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

The design and every change from the published clamp are explained in the misfire-guard design note. The faults found in the plan and in the circuit, and how each is covered, are in Design review, the failures met while designing are in Design failures, and the crossings run is in Crossings. All four are in doc/.

## How it holds

The output stage charges the BigFET gate through an lvt diode, so the gate sits one threshold below the rail while the clamp is on. A clamp fired on a supply behind a resistance therefore holds that supply at 1.2 to 1.7 V, where the restore PMOS still times the on-time well, instead of pulling it down to the BigFET's 0.8 V on-voltage. A settling one-shot holds the timing at its start until the rail has settled, so the on-time does not depend on the domain decoupling (10 to 100 pF).

## Results

The tables below come from the last whole `signoff run` of each configuration, written by `make results`. In the clamp's configuration the trigger core is the netlist extracted from its layout and the BigFET a schematic behind the estimated buses. signoff calls such a row "on the schematic" because the BigFET has no layout. The detect and bias rows run on the schematic blocks alone. Each row's worst corner is given under Where, and Least and Greatest span the corners.

<!-- results: written by make results -->
<!-- end of results -->

![2 kV HBM and 5 V pulse at tt](doc/hbm_pulse.png)

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45, Magic, the SKY130 kit under `$PDK_ROOT` and Python 3.11. Only a last line of SIGNOFF PASS is signed off. The clamp's configuration ends SIGNOFF OPEN while the Python model and its row model_ontime are still to be built. signoff/pending lists them with the second circuit fault and the datasheet.

## Use

Two commands do all the set-up on a fresh machine. Both create a Python environment in .venv from requirements.txt first.

| Command | What it does |
|---|---|
| `make check` | runs pytest, builds the layout, then runs `signoff run` on each configuration in signoff/ |
| `make results` | after `make check`, writes the row tables of both whole runs into doc/results.md and this README, and draws doc/hbm_pulse.png |

`make layout` writes the trigger core's GDS to build/gds/, and `make layout-plot` draws doc/trigger_layout.png from it. `make crossings` runs the shortest bench of each block once at the crossings of the specification's ranges that the locked corners leave out, and writes doc/crossings.rst. It takes a few minutes and is not part of CI. `make tables` writes the gm/ID, threshold, restore-current and delay tables in tables/, and `make bench-times` times one ngspice run of each bench after `make check`. CI runs `bash .ci/run`, which installs what it needs and calls `make check`.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file: detector, ontime, driver, bigfet, and the levels above them, trigger and clamp |
| benches/ | the ngspice decks, the HBM network, the generated rail-noise source and the measurement script |
| tables/ | gm/ID and delay table generators and their tables |
| layout/ | the trigger core's layout script and the plot script for its picture |
| signoff/ | the configurations of the whole clamp and of the drawn trigger core, the locked limits and the pending list |
| crossings/ | the crossing corners, in a configuration that includes the clamp's |
| tests/ | pytest, with generated cases in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | design note, design review, failures, crossings, results, their scripts and plots |
