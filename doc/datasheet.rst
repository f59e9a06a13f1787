misfire-guard datasheet
=======================

misfire-guard is a power-rail ESD clamp for the 1.8 V domains of a SKY130 chip. It is placed between VDD and VSS of one supply domain, next to that domain's decoupling. It holds a 2 kV human body model zap on the rail to about 3 V and stays off when the domain switches its supply on in 20 ns, as a duty-cycled receiver does.

A fast RC detector recognises the edge of an ESD event and only starts the clamp. How long the 2000 um BigFET then stays on is set apart from the detector, by a long-channel PMOS that slowly recharges a hold capacitor. The on-time is therefore about a microsecond while the detector's time constant is 3.7 ns, so supply ramps of 20 ns and rail noise leave the clamp off. While the clamp is on, its output stage holds the BigFET gate one threshold below the rail. A supply behind a resistance that fires the clamp by mistake is then held at 1.3 to 1.7 V, not pulled to ground, and is let go within 5 us.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD
     - inout
     - protected rail of the domain
   * - VSS
     - inout
     - ground of the domain, also the substrate tie of the macro

The macro has no logic, no enable and no bias input.

Operating range
---------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - supply VDD
     - 1.62 to 1.98 V
   * - temperature
     - -40 to 85 C
   * - domain decoupling between VDD and VSS
     - 10 to 100 pF
   * - supply ramp at power-up
     - 20 ns or slower, to 1.98 V, linear; other shapes at most 0.13 V/ns peak slew (Power-up slew)
   * - rail noise
     - 0.6 V peak to peak, PRBS at 500 MHz
   * - ESD
     - 2 kV HBM on the rail (4 kV as a stretch goal)

The figures under Results hold at each corner of process, supply and temperature that their rows name, with the resistor and capacitor corners set against the transistors where that is the harder case.

Behaviour
---------

In standby the macro draws a few nanoamperes at 1.8 V and 27 C, and a few hundred at the fast corner and 85 C. A 20 ns ramp of the supply passes at most about 0.07 mA through the BigFET (at ff_hot, and under mismatch there), and the specified rail noise well under a microampere.

An ESD edge fires the clamp within a fraction of a nanosecond, and the clamp then stays on for about a microsecond, whatever the domain decoupling. That holds also for an edge just fast enough to fire the clamp late, on a rail of 2.4 to 3.3 V, which the BigFET then pulls far below its holding level before the rail recovers. At ss, -40 C, low R and C with 100 pF, 5 V pulses through 50 Ohm rising in 10.5 to 13 ns hold the gate above half the rail for 990 to 993 ns (``signoff sim signoff/misfire_guard.toml pulse --corner ss_hot --at temp=-40 --at cdomain=100p --at trise=10.5n,11n,11.5n,12n,12.5n,13n``, extracted core, nominal). A 2 kV zap is held until the tester's capacitor is down to a few volts. A charged-device edge of a few hundred picoseconds is faster than the detector's chain, so an edge kick (a small MIM into a follower from VDD to the gate) turns the BigFET on during the edge itself. The rows vftlp_2a (5.0 V) and the stretch rows vftlp_2a_goal and vftlp_1a (4.0 V) hold the rail's peak on a very fast TLP of 0.2 ns rise at 2 and 1 A. Four diodes from VDD hold the gate up whatever the on-time control does, near 0.5 V with 5 V on the rail and higher as the rail rises, so charge left on the rail after a long zap cannot creep up unclamped.

If a fast supply edge fires the clamp while the chip is powered, a supply behind a resistance is held at the clamp's holding voltage until the on-time ends. The clamp then lets go slowly. Its stage-2 output turns off first, and the BigFET gate drains on a few tens of microamperes, so the gate takes about 70 to 150 ns to fall from its held level to 0.3 V (bondwire bench, ``signoff sim`` on the schematic core, every corner). A supply behind a package's bond wire (1 to 10 nH) therefore sees too small an L·dI/dt kick to fire the clamp again, and the rail recovers to the supply. The rows bondwire_release, bondwire_zap_peak and bondwire_zap_release hold this at every corner behind 0.2 Ohm with 1, 5 and 10 nH and 10 and 100 pF, for a 0.5 A, 2 ns kick and for a 2 kV zap on the powered rail. A small 0.5 A kick can fire the clamp only part way, when the rail's ringing ends the firing before the on-time has started. The gate then drains the same slow way within about 0.2 us. Behind a stiff supply the rail stays at the supply, and the held-on clamp draws 166 to 311 mA at 1.8 V over the corners (57 to 441 mA from 1.62 to 1.98 V) for the whole on-time. These currents come from the model bench's holding deck, the whole clamp with ``hold_n`` held low, in the run named under Results. The domain's power switch must therefore not ramp faster than 20 ns. The rows under Results give the other figures at their worst corners.

Power-up slew
-------------

The detector responds to the supply's slew, so the domain's supply must not rise faster than the clamp's firing slope at any point of its rise. The firing-slope bench (``make firing-slope``, on the trigger core extracted from its fourth drawing, nominal) raises the supply from 0 to 1.98 V behind 1 Ohm with 10 pF and bisects, for each shape, the rise time at which the BigFET's channel current passes 1 mA (still at rest) and 100 mA (fired). The table gives the peak slew of each shape at those two points, and the peak channel current on the three shapes with a 20 ns rise. The raised cosine is 1.98·(1 − cos(π·t/T))/2, and the exponential 1.98·(1 − exp(−t·ln 9/T)) with T from 10 to 90%.

.. list-table:: Peak slew at rest and fired (V/ns), and current on 20 ns power-ups (mA)
   :header-rows: 1

   * - Corner
     - Linear, rest / fire
     - Raised cosine, rest / fire
     - Exponential, rest / fire
     - 20 ns linear
     - 20 ns raised cosine
     - 20 ns exponential
   * - tt
     - 0.213 / 0.215
     - 0.239 / 0.240
     - 0.455 / 0.458
     - 0.010
     - 0.009
     - 0.002
   * - ss_cold
     - 0.191 / 0.192
     - 0.217 / 0.219
     - 0.461 / 0.463
     - 0.0004
     - 0.0003
     - 0.00004
   * - ss_hot
     - 0.279 / 0.281
     - 0.309 / 0.311
     - 0.586 / 0.589
     - 0.043
     - 0.039
     - 0.014
   * - ff_hot
     - 0.142 / 0.143
     - 0.156 / 0.157
     - 0.266 / 0.267
     - 0.071
     - 0.065
     - 0.021
   * - ff_hot_lowrc
     - 0.251 / 0.253
     - 0.280 / 0.281
     - 0.497 / 0.500
     - 0.070
     - 0.064
     - 0.021
   * - ss, -40 C, low R and C
     - 0.343 / 0.345
     - 0.397 / 0.399
     - 0.887 / 0.892
     - 0.0004
     - 0.0003
     - 0.00004

The lowest firing point is at ff_hot for every shape. A 20 ns linear ramp (0.099 V/ns) rests there with a factor of 1.43, and the row ramp_mc_fast holds it under mismatch. A 20 ns exponential peaks at 0.22 V/ns but rests up to 0.266 V/ns, because its steepest part is near the bottom of the rail, where the detector's inverter has too little supply to fire. A 20 ns raised cosine peaks at 0.155 V/ns in the middle of its rise and rests at ff_hot by less than 1%, so mismatch can fire it. We therefore ask for a supply whose slew stays at or below 0.13 V/ns, the slope that the row slope_rests holds at every corner, over the whole rise. For a raised cosine that is a rise of at least 24 ns, and for a linear ramp at least 15.2 ns. A clamp fired by a power-up holds the supply as described under Behaviour and lets go after its on-time.

Results
-------

Each row below is a figure of the specification or of our own, judged by the sign-off command at every corner it names. The on-time rows drive the rail with a 0 to 5 V pulse rising linearly in 10 ns (0 to 100%), 2 us wide, through 50 Ohm. The trigger core is the netlist extracted from its layout, and the BigFET a schematic behind estimated buses (0.1 Ohm on each rail, 5 Ohm and 200 fF on the gate). The detect rows run on the schematic blocks alone, the bias row on the extracted core alone, and the model rows hold the Python model to the transistors. Margin is the distance from the worst figure to the limit, in the row's unit.

.. begin rows: written by make results (doc/datasheet.py)

From `signoff run signoff/misfire_guard.toml` (signoff 1.6c, verdict PASS, inputs e3503f54ea90).

.. list-table:: The clamp
   :header-rows: 1
   :widths: 30 8 8 4 12 8 12 12

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Margin
     - Netlist
     - Status
   * - 2 kV HBM, peak rail voltage
     - at most 5
     - 3.0216
     - V
     - ss_hot vzap=2000
     - 1.98
     - extracted core, schematic BigFET
     - met on the schematic
   * - Main function at typical: 2 kV HBM, peak rail voltage
     - at most 5
     - 2.8676
     - V
     - tt vzap=2000
     - 2.13
     - extracted core, schematic BigFET
     - met on the schematic
   * - 4 kV HBM, peak rail voltage
     - at most 6
     - 3.941
     - V
     - ss_hot vzap=4000
     - 2.06
     - extracted core, schematic BigFET
     - met on the schematic (stretch)
   * - On-time, 5 V / 50 Ohm pulse, gate above half the rail
     - at least 400
     - 1220.7
     - ns
     - ss_cold
     - 821
     - extracted core, schematic BigFET
     - met on the schematic
   * - On-time under mismatch
     - at least 400
     - 1315.6
     - ns
     - tt sample 16
     - 916
     - extracted core, schematic BigFET
     - met on the schematic
   * - Release on a held 1.98 V / 50 Ohm step, gate below 0.3 V
     - at most 5
     - 3.303
     - us
     - ff_hot
     - 1.7
     - extracted core, schematic BigFET
     - met on the schematic
   * - 20 ns power-up ramp to 1.98 V, peak BigFET channel current
     - at most 1
     - 0.070661
     - mA
     - ff_hot
     - 0.929
     - extracted core, schematic BigFET
     - met on the schematic
   * - Power-up ramp current under mismatch
     - at most 1
     - 0.010599
     - mA
     - tt sample 7
     - 0.989
     - extracted core, schematic BigFET
     - met on the schematic
   * - Power-up ramp current under mismatch at the fast corners
     - at most 1
     - 0.071822
     - mA
     - ff_hot sample 7
     - 0.928
     - extracted core, schematic BigFET
     - met on the schematic
   * - 500 MHz rail noise, 0.6 V p-p, peak BigFET channel current
     - at most 5
     - 0.00033552
     - mA
     - ff_hot
     - 5
     - extracted core, schematic BigFET
     - met on the schematic
   * - Standby current, 1.8 V, 27 C
     - at most 300
     - 3.781
     - nA
     - tt
     - 296
     - extracted core, schematic BigFET
     - met on the schematic
   * - Standby current, fast corner, 85 C
     - at most 2000
     - 548.22
     - nA
     - ff_hot
     - 1.45e+03
     - extracted core, schematic BigFET
     - met on the schematic (stretch)
   * - Model on-time error against the transistors
     - at most 15
     - 1.137
     - %
     - ss_cold
     - 13.9
     - model against the extracted core
     - met on the schematic
   * - 0.5 V/ns ramp to 1.98 V: hold_n below the sense threshold
     - at least 0.1
     - 0.91222
     - V
     - ss_cold
     - 0.812
     - schematic blocks
     - met on the schematic
   * - 0.1 V/ns ramp to 1.98 V: hold_n above the sense threshold
     - at least 0.1
     - 0.23469
     - V
     - ss_hot
     - 0.135
     - schematic blocks
     - met on the schematic
   * - 0.5 V/ns ramp, ss, -40 C, low R and C: hold_n below the sense threshold
     - at least 0.1
     - 0.9131
     - V
     - ss_hot temp=-40
     - 0.813
     - schematic blocks
     - met on the schematic
   * - 0.13 V/ns linear ramp to 1.98 V, peak BigFET channel current
     - at most 1
     - 0.084448
     - mA
     - ff_hot slope=0.13
     - 0.916
     - extracted core, schematic BigFET
     - met on the schematic
   * - 0.385 V/ns linear ramp to 1.98 V, peak BigFET channel current
     - at least 100
     - 205.83
     - mA
     - ss_cold slope=0.385
     - 106
     - extracted core, schematic BigFET
     - met on the schematic
   * - 0.385 V/ns linear ramp, ss, -40 C, low R and C, peak BigFET channel current
     - at least 100
     - 207.65
     - mA
     - ss_hot slope=0.385 temp=-40
     - 108
     - extracted core, schematic BigFET
     - met on the schematic
   * - 0.5 V/ns linear ramp under mismatch, ss, -40 C, low R and C, peak BigFET channel current
     - at least 100
     - 205.66
     - mA
     - ss_hot slope=0.5 temp=-40 sample 2
     - 106
     - extracted core, schematic BigFET
     - met on the schematic
   * - On-time, 5 V / 50 Ohm pulse, ss, -40 C, low R and C, 10 to 100 pF
     - at least 400
     - 992.46
     - ns
     - ss_hot cdomain=10p temp=-40
     - 592
     - extracted core, schematic BigFET
     - met on the schematic
   * - On-time under mismatch, 5 V / 50 Ohm pulse, ss, -40 C, low R and C, 100 pF
     - at least 400
     - 960.84
     - ns
     - ss_hot cdomain=100p temp=-40 sample 16
     - 561
     - extracted core, schematic BigFET
     - met on the schematic
   * - 2 kV HBM: voltage left on the 100 pF when the gate releases
     - at most 5
     - 1.2727
     - V
     - ss_cold vzap=2000
     - 3.73
     - extracted core, schematic BigFET
     - met on the schematic
   * - 2 kV HBM, 100 pF domain decoupling, peak rail voltage
     - at most 5
     - 3.0216
     - V
     - ss_hot cdomain=100p vzap=2000
     - 1.98
     - extracted core, schematic BigFET
     - met on the schematic
   * - On-time, 5 V / 50 Ohm pulse, 100 pF domain decoupling
     - at least 400
     - 1220.3
     - ns
     - ss_cold cdomain=100p
     - 820
     - extracted core, schematic BigFET
     - met on the schematic
   * - On-time, 5 V / 50 Ohm pulse, 47 pF domain decoupling
     - at least 400
     - 1220.5
     - ns
     - ss_cold cdomain=47p
     - 820
     - extracted core, schematic BigFET
     - met on the schematic
   * - Release on a held 1.62 V / 50 Ohm step, gate below 0.3 V
     - at most 5
     - 4.1114
     - us
     - ff_hot vstep=1.62
     - 0.889
     - extracted core, schematic BigFET
     - met on the schematic
   * - On-time under mismatch at the corner where it is shortest
     - at least 400
     - 1181.5
     - ns
     - ss_cold sample 16
     - 782
     - extracted core, schematic BigFET
     - met on the schematic
   * - Release under mismatch at the corner where it is longest
     - at most 5
     - 3.399
     - us
     - ff_hot sample 15
     - 1.6
     - extracted core, schematic BigFET
     - met on the schematic
   * - Holding voltage, 5.5 V source through 50 Ohm (about 80 mA)
     - at most 1.7
     - 1.6574
     - V
     - ss_cold
     - 0.0426
     - extracted core, schematic BigFET
     - met on the schematic
   * - Holding voltage, 2.5 V source through 50 Ohm (about 20 mA)
     - at least 1.2
     - 1.273
     - V
     - ff_hot
     - 0.073
     - extracted core, schematic BigFET
     - met on the schematic
   * - Held rail, 3 V source steps in 1 ns: overshoot past the new level
     - at most 100
     - 87.329
     - %
     - ss_hot cdomain=10p
     - 12.7
     - extracted core, schematic BigFET
     - met on the schematic
   * - Held rail, 3 V source steps in 1 ns: settling within 10% of the step
     - at most 10
     - 3.2803
     - ns
     - ss_hot cdomain=100p
     - 6.72
     - extracted core, schematic BigFET
     - met on the schematic
   * - Bias divider: share k of a 0.2 V rail step that reaches MREST's V_SG
     - at least 0.7
     - 0.83117
     - 
     - ss_cold
     - 0.131
     - extracted core
     - met
   * - 2 kV HBM on a rail at vdd behind 50 Ohm, peak rail voltage
     - at most 5
     - 4.0892
     - V
     - ff_hot_lowrc vzap=2000
     - 0.911
     - extracted core, schematic BigFET
     - met on the schematic
   * - 2 kV HBM on a rail at vdd behind 50 Ohm: gate below 0.3 V and rail within 5% of the supply
     - at most 5
     - 3.1202
     - us
     - ff_hot vzap=2000
     - 1.88
     - extracted core, schematic BigFET
     - met on the schematic
   * - Rail at vdd behind 0.2 Ohm and 1 to 10 nH, fired once by a 0.5 A kick: gate below 0.3 V
     - at most 5
     - 1.3879
     - us
     - ss_cold cdomain=100p lbond=10n
     - 3.61
     - extracted core, schematic BigFET
     - met on the schematic
   * - 2 kV HBM on a rail at vdd behind 0.2 Ohm and 1 to 10 nH, peak rail voltage
     - at most 5
     - 4.1197
     - V
     - ff_hot_lowrc cdomain=10p lbond=10n vzap=2000
     - 0.88
     - extracted core, schematic BigFET
     - met on the schematic
   * - 2 kV HBM on a rail at vdd behind 0.2 Ohm and 1 to 10 nH: gate below 0.3 V
     - at most 5
     - 1.6274
     - us
     - ss_cold cdomain=10p lbond=10n vzap=2000
     - 3.37
     - extracted core, schematic BigFET
     - met on the schematic
   * - Very fast TLP, 0.2 ns rise, 2 A, peak rail voltage
     - at most 5
     - 4.5822
     - V
     - ss_hot vtlp=100
     - 0.418
     - extracted core, schematic BigFET
     - met on the schematic
   * - Very fast TLP, 0.2 ns rise, 2 A, peak rail voltage, goal
     - at most 4
     - 4.5822
     - V
     - ss_hot vtlp=100
     - -0.582
     - extracted core, schematic BigFET
     - missed on the schematic (stretch)
   * - Very fast TLP, 0.2 ns rise, 1 A, peak rail voltage
     - at most 4
     - 4.0424
     - V
     - ss_hot vtlp=50
     - -0.0424
     - extracted core, schematic BigFET
     - missed on the schematic (stretch)
   * - Supply rising to vdd in 1 us, 100 us or 10 ms, peak BigFET channel current
     - at most 1
     - 0.09125
     - mA
     - ff_hot trise=100u
     - 0.909
     - extracted core, schematic BigFET
     - met on the schematic
   * - Model on-time error against the transistors, 100 pF domain decoupling
     - at most 15
     - 1.096
     - %
     - ss_cold cdomain=100p
     - 13.9
     - model against the extracted core
     - met on the schematic

From `signoff run signoff/trigger.toml` (signoff 1.6c, verdict OPEN, inputs f1a64cb07244).

.. list-table:: The trigger core alone
   :header-rows: 1
   :widths: 30 8 8 4 12 8 12 12

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Margin
     - Netlist
     - Status
   * - Trigger core on the 5 V / 50 Ohm pulse, gate above half the rail
     - at least 400
     - 1220.7
     - ns
     - ss_cold
     - 821
     - extracted core
     - met

.. end rows

Main curves
-----------

.. figure:: hbm.png

   2 kV HBM into an unpowered rail with 10 pF of domain decoupling, at tt and at the corner with the highest peak. The rail peaks about 0.5 ns into the zap, before the gate has risen, and then settles on a plateau about 13 ns in, where the tester's current is highest. The gate follows the rail about one threshold below it, and the clamp holds for the whole 1.5 us record.

.. figure:: pulse_release.png

   Left, a 5 V pulse through 50 Ohm at the corner with the shortest on-time. The rail is held at the holding voltage until the on-time ends. It then rises to the source's 5 V for the rest of the pulse, because the released gate falls too slowly for the rail's rise to fire the detector again. Right, a 1.98 V step through 50 Ohm, held, at the corner with the longest release. The clamp fires on the step's edge, holds the rail, and lets go, after which the rail rises to the supply without firing it again.

.. figure:: ramp.png

   BigFET channel current on a 20 ns power-up ramp to 1.98 V, at every corner.

.. figure:: ontime.png

   On-time on the 5 V pulse over the corners and under mismatch, against the specification's least on-time of 400 ns.

Model
-----

A Python model (model/ in the repository) predicts the on-time at the holding voltage, the HBM peak and the gate's response to supply ramps and noise. It takes every circuit quantity from block simulations of the extracted trigger core at the same corner: MREST's current against its gate drive and against ``hold_n``, the sense threshold, the capacitances of ``hold_n`` and ``bias``, where the settling one-shot leaves them, and the whole clamp's current against its rail while it is held on. The on-time follows from

    C_hold(v) dv/dt = I_rest(V_hold, bias, v),  from the level the one-shot leaves until v reaches the sense threshold,

with V_hold where the clamp's current meets the source's load line. The HBM peak comes from the tester's network into the clamp's held-on current, and the ramp and noise currents from the BigFET gate's coupling to the rail against the driver's pull-down. The model is held to the transistors on the on-time (rows model_ontime and model_ontime_100p). Its HBM peak, ramp and noise figures are printed beside the transistors' below and gate nothing. The ramp and noise currents are subthreshold currents of the BigFET, so the model gives only their order of magnitude: in the run named below it reads the ramp current from 0.95 to 2.0 times the transistors' and the noise current 2.1 to 3.5 times low. Its HBM peak misses the spike in the first nanosecond, before the gate has risen.

.. begin model: written by make results (doc/datasheet.py)

From `signoff run signoff/misfire_guard.toml` (signoff 1.6c, verdict PASS, inputs e3503f54ea90), bench model, and the rows hbm_2kv, ramp and noise of the same run.

.. list-table:: On-time on the 5 V / 50 Ohm pulse, transistors and model
   :header-rows: 1

   * - Corner
     - Held rail (V)
     - Model (V)
     - On-time (ns)
     - Model (ns)
     - Error (%)
   * - tt
     - 1.524
     - 1.524
     - 1362
     - 1349
     - 0.9
   * - ss_cold
     - 1.640
     - 1.640
     - 1221
     - 1207
     - 1.1
   * - ss_hot
     - 1.534
     - 1.534
     - 1420
     - 1408
     - 0.8
   * - ff_hot
     - 1.412
     - 1.411
     - 1731
     - 1727
     - 0.3
   * - ff_hot_lowrc
     - 1.412
     - 1.411
     - 1404
     - 1399
     - 0.4
   * - ss_cold cdomain=100p
     - 1.640
     - 1.640
     - 1220
     - 1207
     - 1.1
   * - ff_hot_lowrc cdomain=100p
     - 1.412
     - 1.411
     - 1404
     - 1400
     - 0.3

.. list-table:: HBM peak, ramp and noise currents, transistors and model
   :header-rows: 1

   * - Corner
     - 2 kV HBM peak (V)
     - Model (V)
     - Ramp current (uA)
     - Model (uA)
     - Noise current (uA)
     - Model (uA)
   * - tt
     - 2.87
     - 2.87
     - 10.3
     - 12.9
     - 0.013
     - 0.0047
   * - ss_cold
     - 2.82
     - 2.82
     - 0.361
     - 0.344
     - 5.64e-05
     - 1.59e-05
   * - ss_hot
     - 3.02
     - 3.02
     - 42.6
     - 59.5
     - 0.134
     - 0.0624
   * - ff_hot
     - 2.91
     - 2.91
     - 70.7
     - 142
     - 0.336
     - 0.141
   * - ff_hot_lowrc
     - 2.91
     - 2.91
     - 70.1
     - 141
     - 0.327
     - 0.141

.. end model

.. figure:: model_ontime.png

   On-time against the held rail, model and transistors, at three corners (make model).

.. figure:: model_hbm.png

   2 kV HBM rail at tt, model and transistors (make model).

.. begin area: written by make results (doc/datasheet.py)

Area against a classic RC-timed clamp
-------------------------------------

A classic power-rail clamp holds its BigFET on while an RC node charges up to the switching point of an inverter, so its RC must be about as long as the on-time. In misfire-guard the on-time comes from C_hold and MREST, and the detector's RC only has to recognise an ESD edge, so the trigger core stays small. The kit contains an RC-timed 1.8 V clamp of its own, ``sky130_fd_io__top_lvclamp``. We measure that cell in the kit's GDS, estimate a classic RC trigger in the kit's devices for our on-time, and compare both with our drawn core. doc/area.py computes every figure here each time it runs, from the kit's files and from the GDS that ``make layout`` writes.

The kit's clamp
~~~~~~~~~~~~~~~

doc/area.py splits the kit's cell into its parts by their devices. It measures the gates of each device sub-cell in the GDS (poly over diffusion, and the implant that covers them) and the body of the poly resistor, and matches them to the devices of the cell in the kit's SPICE netlist. Their connections in the netlist give the part each device belongs to. A part's area is the area covered by the bounding boxes of its device sub-cells, so the wiring between parts and the guard rings are counted in the rest.

.. list-table:: Kit cell sky130_fd_io__top_lvclamp, measured in the kit's GDS, um2
   :header-rows: 1

   * - Part
     - Devices
     - Area
   * - whole cell
     - bounding box 42.92 x 198.00 um
     - 8498
   * - RC resistor
     - res_generic_po 0.33/1950, drawn as 1953 um of 0.33 um poly
     - 1493
   * - MOS capacitors
     - nfet_01v8 5 x 7/4, nfet_01v8 6 x 7/8
     - 532
   * - inverter
     - nfet_01v8 2 x 7/0.18, pfet_01v8 20 x 7/0.18
     - 88
   * - clamp transistor
     - nfet_01v8 204 x 7/0.18
     - 2197
   * - rest
     - guard rings, taps, wiring and spacing
     - 4192

Its trigger is one inverter on an RC node, built from a generic poly resistor and NMOS gate capacitors. The resistor alone takes 1493 um2, against 1283 um2 for our whole core.

A classic trigger for our on-time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We size a classic trigger in the devices our core uses, res_high_po of 0.35 um and a MIM capacitor (sky130_fd_pr__cap_mim_m3_1). After a fast edge its RC node rises as V_DD·(1 − e^(−t/RC)), and the BigFET stays on while the node is below the first inverter's switching point V_M, so t_on = RC·ln(1/(1 − V_M/V_DD)). We put V_M at half the rail, where a balanced inverter switches and where our own on-time is measured, so t_on = RC·ln 2. An inverter skewed to switch higher would need less RC, but its switching point would move more over the corners. The on-time is shortest where R and C are both low, and the resistor is lowest when cold, so we size the trigger at the kit's low resistor and capacitor corners and at -40 C, the coldest of the specification's corners. The kit gives the MIM no temperature coefficient.

The kit's values are read from its continuous model set, the one signoff simulates, in sky130A/libs.tech/combined/continuous under the PDK root.

.. list-table:: Kit model values
   :header-rows: 1

   * - Quantity
     - Nominal
     - Low corner
     - Parameter (file)
   * - res_high_po sheet resistance
     - 325 Ohm
     - 277 Ohm
     - ``sw_sky130_fd_pr__res_high_po_rs`` (parameters_res_nom.spice), ``sw_sky130_fd_pr__res_high_po_rs`` (parameters_res_low.spice)
   * - res_high_po body tc1, tc2
     - 0.000514 /K, 1.22e-06 /K2
     - the same
     - ``tc1sky130_fd_pr__res_generic_pobody`` (models_resistors.spice), ``tc2sky130_fd_pr__res_generic_pobody`` (models_resistors.spice), tnom 30 C
   * - MIM area capacitance ca
     - 2 fF/um2
     - 1.78 fF/um2
     - ``sw_cap_mim_ca`` (parameters_cap_nom.spice), ``sw_cap_mim_ca`` (parameters_cap_low.spice)
   * - MIM edge extension dw
     - 0.15 um
     - 0.055 um
     - ``sw_cap_mim_dw`` (parameters_cap_nom.spice), ``sw_cap_mim_dw`` (parameters_cap_low.spice)

The kit models the MIM as C = ca·(w + dw)·(l + dw), so dw stands in for a perimeter term. At -40 C the low-corner sheet resistance is 277·(1 + 0.000514·(-40 − 30) + 1.22e-06·(-40 − 30)²) = 268.7 Ohm.

For an on-time of 992 ns the trigger needs RC = 992 ns / ln 2 = 1431 ns. That is the shortest on-time of any on-time row in `signoff run signoff/misfire_guard.toml` (signoff 1.6c, verdict PASS, inputs e3503f54ea90), row ontime_cold_fast_rc at ss_hot cdomain=10p temp=-40. One square of resistor is 0.35 um of body at a stripe pitch of 0.83 um, so it takes 0.2905 um2 for 268.7 Ohm, and the MIM takes 1/1.78 um2 per fF. With R·C fixed, the two areas add up to the least when they are equal, at R = 862 kOhm and C = 1.66 pF, 1865 um2 in all. The layout adds to both. Each resistor stripe has a 2.28 um head at each end, and the implant reaches 0.46 um past the outer stripes, as in our own R_det, which the kit's generator drew. The stripe pitch is that generator's as well. Each MIM plate is charged half of the 1.48 um that the kit's rules keep between two plates (capm.3 and capm.11). A search over R with these overheads gives R = 862 kOhm, which is 3207 squares or 1123 um of body, drawn as 11 stripes of 102.0 um in 9.57 x 106.61 um = 1020 um2. C = 1.66 pF is one plate of 30.49 um square, 1022 um2 with its share of the gap. The RC takes 2042 um2.

.. list-table:: Classic RC for an on-time of 992 ns at its worst corner
   :header-rows: 1

   * - Item
     - Arithmetic
     - Value
   * - RC
     - 992 ns / ln 2
     - 1431 ns
   * - sheet resistance
     - low corner at -40 C
     - 268.7 Ohm
   * - R
     - 3207 squares, 11 stripes of 0.35 x 102.0 um
     - 862 kOhm
   * - resistor footprint
     - 9.57 x 106.61 um
     - 1020 um2
   * - C
     - one plate of 30.49 x 30.49 um at the low corner
     - 1.66 pF
   * - MIM footprint
     - 31.97 x 31.97 um
     - 1022 um2
   * - RC footprint
     - resistor and MIM side by side
     - 2042 um2

The squares leave out the resistor heads and the narrower effective body in the kit's model, which both add resistance, so the resistor is somewhat longer than it needs to be. The MIM could also be placed over the resistor, as our core places its capacitors over the transistor rows. The RC would then take about 1022 um2.

Comparison
~~~~~~~~~~

The classic trigger also needs an inverter to drive the BigFET gate. We take the kit cell's inverter and scale it from the cell's 1428 um clamp transistor to our 2000 um BigFET. Our BigFET has no layout, so its row below is the kit cell's clamp transistor scaled in the same way. It is the same under the classic trigger and under ours, and the difference between the two columns is the difference between the triggers. The kit cell's and the classic figures are device boxes without wiring, while our core's area is the whole drawn cell.

.. list-table:: Area, um2
   :header-rows: 1

   * - Part
     - Kit cell, measured
     - Classic RC, estimated
     - misfire-guard
   * - trigger
     - 2113
     - 2165 (2042 RC, 123 inverter)
     - 1283 (drawn core)
   * - clamp transistor
     - 2197 for 1428 um
     - 3077 for 2000 um
     - 3077 for 2000 um (not drawn)
   * - trigger and clamp transistor
     - 4310
     - 5243
     - 4360
   * - whole cell
     - 8498
     - not estimated
     - not drawn

Our core takes 1283 um2 (35.88 x 35.75 um), 59% of the classic trigger for the same on-time and 61% of the kit cell's trigger devices. With the BigFET scaled from the kit cell, trigger and BigFET together take 4360 um2, 83% of the 5243 um2 they take with the classic trigger. We give no whole-macro area for misfire-guard, because its BigFET, guard rings and rail wiring are not drawn.

.. end area

Layout
------

.. figure:: trigger_layout.png

   The trigger core, 35.88 x 35.75 um (1283 um2) with its tap rings, the MIM capacitors over the devices and the pins on the right edge.

Placing and connecting
----------------------

The trigger core is a drawn cell inside its own tap rings, with its pins VDD, VSS and ``gate`` on met3 along its right edge, which faces the BigFET. The BigFET, one nfet_01v8 of 400 fingers of 5 um at L = 0.18 um, is not drawn in this release. It must be drawn next to the core with the gate bus below 5 Ohm and 200 fF and each rail bus below 0.1 Ohm, because every figure above was simulated with those buses. Place the macro close to the domain's supply pad, so that the zap current reaches the BigFET before the domain's devices, and connect VDD and VSS with wide metal on both sides of the BigFET. The macro needs no connection other than VDD and VSS, and one macro protects one domain. Keep the domain's decoupling between 10 and 100 pF as seen by the clamp. The supply may reach the die through a bond wire of up to 10 nH and 0.2 Ohm, which is what the bond-wire rows simulate.
