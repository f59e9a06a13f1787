# misfire-guard

misfire-guard is a 1.8 V power-rail ESD clamp hard macro for SKY130, written for the duty-cycled receiver domain of a radio chip. It holds a 2 kV human body model zap on the rail to a few volts and stays off when that domain ramps its supply on in 20 ns. Detection and on-time are separated. A fast RC detector only starts the clamp, and a capacitively biased long-channel PMOS that recharges a hold capacitor sets how long the 2000 um BigFET stays on. Because the detector no longer has to hold the clamp on, its time constant is 3 ns instead of the microsecond of a classic RC-timed clamp.

```
 VDD ──┬──────────────┬──────────────────────┬───────────────┬───────────────┐
   ┌───┴──────┐  ┌────┴─────────────┐   ┌────┴──────┐        │        ┌──────┴──────┐
   │ detector │  │ on-time control  │   │ driver    │  gate  │ 5 Ohm  │ BigFET      │
   │ R, C,    ├──┤ MSET, MCLR,      ├───┤ 2 stages, ├────────┴─/\/\───┤ nfet_01v8   │
   │ inverter │  │ C_hold, C_top,   │on │ fast path │          200 fF │ 400 x 5 um  │
   └───┬──────┘  │ C_bot, MREST,    │   │ from trig │                 │ L 0.18 um   │
       │   trig  │ sense inverter   │   └────┬──────┘                 └──────┬──────┘
       │         └────┬─────────────┘        │                               │
 VSS ──┴──────────────┴──────────────────────┴───────────────────────────────┘
        └──────────── trigger core: drawn, extracted ─────┘   schematic, wire loads
```

| Pin | Direction | Description |
|---|---|---|
| VDD | inout | protected rail, 1.62 to 1.98 V in operation |
| VSS | inout | ground and substrate tie |

The design and every change from the published clamp are explained in the misfire-guard design note. The faults found in the plan, and how each is covered, are in Design review, and the failures met while designing are in Design failures. All three are in doc/.

## Results at the typical corner

Every figure below is from `make results` (`signoff sim signoff/misfire_guard.toml BENCH --corner tt` for each bench), on the schematic with junction areas and estimated wire loads, taken before the trigger core was drawn. The model is not built. The drawn core's own figures are below.

| Row | Figure | Limit | Source |
|---|---|---|---|
| 2 kV HBM, peak rail voltage | 2.53 V | at most 5.0 V | schematic, signoff sim hbm |
| 4 kV HBM, peak rail voltage (stretch) | 3.97 V | at most 6.0 V | schematic, signoff sim hbm |
| On-time, 5 V / 50 Ohm pulse | 816 ns | at least 400 ns | schematic, signoff sim pulse |
| On-time under mismatch, 30 samples | 601 to 1056 ns | at least 400 ns | schematic, signoff sim pulse |
| Release, 1.98 V / 50 Ohm step | 1.75 us | at most 5 us | schematic, signoff sim release |
| 20 ns ramp, peak BigFET current | 0.50 uA | at most 1 mA | schematic, signoff sim ramp |
| Ramp under mismatch, 30 samples | 0.47 to 0.57 uA | at most 1 mA | schematic, signoff sim ramp |
| 500 MHz rail noise, peak BigFET current | 0.04 uA | at most 5 mA | schematic, signoff sim noise |
| Standby current, 1.8 V, 27 C | 18.7 nA | at most 300 nA | schematic, signoff sim standby |
| Model on-time error | not built | at most 15% | none |

`make results` also writes doc/hbm_pulse.png, the 2 kV zap and the 5 V pulse at tt.

The trigger core (detector, on-time control and driver) is drawn as one layout and checked on its own by `signoff run signoff/trigger.toml`. Its last whole run ended SIGNOFF PASS.

| Row | Figure | Limit | Source |
|---|---|---|---|
| Core area | 947 um2 (27.9 x 34.0 um) | at most 1000 um2 (plan) | layout |
| DRC, KLayout deck and Magic's full rules | 0 markers | 0 | layout |
| LVS | matched | match | layout |
| Core on-time, 5 V / 50 Ohm pulse, worst corner | 1200 ns at ss_cold | at least 400 ns | extracted core, schematic BigFET |

The models configuration simulates every row with the core extracted. How the core is drawn, what its wiring does to the on-time, and each row's worst figure with the extracted core are in the design note.

![2 kV HBM and 5 V pulse at tt](doc/hbm_pulse.png)

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45, the SKY130 kit under `$PDK_ROOT` and Python 3.11. Only a last line of SIGNOFF PASS is signed off. The last whole `signoff run signoff/misfire_guard.toml`, with the trigger core extracted, ended SIGNOFF OPEN: every locked row and every row of the project's own is met at every corner and under mismatch, and only the model's row stands in signoff/pending with the parts not built yet. The stretch row for standby current at ff_hot reads 397 nA against 2 uA, and the 4 kV stretch row reads 3.63 to 3.94 V.

## Use

Two commands do all the set-up on a fresh machine. Both create a Python environment in .venv from requirements.txt first.

| Command | What it does |
|---|---|
| `make results` | runs the whole-clamp benches at tt, writes build/results/results.md and doc/hbm_pulse.png |
| `make check` | runs pytest, builds the layout, then runs `signoff run` on each configuration in signoff/ |

`make layout` writes the trigger core's GDS to build/gds/, `make layout-plot` draws doc/trigger_layout.png from it, `make tables` writes the gm/ID, threshold, restore-current and delay tables in tables/, and `make bench-times` times one ngspice run of each bench. CI runs `bash .ci/run`, which installs what it needs and calls `make check`.

`make crossings` runs the shortest bench of each block once at the crossings of the specification's ranges that the locked corners leave out, and writes doc/crossings.rst. It takes about 3 minutes on 3 cores and is not part of CI. `make tables` writes the gm/ID, threshold, restore-current and delay tables in tables/, and `make bench-times` times one ngspice run of each bench. CI runs `bash .ci/run`, which installs what it needs and calls `make check`.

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
| doc/ | design note, design review, failures, the results script and plot |
