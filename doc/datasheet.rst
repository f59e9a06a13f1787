misfire-guard datasheet
=======================

misfire-guard is a power-rail ESD clamp for the 1.8 V domains of a SKY130 chip. It is placed between VDD and VSS of one supply domain, next to that domain's decoupling. It holds a 2 kV human body model zap on the rail to about 3 V and stays off when the domain switches its supply on in 20 ns, as a duty-cycled receiver does.

A fast RC detector recognises the edge of an ESD event and only starts the clamp. How long the 2000 um BigFET then stays on is set apart from the detector, by a long-channel PMOS that slowly recharges a hold capacitor. The on-time is therefore about a microsecond while the detector's time constant is 3 ns, so supply ramps of 20 ns and rail noise leave the clamp off. While the clamp is on, its output stage holds the BigFET gate one threshold below the rail. A supply behind a resistance that fires the clamp by mistake is then held at 1.3 to 1.7 V, not pulled to ground, and is let go within 5 us.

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
     - 20 ns or slower, to 1.98 V
   * - rail noise
     - 0.6 V peak to peak, PRBS at 500 MHz
   * - ESD
     - 2 kV HBM on the rail (4 kV as a stretch goal)

The figures under Results hold at each corner of process, supply and temperature that their rows name, with the resistor and capacitor corners set against the transistors where that is the harder case.

Behaviour
---------

In standby the macro draws a few nanoamperes at 1.8 V and 27 C, and a few hundred at the fast corner and 85 C. A 20 ns ramp of the supply and the specified rail noise each pass at most a few microamperes through the BigFET.

An ESD edge fires the clamp within a fraction of a nanosecond, and the clamp then stays on for about a microsecond, whatever the domain decoupling. A 2 kV zap is held until the tester's capacitor is down to a few volts.

If a fast supply edge fires the clamp while the chip is powered, a supply behind a resistance is held at the clamp's holding voltage until the on-time ends. The clamp then lets go, and the rail recovers without firing it again. Behind a stiff supply the holding stage cannot hold the rail up, and the clamp draws a large current for the whole on-time, so the domain's power switch must not ramp faster than 20 ns. The rows under Results give each of these figures at its worst corner.

Results
-------

Each row below is a figure of the specification or of our own, judged by the sign-off command at every corner it names. The trigger core is the netlist extracted from its layout, and the BigFET a schematic behind estimated buses (0.1 Ohm on each rail, 5 Ohm and 200 fF on the gate). The detect and bias rows run on the schematic blocks alone, and the model rows hold the Python model to the transistors. Margin is the distance from the worst figure to the limit, in the row's unit.

.. begin rows: written by make results (doc/datasheet.py)

.. end rows

Main curves
-----------

.. figure:: hbm.png

   2 kV HBM into an unpowered rail with 10 pF of domain decoupling. The rail peaks within the first nanoseconds while the tester's inductance lets the current rise, and the gate follows the rail one threshold below it.

.. figure:: pulse_release.png

   Left, a 5 V pulse through 50 Ohm at the corner with the shortest on-time: the rail is held at the holding voltage until the on-time ends. Right, a 1.98 V step through 50 Ohm held at the corner with the longest release: the clamp fires on the step, holds the rail, then lets go.

.. figure:: ramp.png

   BigFET channel current on a 20 ns power-up ramp to 1.98 V, at every corner.

.. figure:: ontime.png

   On-time on the 5 V pulse over the corners and under mismatch, against the specification's least on-time of 400 ns.

Model
-----

A Python model (model/ in the repository) predicts the on-time at the holding voltage, the HBM peak and the gate's response to supply ramps and noise. It takes every circuit quantity from block simulations of the extracted trigger core at the same corner: MREST's current against its gate drive and against ``hold_n``, the sense threshold, the capacitances of ``hold_n`` and ``bias``, where the settling one-shot leaves them, and the whole clamp's current against its rail while it is held on. The on-time follows from

    C_hold(v) dv/dt = I_rest(V_hold, bias, v),  from the level the one-shot leaves until v reaches the sense threshold,

with V_hold where the clamp's current meets the source's load line. The HBM peak comes from the tester's network into the clamp's held-on current, and the ramp and noise currents from the BigFET gate's coupling to the rail against the driver's pull-down. The model is held to the transistors on the on-time (rows model_ontime and model_ontime_100p). Its HBM peak, ramp and noise figures are printed beside the transistors' below and gate nothing. The ramp and noise currents are subthreshold currents of the BigFET, so the model gives their size only to within a factor of about five.

.. begin model: written by make results (doc/datasheet.py)

.. end model

.. figure:: model_ontime.png

   On-time against the held rail, model and transistors, at three corners (make model).

.. figure:: model_hbm.png

   2 kV HBM rail at tt, model and transistors (make model).

.. begin area: written by make results (doc/datasheet.py)

.. end area

Layout
------

.. figure:: trigger_layout.png

   The trigger core, 27.88 x 33.96 um (947 um2), with the MIM capacitors over the devices.

Placing and connecting
----------------------

The trigger core is a drawn cell with its pins VDD, VSS and ``gate`` labelled on metal. The BigFET, one nfet_01v8 of 400 fingers of 5 um at L = 0.18 um, is not drawn in this release. It must be drawn next to the core with the gate bus below 5 Ohm and 200 fF and each rail bus below 0.1 Ohm, because every figure above was simulated with those buses. Place the macro close to the domain's supply pad, so that the zap current reaches the BigFET before the domain's devices, and connect VDD and VSS with wide metal on both sides of the BigFET. The macro needs no connection other than VDD and VSS, and one macro protects one domain. Keep the domain's decoupling between 10 and 100 pF as seen by the clamp.
