misfire-guard design note
=========================

misfire-guard clamps the 1.8 V rail of a duty-cycled receiver domain during an ESD event and must stay off when that domain powers up in 20 ns. We rebuilt the separated-detection clamp of Ma et al. ("A False Trigger-Strengthened and Area-Saving Power-Rail Clamp Circuit with High ESD Performance", Micromachines 14, 2023, Section 2) on SKY130. The detector only recognises the edge. The on-time is set by a long-channel PMOS, biased by capacitors, that slowly recharges a hold capacitor. This note describes the circuit as it stands, then every change from the published 180 nm design and why we made it. Figures name the run that made them, and say whether they come from the schematic or from the extracted trigger core.

How the clamp works
-------------------

In standby the rail sits at VDD, the detector node ``x`` sits at VSS, ``trig`` is low, and the hold node ``hold_n`` is held at the rail by the restore PMOS MREST. MCLR, gated by ``hold_n``, grounds MREST's gate ``bias``, so MREST is fully on. The sense inverter drives ``on`` low, and the driver keeps the BigFET gate at 0 V.

An ESD edge reaches an unpowered chip. The edge couples onto the RC node ``x`` through C_det faster than R_det can drain it, the NMOS-input inverter and its buffer drive ``trig`` high, and three things happen at once:

- MSET pulls ``hold_n`` to VSS, and the sense inverter turns ``on`` high;
- the fast-path device MFAST in the driver pulls the stage-2 PMOS gate low directly, so the BigFET turns on while MSET is still fighting C_hold;
- ``bias`` settles on the divider of C_top (with MREST's own gate capacitance) and C_bot.

The stage-2 PMOS charges the BigFET gate through the holding diode, so the gate sits one lvt threshold below the rail. The falling edge of ``drv`` also starts the settling one-shot, which keeps ``hold_n`` and ``bias`` at VSS for 17 to 25 ns while the rail settles. A few nanoseconds after the rail stops rising, ``x`` has drained back to VSS and ``trig`` falls. When the one-shot lets go, MREST charges C_hold at a current set by its gate drive, which is then exactly the rail, until ``hold_n`` passes the sense threshold and the driver releases the gate. Its stage-2 pull-down is a weak, long device, so the rail recovers slowly and the detector does not fire again.

On a 20 ns power-up ramp ``x`` rises by only 0.3 V, well under the detector's NMOS threshold, so ``trig`` barely moves. C_hold, tied to VDD, carries ``hold_n`` up with the rail, MCLR turns on, and MREST takes over. ``on`` stays low and ``drv`` follows the rail, so the one-shot never fires.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Block
     - Device
     - Size
     - Why
   * - detector
     - R_det, C_det
     - res_high_po 0.35 x 35 um (35.8 kOhm) from ``x`` to VSS, MIM 10 x 5 um (105 fF) from VDD to ``x``
     - 3.7 ns at tt, see Detector centring on the drawn core
   * - detector
     - inverter
     - NMOS 2/0.15, lvt PMOS 0.42/0.5
     - the strong NMOS switches close to its threshold; the lvt PMOS holds ``trig_n`` at the rail from 0.3 V up, and its short channel keeps ``trig_n`` with the rail on a ramp
   * - detector
     - buffer
     - PMOS 6/0.15, NMOS 1/0.15
     - drives MSET and MFAST past 1 V within 0.08 ns of the rail on a 2 kV edge (hbm, tt, ss_cold, ff_hot)
   * - on-time
     - MSET
     - 10/0.15
     - pulls ``hold_n`` down against C_hold on a 2 kV edge, with MFAST turning the gate on
   * - on-time
     - C_hold
     - MIM 13 x 14.5 um (380 fF)
     - with MREST, sets the on-time
   * - on-time
     - MREST
     - pfet_01v8 0.42/20
     - regular threshold, in moderate to strong inversion at the 1.25 to 1.65 V holding voltage
   * - on-time
     - C_top, C_bot
     - one and fifteen MIM units of 3 x 3 um (18 fF each)
     - k = 0.83 with MREST's gate capacitance (bias bench)
   * - on-time
     - MCLR, sense inverter
     - 0.42/0.15; PMOS 2/0.15, NMOS 1/0.15
     - minimum clear switch; sense threshold 0.95 V at 1.98 V
   * - on-time
     - settling one-shot
     - MIM 5 x 5 um (50 fF) from ``drv`` to ``timer``, lvt PMOS 0.42/5 (MTIMER), inverter PMOS 1/0.15 and NMOS 0.42/0.15, set device 4/0.15, clear device 0.42/0.15
     - holds ``hold_n`` and ``bias`` at VSS for 17 to 25 ns after ``drv`` falls, see Settling one-shot
   * - driver
     - stage 1, MFAST
     - PMOS 2/0.15, NMOS 8/0.15, MFAST 8/0.15
     - the turn-on devices pull 200 um of PMOS gate down within 0.1 ns
   * - driver
     - stage 2
     - PMOS 200/0.18 (40 fingers), NMOS 0.42/2
     - strong pull-up, current-limited pull-down (see Release behind a bond wire); 0.18 um to keep the PMOS leakage down at ff_hot
   * - driver
     - holding diode
     - nfet_01v8_lvt 200/0.15 (40 fingers)
     - gate one lvt threshold below the rail, see Holding output stage
   * - driver
     - gate bleeder
     - nfet_01v8_lvt 10/0.5, diode, behind an lvt 40/0.15 switch
     - lets the gate follow a falling rail and drains a stranded gate, only while the clamp is held
   * - driver
     - ``held`` inverter
     - lvt PMOS 1/0.35 from the gate, NMOS 2/0.15
     - switches the bleeder off before the stage-2 PMOS lets go
   * - driver
     - ``top`` pull-down
     - nfet_01v8 1/0.5 from ``top`` to VSS, gated by ``drv``
     - holds ``top``, and through MHOLD the gate, at VSS while the clamp rests, so a ramp cannot lift the gate; off for the on-time
   * - driver
     - slow drain
     - nfet_01v8_lvt 0.42/1, diode
     - with the stage-2 NMOS, 35 to 55 uA on the released gate
   * - driver
     - overvoltage keeper
     - four nfet_01v8 1/0.15 diodes from VDD to the gate
     - holds the gate near 0.5 V with 5 V on the rail, and higher above it
   * - driver
     - edge kick
     - C_kick MIM 10 x 10 um (206 fF) from VDD to ``kick``, R_kick res_high_po 0.35 x 3 um (3.9 kOhm) to VSS, follower nfet_01v8 80/0.15 (16 fingers) from VDD to the gate
     - charges the gate on edges of tens of V/ns, see Very fast edges
   * - BigFET
     - nfet_01v8
     - 2000/0.18, nf = 400
     - about 4 A at V_GS = V_DS = 4 V at tt

The trigger core reaches the BigFET through an estimated 5 Ohm, 200 fF gate bus and 0.1 Ohm on each rail. Until the core was drawn, every internal net carried an estimated wire load of 3 to 10 fF. Those loads are now removed, because the extracted layout carries the real wiring. Every MOS instance has its junction areas and perimeters. The tables that back these sizes are made by ``make tables`` in tables/.

Changes from the published design
---------------------------------

Detector
~~~~~~~~

The published clamp used 10 kOhm with 1 pF, a 10 ns detector. On a 20 ns ramp to 1.98 V (0.1 V/ns) that lags the rail by about 1 V, more than any threshold of the kit, so it would fire. The lag on a ramp of slope S is S·τ·(1 − e^(−t/τ)), and the detector fires when it passes the threshold of the inverter's input device. The specification asks for firing at 0.5 V/ns and rest at 0.1 V/ns, so the whole spread of τ and of that threshold over the ranges must fit into a factor of 5 in slope, less the part that the 4 ns of the fast edge cuts off.

The first circuit used an RC low-pass (R_det from VDD to ``x``) and a PMOS-input inverter, so it fired on the PMOS threshold, 0.58 V at ff_hot and 0.99 V at ss_cold. The resistor of the kit grows with temperature, so τ is smallest where that threshold is highest. τ = 3.0 ns at tt met both detect rows at the five locked corners, but the crossings run found that it did not fire at 0.5 V/ns with slow transistors at -40 C and low R and C (fire margin -0.26 V), and one review found the same case (G1). Bisected in exploratory runs of the ramp deck, the slope at which it fires spread from 0.12 V/ns at ff_hot to 0.63 V/ns at that crossing, a factor of 5.4.

The detector is now a high-pass. C_det runs from VDD to ``x`` and R_det from ``x`` to VSS, so an edge lifts ``x`` by the same lag, and an NMOS-input inverter fires on the NMOS threshold, 0.57 V at ff_hot and 0.72 V at ss_cold. Its spread is far smaller. A buffer restores the polarity of ``trig``. The inverter's PMOS is a weak lvt device, because with a regular one ``trig_n`` stayed low while a slow supply rose through 0.3 to 0.5 V at ff_hot, the buffer passed the rail to ``trig``, and a 100 us rise drew 0.48 mA. With lvt it draws 1.9 uA. On the schematic blocks the same bisection put the firing slope at 0.14 V/ns (ff_hot) to 0.39 V/ns (ss, -40 C, low R and C) over the five corners and the crossings, factors of 1.4 and 1.3 to the two limits, with τ = 3.0 ns at tt. The drawn core moved the low end, and the detector was re-centred on it (Detector centring on the drawn core).

The detect bench holds ``hold_n`` against the sense threshold on 0.5 and 0.1 V/ns ramps, at every corner and at the cold, fast-RC crossing (rows detect_fires, detect_rests and detect_fires_cold_fast_rc).

Detector centring on the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The detector's window is set on the extracted core, because the inverter's output ``trig_n`` is decided by its wiring. On the core's second drawing the whole clamp fired at 0.103 V/ns at ff_hot, where the schematic blocks had given 0.14 V/ns, and 7 of 30 mismatch samples there fired on the 20 ns power-up and drew 313 mA. The pull-up of ``trig_n`` was an lvt 0.42/2, weak on purpose, and the drawing hung 13.4 fF of wiring on ``trig_n``, 9.9 fF of it to nets that stay low on a ramp. On a ramp ``trig_n`` then lagged the rail, the buffer PMOS turned on and MSET fired (Design failures, part "Detector centring on the drawn core").

At ff_hot the race is decided while the rail is at 0.6 to 1.0 V, where ``trig_n`` sits about 0.3 V below the rail and the 6/0.15 buffer PMOS passes that to ``trig``. At the cold, fast-RC crossing ``trig_n`` swings fully, and there the firing is set by τ and the NMOS threshold alone. A stiffer pull-up therefore lifts ff_hot more than the crossing, and we made three changes:

- MP1 is an lvt 0.42/0.5. It gets stronger by length, not width, because its gate is ``x`` and a wider gate adds to C_det's lag (2/2 adds about 27 fF on ``x``).
- ``trig_n`` is redrawn short, with the buffer beside the inverter, and carries 2.32 fF of wiring to nets other than VDD in the fourth drawing's extraction (2.42 fF in the third), against 9.9 fF before and the 3 fF that the plan allows (Layout of the trigger core).
- R_det is 35 um instead of 28 um, so τ is 3.7 ns at tt. The stronger MP1 raises the crossing too, and the longer τ brings it back under 0.385 V/ns. C_det stays, so a very fast edge still couples onto ``x`` as before.

We chose MP1's length on the second drawing's extracted netlist with ``trig_n``'s wiring to other nets removed (exploratory bisections of the linear ramp, R_det at 28 um). The ratio of the crossing's firing slope to ff_hot's was 2.80 with L = 2 um, 2.64 with 1 um, 2.58 with 0.7 um and 2.50 with 0.5 and with 0.35 um. A pfet_01v8_hvt buffer PMOS, which the plan proposed, widened it from 2.80 to 2.82, and an lvt MN1 to 2.98, so neither was taken. Over 30 fixed-seed samples at ff_hot, on the same netlist with ``trig_n``'s wiring to other nets cut to 3 fF, MP1 at 0.42/0.5 and R_det at 35 um, the firing slope spread by 2.2% one sigma (lowest sample 0.139 V/ns), against 5.8% (lowest 0.093 V/ns) for the second drawing as it was. A weak pull-up leaves ``trig_n`` to each sample's thresholds.

The bench ``make firing-slope`` bisects the slope of a linear 0 to 1.98 V ramp, behind 1 Ohm with 10 pF, at which the BigFET's channel current passes 1 mA (at rest) and 100 mA (fired), on the extracted core of the fourth drawing. Each bisection ends within 1%.

.. list-table:: Firing slope on the extracted core, V/ns (``make firing-slope``)
   :header-rows: 1

   * - Corner
     - At rest up to
     - Fires from
   * - tt
     - 0.213
     - 0.215
   * - ss_cold
     - 0.191
     - 0.192
   * - ss_hot
     - 0.279
     - 0.281
   * - ff_hot
     - 0.142
     - 0.143
   * - ff_hot_lowrc
     - 0.251
     - 0.253
   * - ss, -40 C, low R and C
     - 0.343
     - 0.345

The window now runs from 0.143 V/ns at ff_hot to 0.345 V/ns at the crossing, a spread of 2.41, inside the plan's 0.13 to 0.385 V/ns by factors of 1.10 and 1.12, and 1.43 and 1.45 inside the specification's 0.1 and 0.5 V/ns. The same run draws 0.071 mA from the BigFET on the 20 ns linear power-up at ff_hot. The rows slope_rests (0.13 V/ns, at every corner), slope_fires (0.385 V/ns, at every corner), slope_fires_cold_fast_rc and slope_fires_mc (0.5 V/ns, 30 samples at the crossing) hold the window on the BigFET's channel current, and ramp_mc_fast holds the 20 ns power-up with 30 samples at ff_hot and ff_hot_lowrc. Their figures are under The whole clamp with the drawn core.

The detector follows the supply's slew, not the average of its rise, and how late in the rise the slew comes matters as much. The bench also bisects a raised-cosine and an exponential power-up on their rise time. At ff_hot a raised cosine rests up to a peak slew of 0.156 V/ns, only 10% above the linear ramp, because its steepest part is at mid-rail, while an exponential rests up to 0.266 V/ns, because its steepest part is at the bottom of the rail, where the inverter cannot yet race. A 20 ns raised cosine peaks at 0.155 V/ns and rests at ff_hot by less than 1%. The datasheet gives the whole table as the supply's slew limits (Power-up slew).

The gate's other path on a ramp is ``top``. With the detector repaired the ramp no longer fired the clamp, yet the gate rose to about 0.43 V at ff_hot and the BigFET drew 0.149 mA, because M2P's drain junction and wiring lifted ``top`` with the rail and MHOLD passed that on (exploratory run, second drawing). MTOP_PD, a 1/0.5 NMOS gated by ``drv``, now holds ``top`` at VSS while the clamp rests. In that run it brought the current to 0.072 mA, and to 0.292 mA with 150 fF more from VDD to the gate, which covers what the drawn BigFET may add. ``drv`` is low for the whole on-time, so MTOP_PD is off then, and at the release MHOLD blocks the gate from it, so the slow release stays.

Bias network
~~~~~~~~~~~~

In the published circuit the PMOS gate sits on a divider of two device capacitances, so its gate drive is a fixed fraction of the supply. The plan we started from instead kept that fraction small (a large C_top and no C_bot) and relied on MCLR to ground ``bias`` early in the edge, so that the PMOS would remember the rail at that moment. That cannot work from an unpowered start. ``trig`` follows the rail from the first millivolt, MSET holds ``hold_n`` low all the way, MCLR never conducts, and ``bias`` rides up with the rail. In the first pulse run the PMOS saw 0.2 V of gate drive and the gate stayed high for the whole 2 us pulse.

We therefore rebuilt the divider from kit MIM capacitors: C_top from VDD to ``bias``, in parallel with MREST's gate capacitance, and C_bot from ``bias`` to VSS. Both are drawn from one 3 x 3 um unit, one unit for C_top and fifteen for C_bot, so their ratio sets the share k of a rail step that reaches MREST's V_SG. The bias bench steps the rail of the trigger core by 0.2 V with ``hold_n`` held low and reads k = 0.83 at ss_cold and ff_hot on the schematic, so MREST's gate capacitance counts as about 2 fF per unit of C_bot. The drawn divider's wiring raises k by 0.35% at tt, 0.15% at ss_cold and 0.13% at ff_hot on the fourth drawing (Layout of the trigger core, bias bench). MCLR is kept for standby, where it grounds ``bias`` so MREST holds ``hold_n`` at the rail, and for the end of the on-time, where its turn-on as ``hold_n`` rises makes the release regenerative. Because C_bot holds ``bias`` near VSS whenever the rail moves slowly, a slow power-up turns MREST on before ``hold_n`` can droop (see the start-up row below).

Holding output stage
~~~~~~~~~~~~~~~~~~~~

The first circuit drove the BigFET gate to the full rail. A clamp fired on a supply behind 50 Ohm then pulls that supply down to the BigFET's on-voltage, 0.8 V at tt and 0.65 V at ff_hot, where no PMOS can time anything well. The release at ss_cold never finished within 8 us, and the 5 V pulse on-time spread from 457 to 1616 ns over the corners.

The stage-2 pull-up now charges the gate through a diode-connected nfet_01v8_lvt of 200 um, so the gate sits one lvt threshold (0.58 to 0.76 V with body effect) below the rail. On a supply behind a resistance the rail settles where the BigFET, at that gate voltage, carries the supply's current. In the run of CI on a clean clone of this release, with the core extracted, the hold_step bench reads this holding voltage as 1.43 to 1.66 V at about 80 mA and 1.27 to 1.52 V at about 20 mA over the corners. The diode is lvt because a regular NMOS drops as much as the BigFET's V_GS at the holding current, which leaves the gate at exactly half the rail and made the on-time measure read 1.5 ns at ss_cold (see Design failures). With lvt the gate sits at 0.54 to 0.60 of the rail.

The diode only pulls up. A diode-connected nfet_01v8_lvt of 10/0.5 from the gate to VSS lets the gate follow a falling rail (about 1 mA at a 1.2 V gate) and drains a gate left charged on a collapsed rail, where the driver has no supply. Its threshold, 0.40 to 0.55 V by the 100 nA·W/L rule, lies 0.18 to 0.20 V below the BigFET's at every corner. During the on-time it draws 0.34 to 0.40 mA at the 0.88 V gate, which is small beside the clamp current.

The stage closes a loop: the rail sets the gate through the diode, and the gate sets the rail through the BigFET. The loop's own pole is the gate capacitance against the diode and bleeder conductance, a fraction of a nanosecond. The hold_step bench steps a 5.5 V source to 2.5 V and back in 1 ns while the clamp holds. In that run the rail undershoots once by up to 87% of its 150 mV step at ss_hot with 10 pF, because the gate lags the 1 ns source edge, and settles within 10% in 3.3 ns at worst. On the schematic, before the core was drawn, the only rebound after that undershoot was at most 2.7% of the step (4.7 mV), at 10 and 100 pF alike, so the loop is well damped behind 50 Ohm. We read the rebound off the saved hold_step waveforms of that run. It is not a row. Behind a bond wire the held clamp still damps the supply's tank within about 3 ns after it fires, but the release of the first circuit kicked that tank hard enough to fire the clamp again, over and over, so a bonded die was not safe until the release was slowed (Release behind a bond wire).

The cost is in the HBM peak. The gate reaches the BigFET's drive only once the rail is a threshold higher, so on the schematic the 2 kV peak moved from 2.53 to 2.87 V at tt, and it now falls at the zap current's peak, 13 ns into the zap, instead of at the onset. 50 ns into the zap the rail was at 2.67 V against 1.93 V before, with the gate at 1.83 V against 1.93 V. In that run the 2 kV peak is 2.82 to 3.02 V over the corners, within the 3.3 V that the plan budgets for the unpowered rail, and a zap on a rail held at vdd behind 50 Ohm peaks at 3.89 to 4.08 V.

Settling one-shot
~~~~~~~~~~~~~~~~~

With the first detector and 100 pF of decoupling at the slow corners, the clamp fired only when the rail had passed 1.9 to 2.0 V. The BigFET then pulls the rail down to the holding level, briefly below it, and the rail recovers. C_hold carries every step of the rail onto ``hold_n``. While MSET is still on, the fall is lost from C_hold, and after it lets go the recovery lifts ``hold_n`` towards the sense threshold. In the first holding circuit this cut the on-time at ss_cold from 695 ns at 10 pF to 283 ns at 100 pF.

The one-shot is started by the falling edge of ``drv``, which kicks node ``timer`` down through a 50 fF MIM, C_settle. MTIMER, an lvt 0.42/5 PMOS with its gate on VSS, brings ``timer`` back to the rail. While ``timer`` is low, an inverter (PMOS 1/0.15, NMOS 0.42/0.15) drives ``settle`` to the rail, and a 4/0.15 device holds ``hold_n`` and a 0.42/0.15 device holds ``bias`` at VSS. MREST therefore starts from V_SG = V_hold once the one-shot lets go. ``drv`` stays at VSS for the whole on-time, so nothing of the rail reaches ``timer`` through C_settle. The rail only supplies the inverter, so ``settle`` follows the rail down in a dip and back up in the recovery, while C_hold lifts ``hold_n`` by the same recovery. The set device is 4 um wide so that it wins that race at the start of the recovery, when the rail and ``settle`` are still low.

The first one-shot was kicked by the rising edge of ``on`` into ``settle`` and let down by a long NMOS. ``on`` is powered from the rail, so after a late detection the rail's dip pulled ``settle`` down with it, and the recovery lifted ``hold_n`` to the sense threshold before ``on`` could kick ``settle`` again. At ss, -40 C, low R and C with 100 pF, 7 of 30 mismatch samples of the 5 V pulse let go after 21 to 208 ns (Design failures). With the present one-shot the row ontime_mc_cold_fast_rc holds those 30 samples for 961 to 1020 ns in the run of CI on a clean clone of this release. Pulses rising in 10.5 to 13 ns fire the clamp there on a rail of 2.4 to 3.3 V, which the BigFET pulls down to 0.75 to 0.18 V, and still hold for 990 to 993 ns (``signoff sim signoff/misfire_guard.toml pulse --corner ss_hot --at temp=-40 --at cdomain=100p --at trise=10.5n,11n,11.5n,12n,12.5n,13n``, extracted core, nominal). ``hold_n`` peaks at 0.06 to 0.10 V during the recovery in those runs, against a sense threshold near 0.7 V.

MTIMER's V_SG is the rail, so the one-shot lasts longer on a low rail. In the model bench's settle deck (the run of CI on a clean clone of this release) it lets go 17 to 25 ns after the detection on the rail that the 5 V, 50 Ohm pulse holds at each corner, 11 to 17 ns on a 1.95 V rail and up to 120 ns on a 1.1 V rail at ss_cold. Every release carries the one-shot's length, so MTIMER is kept short, at a length where the late detections above still hold. At 0.42/10 it pushed the release on the held 1.62 V step over 5 us at the sf, 85 C crossing (Design failures). MTIMER is lvt so that ``timer`` follows a slow power-up from about 0.3 V, before the inverter's regular PMOS can turn on. With a regular device ``timer`` stayed at VSS up to a 0.8 V rail at ff_hot, the one-shot held ``hold_n`` down, and a 100 us power-up drew 2.97 mA (Design failures). During a zap the rail keeps falling for microseconds after the one-shot, and ``bias`` follows it down by the share 1 − k of the fall (to -0.27 V after a powered zap at ff_hot, as one review found), which shortens the on-time there. The one-shot draws no static current but the inverter PMOS's leakage, and it cannot latch, because only a fall of ``drv`` arms it. On a ramp or on rail noise ``drv`` follows the rail, so the one-shot stays quiet. It does not load ``trig``, whose fall time sets the detector's firing point, and two versions that stretched ``trig`` itself failed (Design failures).

On-time window
~~~~~~~~~~~~~~

After the one-shot lets go, the on-time is t_on ≈ C_hold·(V_hold − V_s)/I_rest(V_SG = V_hold), where V_s is the sense threshold. At the holding voltage MREST sees V_SG = 1.25 to 1.65 V, so we use a regular-threshold pfet_01v8 of 0.42/20 instead of the lvt device of the first circuit, which was far too strong there (113 to 176 ns). In strong inversion the current spreads less over the corners, and the holding voltage moves with the threshold (1.67 V at ss_cold, 1.44 V at ff_hot at 80 mA), so the two partly cancel. The extra on-time came from C_hold and MREST's length rather than from stacking devices, whose gate capacitance would lower k.

The specification's rows set a window. The 5 V pulse needs at least 400 ns and the held 1.98 V step must let go within 5 us, at every corner and under mismatch. We sized C_hold at 420 fF on the schematic, and the drawn core's wiring then held the gate 13 to 19% longer, mostly through 21 fF between ``hold_n`` and VDD at C_hold's own edges and 7 fF between ``bias`` and VDD. C_hold is therefore 380 fF. In the run of CI on a clean clone of this release, with the core of the fourth drawing extracted, the pulse on-time is 1221 ns at ss_cold and 1182 ns at worst over 30 mismatch samples there, a factor of 3.0 above 400 ns, and 1362 ns at tt. The release is 3.30 us at ff_hot and 3.40 us at worst over 30 samples there, a factor of 1.47 below 5 us. The on-time reads 1220.3 to 1220.7 ns at ss_cold with 10, 47 and 100 pF, because the one-shot has taken the settling out of it.

The window is not centred on its geometric middle. A C_hold of 360 fF on the schematic (about 410 fF of timing with the drawn core's wiring) would have brought the release at ff_hot under 2.5 us, but then a 2 kV zap at -40 C with slow transistors and low R and C let go after 598 ns with 36 V left on the tester's capacitor (Design failures). A mistaken trigger on a 1.62 V supply behind 50 Ohm holds longest, 4.11 us at ff_hot in that run (row release_low).

During a 2 kV zap the rail decays from about 2.9 V to 1.0 V over the record. The gate stays one threshold below it, so as the zap current falls the gate sinks towards half the rail. In the run of CI on a clean clone of this release the gate stays above half the rail for the whole 1.5 us record at every corner, with 0.88 to 1.27 V left on the rail at its end (row hbm_2kv_hold). In the previous release's run, on the second drawing, the gate sank below half the rail at ss_cold after 1194 ns with 1.9 V left on the tester's 100 pF. At 4 kV the peak is 3.63 to 3.94 V over the locked corners, and 5.96 V at the cold, fast-RC crossing, where the on-time ends while the tester still drives the rail (Design failures).

Sense inverter
~~~~~~~~~~~~~~

``hold_n`` is low while the clamp is on, and the driver has two inverting stages, so one more inversion is needed. The sense inverter provides it inside the on-time block, where it also keeps the driver's input capacitance off ``hold_n``.

Fast path from trig
~~~~~~~~~~~~~~~~~~~

On a 2 kV edge the rail slews at 10 to 17 V/ns before the BigFET conducts. Through MSET, ``hold_n`` and the sense inverter the gate came too late, and the rail peaked at 3.11 V at tt. MFAST lets ``trig`` pull the stage-2 PMOS gate down directly. The gate now reaches 1.2 V within 0.2 ns of the rail passing 1 V, and the peak is 2.53 V at tt. The on-time block then only holds the gate.

Very fast edges
~~~~~~~~~~~~~~~

A charged-device event reaches the rail with an edge of a few hundred picoseconds. The vftlp bench stands in for it with a very fast transmission-line pulse of 50 or 100 V behind 50 Ohm, with 0.2 ns edges and 5 ns wide, into the unpowered rail with 10 pF. That drives about 0.95 and 1.93 A into the clamp, the 1 A and 2 A of the rows. The run stops at 5.5 ns, where the trailing edge would start, because ngspice has stalled on that edge for minutes and neither figure lies there. The bench prints the rail's peak (``vpeak``), the time from the source's 50% point to that peak (``tpeak``), and the rail voltage and clamp current averaged over 70 to 90% of the pulse (``vqs``, ``iqs``). The row vftlp_2a holds the 2 A peak to 5.0 V at every corner, vftlp_2a_goal holds it to the 4.0 V goal, and vftlp_1a prints the 1 A peak against the same goal. The last two are stretch rows.

The deck takes steps of at most 5 ps, and one run takes a few seconds. On the schematic core, steps of at most 2 ps gave peaks within 0.2% of it at the five corners, but on the extracted core 2 ps stalled at 2 A at ss_hot, ff_hot and ff_hot_lowrc (Design failures). With 1 ps steps ngspice stopped with "timestep too small" at ss_hot 1.6 to 2.3 ns into the pulse, where nothing moves any more, with and without the kick, at the internal source node of the schematic BigFET, one kit instance with nf = 400. The same 1 ps deck at ss_hot ran through in 2 s with the BigFET as 100 instances of 20 um (nf = 4), and peaked at 4.64 V, because the kit model gives separate instances less current than one instance with nf. The bench should therefore be run again at 1 ps once the BigFET is written as its drawn fingers.

At 2 A the rail rises at about 50 V/ns and peaks 0.12 to 0.13 ns into the pulse, while the source is still rising. The chain from ``x`` cannot keep up. ``trig`` follows the rail within about 50 ps, but M2P's gate capacitance and M1P drag ``drv`` up with the rail. With 4.1 V on the rail at ss_hot, M2P has only 1.25 V of V_SG and the gate is at 0.85 V. Before the change the 2 A peak was 4.76 to 5.25 V and above 5 V at ss_hot, ff_hot and ff_hot_lowrc.

The edge kick charges the gate past that chain and past the holding diode. C_kick (MIM 10 x 10 um, 206 fF at tt) lifts node ``kick`` to about three quarters of the rail during the edge, and MKICK, an nfet_01v8 of 80/0.15 from VDD to the gate, follows it. At ss_hot the gate is then at 1.00 V when the rail passes 3.9 V and at 1.42 V at the peak, against 1.14 V before. At that instant the clamp carries 1.17 A, because the source is still rising, so the gate needs far less than the 2.57 V it reaches once the pulse is flat. R_kick (res_high_po 0.35 x 3 um, 3.9 kOhm at tt) grounds ``kick`` with a time constant of about 1 ns. On the 20 ns ramp ``kick`` rises by 0.12 V at ff_hot and on the rail noise by 0.47 V, and the gate stays below 0.25 V on both. In standby and during the on-time ``kick`` sits at VSS and the follower is off. Because a follower stops a threshold below its input, the gate ends near the holding level as ``kick`` decays, and the holding stage takes over. A PMOS from the rail, which drives the gate to the full rail, stopped the simulator at the BigFET (Design failures).

.. list-table:: Rail peak on the vf-TLP, V (signoff sim, schematic core)
   :header-rows: 1

   * - Corner
     - 1 A, before
     - 1 A, with the kick
     - 2 A, before
     - 2 A, with the kick
   * - tt
     - 4.37
     - 3.58
     - 4.98
     - 4.17
   * - ss_cold
     - 4.20
     - 3.48
     - 4.76
     - 4.01
   * - ss_hot
     - 4.63
     - 3.95
     - 5.25
     - 4.52
   * - ff_hot
     - 4.45
     - 3.48
     - 5.15
     - 4.18
   * - ff_hot_lowrc
     - 4.46
     - 3.59
     - 5.16
     - 4.27

The quasi-static rail is 2.61 to 2.78 V at 0.94 to 0.95 A and 3.27 to 3.54 V at 1.93 A, the same as before, because the kick has let go by then. The kick left the other rows where they were on the same runs (``signoff sim``, schematic core, before and after). On the 20 ns ramp at ff_hot the BigFET carries 2.57 uA against 2.73 uA before, on the rail noise 0.57 uA against 0.55 uA, and the standby current is 1.9 nA at tt and 389 nA at ff_hot against 1.8 and 382 nA. The 2 kV peak is unchanged at 2.82 to 3.02 V, because it falls 13 ns into the zap, long after the onset. The on-time, the holding voltage, the release time, the detect margins, the slow power-up and the powered zap moved by less than 1%, and the hold-step overshoot and settling by less than 3%.

The 4.0 V goal is met at 1 A at every corner (3.48 to 3.95 V) but not at 2 A. C_kick sets most of the gain. At ss_hot and 2 A a kick of 8 x 8 um with 100 um peaks at 4.64 V, and one of 12 x 12 um with 150 um at 4.31 V. During the edge the kick carries about 55 mA through the 5 Ohm gate bus, which drops 0.27 V at the peak. A lower peak therefore needs a larger C_kick or a follower beside the BigFET, which we will weigh once the macro is drawn. The drawn core does not have the kick yet, so these figures are from the schematic core only.

Release
~~~~~~~

When the gate is released on a held 1.98 V source behind 50 Ohm, the rail recovers along the BigFET's Miller plateau at about I_pd/C_gd. Until the bond-wire repair below, the stage-2 pull-down was a 1/0.5 um device and the bleeder added its own current, so the rail came back within a few ns once the gate left its held level. Before that repair the release bench read a peak recovery slope of 0.10 to 0.14 V/ns over the corners, as steep as the slowest ramp that fired the detector at ff_hot then, and ``trig`` peaked at 3.5 mV. With the slow release, in the run of CI on a clean clone of this release, it reads 0.011 to 0.020 V/ns over the corners and under mismatch at ff_hot (1 ns windows), a factor of seven under the 0.143 V/ns at which the detector now fires at ff_hot, and ``trig`` peaks at 0.42 mV. The clamp lets go cleanly.

On the 5 V pulse itself the source is still there when the on-time ends. The rail then rises to the source's 5 V for the rest of the pulse, because the released gate falls too slowly for the rail's rise to fire the detector again. In the run of CI on a clean clone of this release the rail passes 4.5 V 40 to 85 ns after the gate falls below half the rail and stands at 4.54 to 4.98 V at the end of the pulse, with the gate at 0.49 to 0.59 V, where the keeper holds it and the BigFET carries the few milliamperes left in the 50 Ohm source.

Release behind a bond wire
~~~~~~~~~~~~~~~~~~~~~~~~~~

A bonded die sees its supply through 1 to 10 nH of bond wire. Behind a stiff supply the held clamp draws 0.2 to 0.44 A, and when that current stops within a few ns the wire's L·dI/dt lifts the rail by about a volt. That fires the detector again, MSET pulls ``hold_n`` only part way down, and a shorter on-time follows, over and over (review finding B1). The first circuit never let go in 10 of the 30 cases of the bondwire bench below, and fired again up to 56 times in 9 us (Design failures).

The cases cannot be told apart by the rail's level. A held rail sits on the clamp's own I-V curve whoever drives it, so a supply behind a bond wire, a 5 V pulse and a 2 kV zap 190 ns in all hold it near the same level. A release keyed to that level would let go of the zap with hundreds of volts left on the tester (review finding P1). We separate them in time instead. With 10 nH and 0.44 A, the kick stays under 0.1 V if the BigFET's current falls over at least 50 ns, while the on-time is hundreds of ns and every row allows microseconds for the release.

The release now works as follows. While the clamp is held, ``drv`` is low and the inverter MHELDP/MHELDN holds ``held`` at the gate's own level, so the 40/0.15 lvt switch MBLEED_ON connects the bleeder and the holding loop behaves as before. When the on-time ends, stage 1 drives ``drv`` up. Its 2/0.15 NMOS pulls ``held`` down while ``drv`` is still near the NMOS threshold, so the bleeder is gone before the stage-2 PMOS lets go of the gate. From then on only the 0.42/2 stage-2 NMOS and the 0.42/1 lvt diode MDRAIN drain the gate, 35 to 55 uA together, and the gate takes 70 to 150 ns to fall from its held level to 0.3 V. Both are current-limited over most of the swing, so the fall is nearly linear.

Two details keep the old duties of the bleeder. MHELDP runs from the gate rather than from VDD. A gate stranded on a collapsed rail (1.0 V on a 0.22 V rail, where the detector fired late on 100 pF) therefore still lifts ``held`` and keeps the bleeder on, while the driver has no supply. A clamp that lets go slowly can also let charge left behind a zap creep onto the rail, with no edge for the detector. This happened with 4 kV at ss_cold and, before the repair, with 100 pF (Design failures). Four diode-connected nfet_01v8 from VDD to the gate, MOVER1 to MOVER4, hold the gate near 0.5 V with 5 V on the rail and higher as the rail rises, and pass a few nA at 1.98 V.

The bondwire bench feeds the clamp from vdd, up in 1 us, through 0.2 Ohm and lbond (1, 5, 10 nH), with cdomain (10, 100 pF) on the rail. A 0.5 A current kick of 2 ns with 0.2 ns edges at 3 us fires the clamp once. The measure prints ``release``, the time from the kick until the gate stays below 0.3 V, ``refires``, the number of rises of ``trig`` through half the rail after ``on`` first falls (rises within 20 ns of the one before count once, because the supply's tank rings for a few ns), and ``vrail_max``, the rail's peak after that first fall. A clamp still held at the end of the record prints the record's length after the kick, 9 us, which fails the row. The bondwire_zap bench strikes a 2 kV zap from benches/hbm_network.spice into the same rail instead of the kick, and also prints the rail's peak ``vpeak``. With 1 nH the supply can take the whole zap without the clamp firing, and the release then reads 0. Both decks take steps of 0.1 ns at most, because the tank rings at up to 500 MHz, and one run takes about 8 s on one thread.

.. list-table:: Bond-wire benches, schematic core (``signoff sim --schematic -j 2``, every corner, lbond 1, 5, 10 nH, cdomain 10, 100 pF)
   :header-rows: 1

   * - Figure
     - Before the repair
     - Now
     - Limit
   * - bondwire release
     - 0.011 to 1.11 us in 20 cases, never (9 us) in 10
     - 0.089 to 1.24 us (ss_cold, 100 pF, 10 nH)
     - at most 5 us
   * - bondwire refires
     - 0 in 20 cases, 1 to 56 in 10
     - 0 in every case
     -
   * - bondwire vrail_max
     - up to 3.01 V (ff_hot_lowrc, 100 pF, 10 nH)
     - up to 2.05 V at ff_hot (1.98 V supply), 1.91 V at ss_hot (1.62 V)
     -
   * - bondwire_zap vpeak
     - 2.34 to 3.83 V
     - 2.34 to 3.83 V (ff_hot_lowrc, 10 pF, 10 nH)
     - at most 5.0 V
   * - bondwire_zap release
     - 0 to 1.38 us in 20 cases, never (9 us) in 10
     - 0 (1 nH) to 1.44 us (ss_cold, 10 pF, 10 nH)
     - at most 5 us

After a full on-time the rail rises at most 0.15 V above its supply (ss_cold, 100 pF, 10 nH). The larger ``vrail_max`` figures at 10 pF come from the kick itself. The BigFET turning on also excites the tank, the ringing cuts the first on-time short within a few ns, and the gate then falls slowly from there.

The slow release costs a little elsewhere (``signoff sim --schematic``, worst corner of each row, the circuit before the repair beside it). The release rows gain about 0.13 us. The bleeder's switch weakens the holding loop's tracking of a falling rail, so the hold_step overshoot rises from 78.4 to 84.7%. The weak stage-2 NMOS holds an idle gate less firmly, so the 20 ns ramp lifts the gate to 0.40 V instead of 0.24 V at ff_hot and the BigFET's peak current rises from 2.7 to 89 uA, still a factor of 11 under 1 mA. The keeper adds 0.6 nA of standby current at tt and 32 nA at ff_hot. At 4 kV on ss_cold the gate still lets go with 20 V on the tester, and the keeper now catches the rail at 5.13 V where the old circuit's fast release fired the detector again. With 100 pF the old circuit let the same charge creep to 12.7 V (no row holds that case), and the keeper holds it at 5.12 V.

.. list-table:: Rows that the repair moves, schematic core, worst corner
   :header-rows: 1

   * - Row
     - Before
     - Now
     - Limit
   * - release, release_low (ff_hot)
     - 2.54, 3.13 us
     - 2.67, 3.29 us
     - at most 5 us
   * - release_mc_long (ff_hot, 30 samples)
     - 2.65 us
     - 2.78 us
     - at most 5 us
   * - holding_overshoot, holding_settle (ss_hot)
     - 78.4%, 2.72 ns
     - 84.7%, 2.90 ns
     - at most 100%, 10 ns
   * - holding_high (ss_cold), holding_low (ff_hot)
     - 1.668, 1.303 V
     - 1.664, 1.297 V
     - at most 1.7, at least 1.2 V
   * - ramp (ff_hot), ramp_mc (tt, 30 samples)
     - 2.7, 0.21 uA
     - 89, 14 uA
     - at most 1 mA
   * - noise (ff_hot)
     - 0.55 uA
     - 0.28 uA
     - at most 5 mA
   * - standby (tt), standby_hot (ff_hot)
     - 1.84, 382 nA
     - 2.40, 414 nA
     - at most 300, 2000 nA
   * - ontime (ss_cold), ontime_cold_fast_rc (ss, -40 C, 100 pF)
     - 1051, 811 ns
     - 1071, 821 ns
     - at least 400 ns
   * - ontime_mc_short (ss_cold, 30 samples)
     - not run
     - 1050 ns
     - at least 400 ns
   * - hbm_2kv (ss_hot), hbm_2kv_hold (ss_cold)
     - 3.02, 2.11 V
     - 3.02, 1.28 V
     - at most 5.0 V
   * - hbm_4kv (stretch), ss_hot and ss_cold
     - 3.94, 3.63 V
     - 3.94, 5.13 V
     - at most 6.0 V
   * - model_ontime, model_ontime_100p (ss_cold)
     - 4.1, 3.9%
     - 5.2, 4.6%
     - at most 15%
   * - powerup_slow (ff_hot, 10 ms)
     - 23.6 uA
     - 25.9 uA
     - at most 1 mA
   * - powered_zap_peak (ff_hot_lowrc), powered_zap_release (ff_hot)
     - 3.78 V, 2.55 us
     - 3.78 V, 2.66 us
     - at most 5.0 V, 5 us

Domain decoupling
~~~~~~~~~~~~~~~~~

The plan said that more decoupling on the rail eases every row. It does not. A larger capacitance slows the edge that the detector sees. With 330 pF the 5 V, 50 Ohm pulse rises at only 0.3 V/ns and the clamp never fires, so the rail charges to 5 V. With the first circuit the on-time at tt was 816 ns with 10 pF, 471 ns with 100 pF and 434 ns with 200 pF. We therefore specify the domain decoupling as 10 to 100 pF. The rows ontime_47p, ontime_100p and hbm_2kv_100p hold the benches inside and at the upper end of that range at every corner. With the settling one-shot the on-time no longer depends on the decoupling.

Start-up
~~~~~~~~

The powerup bench raises the supply from 0 to vdd in 1 us, 100 us and 10 ms at ff_hot, where leakage is highest, with every node starting at 0. In the run of CI on a clean clone of this release the peak BigFET current is 0.28 uA, 91 uA and 79 uA, against the 1 mA of the own row powerup_slow. The peaks of the two slow rises fall where the rail passes 0.74 and 0.72 V (0.57 to 0.66 V on the schematic, before the core was drawn). There the driver's logic has too little supply to hold the gate firmly at VSS, and the BigFET conducts weakly. Once the rail is up, the BigFET carries 32 nA at 1.98 V (powerup raw files of that run).

Run time
~~~~~~~~

One ngspice run on one thread, with the core extracted (``make bench-times`` after ``make check``), takes 70.0 s for hbm, 4.0 s for the powered zap, 17.4 s for pulse, 3.4 s for release, 1.8 s for ramp, 6.4 s for noise and 0.6 s for standby at tt, and 3.3 s for release at ss_cold. The plan budgets 20 s for pulse and ramp and 60 s for the others. hbm misses that by 10 s, because its 10 ps steps run over the whole 1.5 us on the extracted netlist. With 20 ps steps it takes 30 to 36 s, but reads the 2 kV peak 0.4 to 1% low at tt, ss_cold and ss_hot (exploratory runs of the same deck), so we keep 10 ps. The pulse deck's 50 ps steps cost a factor of six over the 1 ns steps it had. The whole ``signoff run signoff/misfire_guard.toml`` took 1216 s in the run of CI on a clean clone of this release, 44 s of it the two faults, and the trigger core's own run 23 s. ``make check`` took 1273 s there, and the whole of ``.ci/run`` 21 minutes, against the 30 minutes that CI aims at. The 60 bond-wire runs take about 8 s each on the schematic core and the vf-TLP runs a few seconds. The single-bench times above are from the first drawing and have not been rerun. Of the rows, the model bench takes longest: its block decks and its 10 us transistor pulse take about four minutes a corner on one thread, and it runs at seven corners.

Layout of the trigger core
--------------------------

The detector, the on-time control and the driver are drawn as one cell, ``trigger``, by layout/trigger.py. ``make layout`` runs it and writes build/gds/trigger.gds, and ``make signoff`` builds it first, so CI always checks a layout made from source. The BigFET stays a schematic. signoff/trigger.toml holds the drawn core to DRC, LVS and the locked row core_ontime, signoff/misfire_guard.toml simulates every row with the core extracted, and ``make layout-plot`` draws doc/trigger_layout.png from the GDS. This is the core's fourth drawing. It keeps the floorplan of the third and follows the new settling one-shot, in which C_settle hangs from ``drv`` onto its own node ``timer``. MSETTLE_LEAK is gone, and MTIMER, the inverter MSETTLE_P and MSETTLE_N that drives ``settle`` from ``timer``, and a second finger of MSET_SETTLE are new.

.. image:: trigger_layout.png

The core is drawn in two full-height columns inside one p-tap ring on VSS, with a column of spines between them. The left column holds the small devices in four rows, A of PMOS at the bottom and B, C and D of NMOS above it. Their met2 tracks lie in four bands, A below row A, D above row D, and B and C together between rows B and C. Right of the rows run the met1 spines, one vertical line for each net that more than one row uses. The long MREST and MTIMER stand upright under them, MTIMER above MREST, and R_det lies under the last two spines, with R_kick above it. The right column is the gate path, M2P at the bottom, MHOLD above it and the edge-kick follower MKICK on top. Its right edge faces the BigFET and carries the three pins. The MIM capacitors cover the whole core. C_hold lies over M2P, C_det and C_kick over MHOLD and MKICK, and the divider and C_settle over the rows and the spines.

Both resistors come from the kit's own generator (Magic's ``sky130::sky130_fd_pr__res_high_po_0p35_draw``, run in batch mode). R_det is one resistor of two legs, bent once at the top, so both heads lie at the bottom. Its ``x`` head on the left meets band A's ``x`` track, and its VSS head on the right lies under a VSS spine. The generator is given l = 19.52 um for the two legs, which Magic extracts as 35.01 um, the schematic's 35 um. R_kick is one straight leg of 3 um.

Gate path
~~~~~~~~~

M2P and MHOLD are drawn as short, wide rows, one above the other, M2P with 16 fingers of 12.5 um and MHOLD with 17 of 11.765 um. Every source and drain stripe carries two licon columns, two mcon columns, an li strip and a met1 strip 0.59 um wide, so the stripes sit 0.62 um apart between gates. The source stripes of each device lie under a met2 sheet, VDD over M2P and ``gate`` over MHOLD and MKICK, and each has two via1 columns along its whole length. The drain stripes of both devices run onto a met1 strap between the two rows. ``top`` leaves that strap on a single met1 line, across the li-only left side of M2P's ring to band B's ``top`` track, where MTOP_PD pulls it down at rest. Both sheets run out to the right edge under the pins.

Each device has a gate bar at both ends of its fingers, so no point of a finger is more than half its length from a contact. MHOLD's first bar lies on the strap side, where its drains cross it, which makes the diode, and its second bar lies at the far end, where its drains are carried on to join it. M2P's first bar lies on the far side. Its second bar lies on the strap side under the crossing drains, so its li is strapped on met1 only in the 0.73 um pieces between two drains. A met1 line down the left edge of the diffusion, in 0.4 um kept free there for it, joins the two bars, and ``drv`` leaves that line on met1 to band A's ``drv`` track.

MKICK (80/0.15, drawn as 17 fingers of 4.705 um with two contact columns a stripe) lies above MHOLD in a p-tap ring that shares MHOLD's top side. Its source stripes lie under the ``gate`` sheet, and its drains cross the top side of its ring onto a met1 strap. That strap reaches VDD through 41 via1s, a met2 strap and 25 via2s into C_kick's VDD plate, which lies over MKICK and shares one met3 plate with C_det. The plate reaches C_hold's VDD top plate through a row of 23 via3s and a met4 link 9.4 um wide, and C_hold's plate lands on the VDD pin. MKICK's gate bar lies on the side facing MHOLD and runs left on met1, across its ring, onto R_kick's lower head, where a via stack meets the met4 strap from C_kick's ``kick`` plate.

The fourth drawing moves the gate path 1.01 um to the right, because the rows and the spines are wider, and leaves it otherwise as it was. On the GDS every shape of the gate path, its capacitors and its pins is the third drawing's shifted by 1.01 um, with a few exceptions that leave the path's counts as they were. The via2 columns under the pins and three mcons on M2P's second gate bar sit 5 nm off that shift in the same numbers, and the ``top`` exit and C_det's ``x`` landing follow band B's tracks, which lie 0.08 um lower. The count below and the resistance extracted by ``make rc-core`` were therefore not redone.

We count the path from the drawn layout with the kit's contact resistance (Magic's technology file, extraction section), terminal by terminal. A stripe of M2P holds 72 licons and 68 mcons, and each of its source stripes 76 via1s. A stripe of MHOLD holds 68 licons and 64 mcons, and each of its source stripes 72 via1s. Every stripe but the two end ones serves two fingers, so a terminal counts as half its fingers in stripes in parallel, 8 for M2P and 8.5 for MHOLD. Along a drain stripe the current gathers over the whole finger and leaves at one end, which counts as a third of the stripe's met1.

.. list-table:: Gate path resistance, counted from the drawn layout
   :header-rows: 1

   * - Part
     - Counted
     - Ohm
   * - VDD pin to the VDD sheet
     - 68 via2
     - 0.05
   * - VDD sheet
     - about 4.4 um of met2 15.6 um wide, from the pin to the stripes spread over 12.8 um
     - 0.04
   * - M2P source
     - via1, mcon and p+ licon of eight stripes (585 Ohm / 72 licons / 8)
     - 1.04
   * - M2P drain
     - p+ licon, mcon, 12.5 um of met1 0.59 um wide at a third, and 0.6 um on to the strap, eight stripes
     - 1.16
   * - strap
     - 1.4 um of met1 13 um wide
     - 0.01
   * - MHOLD drain
     - n+ licon (185 Ohm / 68 / 8.5), mcon and 11.8 um of met1 at a third
     - 0.44
   * - MHOLD source
     - n+ licon, mcon and via1 of 8.5 stripes
     - 0.34
   * - gate sheet
     - about 5.1 um of met2 11.9 um wide, from the stripes to the pin
     - 0.05
   * - gate sheet to the gate pin
     - 88 via2
     - 0.04
   * - VDD pin to gate pin
     -
     - 3.17

The budget is 5 Ohm, and the p+ licons of M2P's two terminals take 2.03 Ohm of the count. With one licon column they alone would give 4.1 Ohm. ``make rc-core`` extracts the core with resistance (a copy of signoff/misfire_guard.toml with ``parasitics = "rc"`` on the core, in build/rc-core/) and reduces the extracted network between the pins and the device terminals with layout/path_resistance.py, with an equal current in every finger. On the third drawing it gave 1.39 Ohm from the VDD pin to M2P's sources, 2.20 Ohm from M2P's drains to MHOLD's drains and 0.61 Ohm from MHOLD's sources to the gate pin, 4.20 Ohm in all. The second drawing, with MHOLD as 16 fingers of 12.5 um, gave 4.59 Ohm, and the core as first drawn 60 Ohm. The extraction also charges the source and drain diffusion as a sheet (197 Ohm a square of p+, 120 Ohm of n+), which the count leaves out because the transistor model carries its own source and drain resistance. The extraction is therefore the upper of the two figures.

.. list-table:: 2 and 4 kV HBM peak at tt with 10 pF, extracted core, V
   :header-rows: 1

   * - Zap
     - Capacitance only (``signoff sim``), third and fourth drawing
     - With resistance, third drawing, run to 40 ns
     - With resistance, second drawing, run to 40 ns
   * - 2 kV
     - 2.868
     - 2.859
     - 2.860
   * - 4 kV
     - 3.665
     - 3.652
     - 3.655

The capacitance-only column is ``signoff sim signoff/misfire_guard.toml hbm --corner tt --at cdomain=10p --at vzap=2000,4000``, which gives the same peaks to the millivolt on the third drawing and on the fourth. The resistance columns run the same command on the configuration that ``make rc-core`` writes, with the hbm deck's transient cut to 40 ns. On the resistive netlist the whole 1.5 us takes more than 20 minutes a run, and the runs of ``make rc-core`` itself on the third drawing were stopped unfinished after 20.5 minutes. The two 40 ns runs took 79 s together on two jobs. Every peak falls 13.1 ns into the zap, at the peak of the zap current. With resistance the highest rail in the first 2 ns is 2.82 V at 0.53 ns at 2 kV and 2.99 V at 0.40 ns at 4 kV, against 2.71 V and 2.92 V with capacitance only (on both drawings), so the path's resistance shows at the onset and not at the peak.

Rings
~~~~~

Every well and substrate region sits inside its own tap ring of 0.17 um tap with licons and li all round, 0.34 um from the diffusion it guards and 0.3 um past a gate bar. Where nothing crosses a ring on met1, the ring also carries mcons under a met1 strip 0.29 um wide, so that via1s can land on it. R_det and R_kick are drawn without the generator's guard ring.

.. list-table:: Tap rings
   :header-rows: 1

   * - Ring
     - Tap and net
     - met1 on
     - Tied to
   * - outer, around the core
     - p+, VSS
     - all four sides
     - the VSS spines, which run down onto it, and the VSS pin
   * - M2P, in its n-well
     - n+, VDD
     - bottom and right
     - the VDD sheet above it, through a via1 row on each of those sides
   * - MHOLD
     - p+, VSS
     - left, right and top
     - the outer ring on the right, by six met1 bars under the gate sheet
   * - MKICK, sharing MHOLD's top side
     - p+, VSS
     - right
     - the outer ring on the right, by the same bars
   * - row A, in its n-well
     - n+, VDD
     - the tap side and the right end
     - the VDD spine, by two via1s and a met2 strap
   * - rows B, C and D, each
     - p+, VSS
     - the tap side and the right end
     - the first VSS spine, by two via1s and a met2 strap
   * - MREST, in its n-well
     - n+, VDD
     - none (the spines cross it)
     - the VDD spine that crosses it, by an mcon at each end
   * - MTIMER, in its n-well above MREST's
     - n+, VDD
     - none (the spines cross it)
     - the VDD spine that crosses it, by an mcon at each end

MREST's and MTIMER's rings face each other 0.31 um apart, and one n implant spans the gap, as one p implant spans the gap between rows C and D. On the GDS no diffusion is more than 7.0 um from a tap, the middle of M2P's fingers being the farthest. The ring sides that columns or gate exits cross carry li only, so on a row's track side the ring is contacted but not strapped.

Pins
~~~~

The pins lie on the right edge, which must face the BigFET. They are met3, labelled and drawn as pins in the top cell, and keep 1.4 um from C_hold's capm and 1.2 um from its plate, as capm.11 and capm.2b ask. A met4 strap of the macro reaches VDD or VSS with via3s, and a met3 gate trunk joins the gate pin directly.

.. list-table:: Pins, on the right edge from bottom to top
   :header-rows: 1

   * - Pin
     - Size (um)
     - Under it
   * - VSS
     - 1.2 x 1.78
     - the outer ring, through a met2 pad with 4 via1s and 3 via2s
   * - VDD
     - 1.2 x 13.72
     - the VDD sheet, through 68 via2s; C_hold's VDD plate lands on it with 66 via3s
   * - gate
     - 1.2 x 17.73
     - the gate sheet, through 88 via2s

The VDD sheet stops short of the VSS pin's pad at the bottom right and reaches the edge above it.

Quiet nets
~~~~~~~~~~

``x``, ``hold_n`` and ``bias`` are high-impedance during the on-time, and ``x`` also in standby. ``timer`` is the one-shot's high-impedance node, pulled up only by MTIMER, a 0.42/5 lvt PMOS. The spines run, from left to right, ``gate``, ``held``, ``settle``, VDD, ``timer``, VSS, ``bias``, VSS, ``hold_n``, VSS, ``on``, ``trig`` and ``drv``, and then two VSS spines over R_det. ``gate`` and ``held`` come first, so that their band A tracks stop short of C_top. ``x`` has no spine. It runs on the ``x`` tracks of bands A and B, which the jumper between MP1's and MN1's gate bars joins (see ``trig_n`` below). Each spine and track of ``x``, ``hold_n`` and ``bias`` runs between two VSS spines or tracks, and ``bias`` sees no VDD wiring beside it. The tracks of each band are listed from the row outwards in BANDS, with the shielded nets between VSS slots. A VSS track beside a quiet one is drawn as far as that track runs, and a VSS spine beside a quiet spine as far as that spine.

``timer`` always lies between ``settle`` and a supply, next to the VDD track in band A, next to a VSS track in band B and between the VDD and VSS spines. Band C has no track for either net. MSETTLE_N, the first device of row C, takes both from the two outermost tracks of band B, and its gate exit and drain column cross band C on met1 to reach them (the table ACROSS in layout/trigger.py). Its source lands on band C's VSS track. C_settle's bottom plate drops onto band B's ``timer`` track, and its top plate lands on band C's ``drv`` track. For that landing ``drv`` and ``trig`` have changed places in band C, so that ``drv`` lies within C_settle's height.

R_det stands between MREST's ring (n+, VDD) on its left and the rings of M2P (n+, VDD) and MHOLD (p+, VSS) on its right. The ``drv`` spine runs along its ``x`` leg, 0.155 um from the poly, and the extraction finds 0.05 fF from ``x`` to ``drv`` in all. ``kick`` has no track. R_kick stands above R_det, left of the gate path, and MKICK's gate bar reaches its lower head across MKICK's ring. C_kick's ``kick`` plate lies over its own VDD plate, which covers no met3 of another net. C_hold's ``hold_n`` plate lies over the VDD sheet of M2P, which carries no switching net. C_det's VDD plate reaches under the met4 strap from its ``x`` plate to the ``x`` landing, so that strap does not face the gate sheet.

The table below sums the wiring capacitors of the extracted fourth drawing (``signoff extract signoff/trigger.toml trigger``) by the other net and leaves out couplings under 0.1 fF. The largest coupling of ``x`` to a switching net is 0.34 fF, to ``timer``, and of ``hold_n`` 0.89 fF, to ``trig``. ``kick`` carries 4.1 fF to ``gate``, mostly where MKICK's gate bar runs under the ``gate`` sheet. ``timer`` carries 2.9 fF to ``drv``, which lies in parallel with C_settle and only adds to the kick, and 2.7 fF to ``settle``, the output of its own inverter, which runs beside it. Its other couplings are 0.6 fF or less. ``settle`` is now driven by the inverter, so its 2.0 fF to ``held``, whose spine runs beside its own, and 1.4 fF to ``on``, beside it in band A, load a driven node.

.. list-table:: Extracted wiring on the quiet nets and the one-shot, fF
   :header-rows: 1

   * - Net
     - VDD
     - VSS
     - other nets
   * - ``hold_n``
     - 38.4
     - 18.3
     - 1.0 to ``bias``, 0.9 to ``trig``, 0.5 each to ``settle`` and ``on``, 0.4 to ``drv``, 0.3 to ``timer``, 0.2 each to ``top``, ``gate`` and ``x``
   * - ``bias``
     - 5.2
     - 29.0
     - 1.0 to ``hold_n``, 0.4 to ``drv``, 0.3 each to ``x`` and ``settle``, 0.2 each to ``on`` and ``trig``, 0.1 each to ``gate`` and ``top``
   * - ``x``
     - 6.9
     - 12.9
     - 0.5 to ``kick``, 0.3 each to ``timer`` and ``bias``, 0.2 each to ``gate``, ``trig_n`` and ``hold_n``, 0.1 to ``settle``
   * - ``timer``
     - 3.6
     - 7.5
     - 2.9 to ``drv`` (beside C_settle, by design), 2.7 to ``settle``, 0.6 to ``on``, 0.3 each to ``x``, ``hold_n`` and ``held``, 0.2 to ``trig``, 0.1 to ``gate``
   * - ``settle``
     - 2.4
     - 3.6
     - 2.7 to ``timer``, 2.0 to ``held``, 1.4 to ``on``, 0.5 to ``hold_n``, 0.3 each to ``top`` and ``bias``, 0.1 each to ``gate``, ``x`` and ``trig``
   * - ``kick``
     - 11.8
     - 5.8
     - 4.1 to ``gate``, 0.5 to ``x``, 0.3 to ``top``

Most of the 38 fF between ``hold_n`` and VDD lies between C_hold's plate and the VDD sheet below it, so it adds to C_hold's 380 fF and lengthens the on-time (see Results).

The node trig_n
~~~~~~~~~~~~~~~

``trig_n`` is pulled up only by MP1, a weak lvt device of 0.42/0.5, and its wiring to every net that stays low on a slow power-up must be lifted with the rail. It therefore stays inside the detector and has no spine or track. In row A, MP1's drain is joined on met1 to MP2's gate exit at the row's track-side edge, and in row B, MN1's drain to MN2's the same way. MP2's and MN2's gate bars face each other across the taps of rows A and B and are joined by a met2 jumper. Two more jumpers join MP1's and MN1's gate bars on ``x`` and MHELDP's and MTOP_PD's on ``drv``, the last sparing band B a ``drv`` track. MCLR stands ahead of MTOP_PD in row B, so that MTOP_PD's gate bar still lies under MHELDP's.

.. list-table:: Extracted wiring on ``trig_n``, fF (``signoff extract signoff/trigger.toml trigger``, fourth drawing)
   :header-rows: 1

   * - Other net
     - fF
   * - VDD
     - 1.23
   * - VSS
     - 1.73
   * - ``x``
     - 0.22
   * - ``trig``
     - 0.21
   * - ``hold_n``
     - 0.08
   * - ``drv``
     - 0.05
   * - ``bias``
     - 0.02
   * - ``timer``
     - 0.008
   * - ``on`` and ``settle``
     - 0.003 and 0.002
   * - all but VDD
     - 2.32

The 2.32 fF to nets other than VDD stay within the 3 fF that the drawing allows ``trig_n``. The second drawing, which ran ``trig_n`` on a spine and on tracks beside ``trig`` and ``on``, put 13.4 fF on it, 9.9 fF of that to nets that stay low on a ramp (4.0 fF to ``trig``, 3.2 fF to VSS and 2.7 fF to ``on``).

Divider
~~~~~~~

C_top and C_bot are sixteen 3 x 3 um units in a 4 x 4 array, one unit for each of the netlist's sixteen instances. The units sit at a pitch of 3.84 um, and 4.84 um and 4.5 um beside C_top's column and above its row, where the gap around C_top's island is wider. C_top takes the bottom right corner, next to C_hold, so its VDD plate joins C_hold's VDD plate on met4 across the gap and no VDD strap crosses the array. Its ``bias`` plate drops through a via2 onto band A's ``bias`` track, between two VSS tracks, and only the ``bias``, ``hold_n``, ``x`` and VSS tracks run under it. The fifteen C_bot units share one VSS met3 sheet with a hole around C_top, and their ``bias`` plates are joined by a tree of 0.6 um met4 straps, up each column and along C_top's row, because every strap over the sheet adds ``bias`` to VSS capacitance. The drawn ratio is 1:15 in area and perimeter, as in the schematic, and LVS merges the C_bot units.

The bias bench instantiates the trigger core itself, so signoff simulates the extracted divider. It holds ``hold_n`` low through 1 kOhm on the flattened node ``xtrigger.hold_n`` and steps the rail by 0.2 V. The wiring puts 5.2 fF from ``bias`` to VDD and 29.0 fF to VSS, against 5.2 fF and 28.0 fF on the third drawing. The extracted core reads k 0.40% higher than the schematic at tt, 0.16% at ss_cold and 0.13% at ff_hot.

.. list-table:: Share k of a 0.2 V rail step that reaches MREST's V_SG (bias bench, fourth drawing)
   :header-rows: 1

   * - Corner
     - Schematic (``signoff sim --schematic``)
     - Extracted core (``signoff sim``)
   * - tt
     - 0.81359
     - 0.81687
   * - ss_cold
     - 0.82986
     - 0.83117
   * - ff_hot
     - 0.83117
     - 0.83222

The runs are ``signoff sim signoff/misfire_guard.toml bias --corner tt,ss_cold,ff_hot -j 2 --samples 0``, with and without ``--schematic``. Both columns are on the present circuit, with MTIMER and the inverter in the one-shot.

Devices
~~~~~~~

.. list-table:: Drawn devices
   :header-rows: 1

   * - Place
     - Devices, left to right
   * - row A (PMOS)
     - MP1 lvt 0.42/0.5, MP2 6/0.15 as 4 fingers, MSP 2/0.15, M1P 2/0.15, MHELDP lvt 1/0.35, MSETTLE_P 1/0.15
   * - row B (NMOS)
     - MN1 2/0.15, MN2 1/0.15, MSN 1/0.15, MSET 10/0.15 as 3 fingers, MCLR 0.42/0.15, MTOP_PD 1/0.5, MSET_SETTLE 4/0.15 as 2 fingers, MCLR_SETTLE 0.42/0.15
   * - row C (NMOS)
     - MSETTLE_N 0.42/0.15, M1N and MFAST 8/0.15 as 3 fingers each, M2N 0.42/2, MHELDN 2/0.15, MDRAIN lvt 0.42/1
   * - row D (NMOS)
     - MOVER1 to MOVER4 1/0.15 as one chain, MBLEED lvt 10/0.5 as 3 fingers, MBLEED_ON lvt 40/0.15 as 12 fingers
   * - gate path, bottom to top
     - M2P 200/0.18 as 16 fingers of 12.5 um, MHOLD lvt 200/0.15 as 17 fingers of 11.765 um, MKICK 80/0.15 as 17 fingers of 4.705 um
   * - under the spines, bottom to top
     - MREST 0.42/20 and MTIMER lvt PMOS 0.42/5, upright, each in its own ring
   * - under the last two spines
     - R_det res_high_po 0.35 x 35 um, bent once
   * - above R_det
     - R_kick res_high_po 0.35 x 3 um, upright
   * - over the devices
     - C_hold 13 x 14.5 um, C_det 10 x 5 um, C_kick 10 x 10 um, C_settle 5 x 5 um, C_top and C_bot as a 4 x 4 array of 3 x 3 um units

A row is as tall as its widest finger. MP2 and MBLEED_ON are therefore drawn in more fingers than they need (1.5 um and 3.335 um wide), which lowers row A from 3.0 to 2.0 um and row D from 4.0 to 3.335 um and makes room for the three new tracks. The schematic writes M2P and MHOLD with nf=40 and MKICK with nf=16, the finger counts of the circuit's design, while the drawing has the counts above. LVS merges the fingers and compares the total width, so the two views match. Each finger's width is the total divided by the finger count, rounded to the 5 nm grid, so MKICK is drawn 79.985 um wide, MHOLD 200.005 um and MBLEED_ON 40.02 um, which LVS accepts.

MHELDP's source is the ``gate`` net in row A's VDD well. The four MOVER diodes share one diffusion in row D, and only VDD and ``gate`` leave it on tracks. Each gate meets the node on its left on li through a contact pad, the pads of MOVER1 and MOVER3 on the tap side and those of MOVER2 and MOVER4 on the track side, so two pads never face each other across a gate. ``bleed`` stays in row D's band, while ``held`` has a spine, because MHELDP in row A, MHELDN in row C and MBLEED_ON in row D all use it. Rows C and D face each other with their taps 0.3 um apart, and one p implant spans the gap (psdm.1).

MREST and MTIMER stand upright under the spines, MREST under the ``hold_n`` spine and MTIMER under the ``timer`` spine, and each terminal runs on li to its own spine inside the device's ring. MP1, MHELDP, MDRAIN, MBLEED and MBLEED_ON get an lvtn implant reaching 0.18 um past their gates, shared where two lvt devices stand side by side, MTIMER one reaching 0.18 um around its channel, and MHOLD one over its whole row. Magic keeps a regular gate 0.36 um from an lvt gate (lvtn.3a) and 0.415 um from the implant along its source and drain (lvtn.3b). The gates of two neighbouring devices lie 1.13 um apart, which leaves room for both.

Each bottom plate of C_hold, C_settle and C_top reaches a track of its net through a via2 0.2 um outside its capm, C_settle's on band B's ``timer`` track. The C_bot sheet drops onto a VSS spine off every capm, where no met2 crosses the spine column. Each top plate runs on met4 to a met3 landing at least 1.34 um from every capm, C_settle's on band C's ``drv`` track and C_det's on band B's ``x`` track. C_det's VDD plate is joined on met4 to C_hold's top plate below it. C_kick's top plate runs on met4 to the landing on R_kick's lower head, at least 1.2 um from its VDD plate, and its VDD plate continues C_det's. Magic keeps every capm 1.34 um from any met3 that is not its own plate (capm.11), and KLayout's deck keeps a bottom plate 1.2 um from other met3 (capm.2b), which set every gap between capacitors and the pins.

Results
~~~~~~~

The core measures 35.88 x 35.75 um, 1282.7 um2 with its rings. The third drawing measured 34.87 x 35.75 um (1246.6 um2), the second 39.62 x 39.74 um (1574 um2), and the first, before the release and edge-kick devices, 37.25 x 31.47 um (1172 um2). The gate path, with M2P, MHOLD, MKICK, their rings and MKICK's drain strap, sets the height and reaches the outer ring's inner edge at 35.455 um. The rows column with its four rows and 39 met2 tracks ends at 35.16 um, 0.3 um lower. Across, the rows take 13.3 um, the spines with MREST, MTIMER and R_det under them 7.1 um, and the gate path with the pins 15.5 um. Only the width grew over the third drawing, by 1.01 um. Row C, which now starts with MSETTLE_N, is the widest row and 0.67 um wider than the widest row before, and the ``timer`` spine adds 0.34 um. MSET_SETTLE's second finger makes row B 0.44 um wider, still short of row C.

To measure what the devices themselves take, the GDS (build/gds/trigger.gds) is read with gdstk and filled on its 5 nm grid. The tap rings with all they enclose, the n-wells, the implants of R_det and R_kick and the outer ring, counted from the cell edge to its inner edge, cover 905 um2, against 899 um2 measured the same way on the third drawing. Of the other 378 um2, 251 um2 lie in the rows column, where the 39 tracks take 17.9 um of its height, and the rest is spacing between wells and rings under the spines and beside the pins.

The goal of 1000 um2 in signoff/trigger.toml stays as it is, and the core does not meet it. It misses by 283 um2, 36 um2 more than the third drawing did. Drawing the tracks over the devices, a floorplan that has not been tried, would save at most the roughly 240 um2 that they take and would still leave the core above 1000 um2. signoff's goals check therefore reports the goal as missed, and it stands in signoff/pending.

``signoff run signoff/trigger.toml`` on the fourth drawing took 23 s in the run of CI on a clean clone of this release and ended SIGNOFF OPEN on the area goal alone. It found no DRC marker in the kit's KLayout deck or in Magic's full rules, matched LVS (53 devices and 3 ports) with MP1, MHELDP, MDRAIN, MBLEED, MBLEED_ON, MTIMER and MHOLD extracted as lvt devices, met core_ontime at every corner and caught the planted layout fault mim_via_on_top_track by LVS. That fault lands C_settle's bottom plate on the ``drv`` track, so ``drv`` and ``timer`` no longer match. The run extracted 516.4 fF of wiring, against 499.8 fF on the third drawing.

.. list-table:: On-time of the core bench (the pulse deck, 5 V / 50 Ohm, 10 pF), ns
   :header-rows: 1

   * - Corner
     - Extracted, fourth drawing (``signoff run signoff/trigger.toml``)
     - Extracted, third drawing (the same run then)
     - Schematic (``signoff sim signoff/trigger.toml core --schematic``)
   * - tt
     - 1362
     - 1358
     - 1151
   * - ss_cold
     - 1221
     - 1262
     - 1057
   * - ss_hot
     - 1418
     - 1418
     - 1194
   * - ff_hot
     - 1732
     - 1723
     - 1438
   * - ff_hot_lowrc
     - 1405
     - 1397
     - 1131

The extracted core holds the gate 15 to 24% longer than the schematic, part of it through ``hold_n``'s 38 fF to VDD. The schematic column is ``signoff sim signoff/trigger.toml core --schematic --corner tt,ss_cold,ss_hot,ff_hot,ff_hot_lowrc -j 2`` on the present circuit. The third drawing's column was measured on the earlier circuit (C_settle kicked by ``on``, MSETTLE_LEAK and MSET_SETTLE at 2 um), so the change of -3.3 to +0.6% between the two extracted columns is not the layout's alone. The clamp's whole run, ``signoff run signoff/misfire_guard.toml``, is reported in the next part, which names the drawing it ran on.

Magic extracts R_det under the kit's fixed-width name, sky130_fd_pr__res_high_po_0p35 (l = 35.01), while the schematic uses sky130_fd_pr__res_high_po with w = 0.35 and l = 35. In the model set that signoff simulates both give 35.8 kOhm at tt (an ngspice operating point with the includes of signoff's tt deck), and signoff's LVS matches them.

The whole clamp with the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff/misfire_guard.toml lists the leaf cells ``trigger``, with its layout, and ``bigfet``. The benches include cells/clamp.spice, so every row simulates the extracted core driving the schematic BigFET through the 5 Ohm, 200 fF gate bus and the 0.1 Ohm rail buses. The detect bench instantiates the schematic blocks itself and includes their files, while the bias bench instantiates the core and so runs on its extracted netlist. signoff prints every figure as "on the schematic", because the BigFET has no layout. The last whole ``signoff run signoff/misfire_guard.toml``, the run of CI on a clean clone of this release on the core's fourth drawing, ended SIGNOFF PASS in 1216 s, 44 s of it the two faults. Every locked row and every row of the project's own was met at every corner and under mismatch, the new ontime_mc_cold_fast_rc included. The stretch rows vftlp_2a_goal and vftlp_1a miss their 4.0 V goal (4.58 and 4.04 V at ss_hot), and stand in signoff/pending with those figures. The planted fault driver_from_hold, which carries its slip into the layout script too, was caught by ontime at 5.7 ns (ff_hot_lowrc), and mrest_short_channel, MREST drawn 0.42/2 in both views, at 152 ns (ss_cold), where at least 400 ns is asked.

.. list-table:: Worst corner of each row, extracted core (run of CI on a clean clone of this release)
   :header-rows: 1

   * - Row
     - Worst
     - Where
     - Limit
   * - hbm_2kv, hbm_2kv_100p
     - 3.02 V, 3.02 V
     - ss_hot
     - at most 5.0 V
   * - hbm_2kv_tt
     - 2.87 V
     - tt
     - at most 5.0 V
   * - hbm_4kv (stretch)
     - 3.94 V
     - ss_hot
     - at most 6.0 V
   * - hbm_2kv_hold
     - 1.27 V
     - ss_cold
     - at most 5.0 V
   * - ontime, ontime_47p, ontime_100p
     - 1220.7, 1220.5, 1220.3 ns
     - ss_cold
     - at least 400 ns
   * - ontime_cold_fast_rc
     - 992 ns
     - ss, -40 C, low R and C, 10 pF
     - at least 400 ns
   * - ontime_mc_cold_fast_rc (30 samples)
     - 961 ns
     - ss, -40 C, low R and C, 100 pF
     - at least 400 ns
   * - ontime_mc (30 samples)
     - 1316 ns
     - tt
     - at least 400 ns
   * - ontime_mc_short (30 samples)
     - 1182 ns
     - ss_cold
     - at least 400 ns
   * - release, release_low
     - 3.30 us, 4.11 us
     - ff_hot
     - at most 5 us
   * - release_mc_long (30 samples)
     - 3.40 us
     - ff_hot
     - at most 5 us
   * - ramp, ramp_mc (30 samples at tt)
     - 70.7 uA, 10.6 uA
     - ff_hot, tt
     - at most 1 mA
   * - ramp_mc_fast (30 samples at each fast corner)
     - 71.8 uA
     - ff_hot
     - at most 1 mA
   * - noise
     - 0.34 uA
     - ff_hot
     - at most 5 mA
   * - standby
     - 3.8 nA
     - tt
     - at most 300 nA
   * - standby_hot (stretch)
     - 548 nA
     - ff_hot
     - at most 2000 nA
   * - detect_fires, detect_rests
     - 0.91 V, 0.23 V
     - ss_cold, ss_hot
     - at least 0.1 V
   * - detect_fires_cold_fast_rc
     - 0.91 V
     - ss, -40 C, low R and C
     - at least 0.1 V
   * - slope_rests (0.13 V/ns)
     - 84.4 uA
     - ff_hot
     - at most 1 mA
   * - slope_fires (0.385 V/ns)
     - 206 mA
     - ss_cold
     - at least 100 mA
   * - slope_fires_cold_fast_rc (0.385 V/ns)
     - 208 mA
     - ss, -40 C, low R and C
     - at least 100 mA
   * - slope_fires_mc (0.5 V/ns, 30 samples)
     - 206 mA
     - ss, -40 C, low R and C
     - at least 100 mA
   * - holding_high, holding_low
     - 1.66 V, 1.27 V
     - ss_cold, ff_hot
     - at most 1.7 V, at least 1.2 V
   * - holding_overshoot, holding_settle
     - 87.3%, 3.28 ns
     - ss_hot
     - at most 100%, at most 10 ns
   * - bias_k
     - 0.831
     - ss_cold
     - at least 0.7
   * - powered_zap_peak, powered_zap_release
     - 4.09 V, 3.12 us
     - ff_hot_lowrc, ff_hot
     - at most 5.0 V, at most 5 us
   * - powerup_slow
     - 91 uA
     - ff_hot, 100 us
     - at most 1 mA
   * - bondwire_release
     - 1.39 us
     - ss_cold, 100 pF, 10 nH
     - at most 5 us
   * - bondwire_zap_peak, bondwire_zap_release
     - 4.12 V, 1.63 us
     - ff_hot_lowrc, 10 pF, 10 nH; ss_cold, 10 pF, 10 nH
     - at most 5.0 V, at most 5 us
   * - vftlp_2a; vftlp_2a_goal and vftlp_1a (stretch)
     - 4.58 V; 4.58 and 4.04 V
     - ss_hot
     - at most 5.0 V; at most 4.0 V
   * - model_ontime, model_ontime_100p
     - 1.14%, 1.10%
     - ss_cold
     - at most 15%

The detect rows run on the schematic blocks, and bias_k on the extracted core. With C_hold at 380 fF, the slow release and the fourth drawing, the release at ff_hot is 3.30 us, and 3.40 us at worst over 30 mismatch samples, a factor of 1.47 below 5 us. On the 1.62 V step it is 4.11 us, a factor of only 1.22, which is the tightest margin of the window at the locked corners (the crossings reach 4.98 us, see Design failures). The shortest on-time under mismatch at a locked corner, 1182 ns at ss_cold, is a factor of 3.0 above 400 ns, and at the cold, fast-RC crossing with 100 pF it is 961 ns. The 20 ns ramp draws 71 uA at ff_hot and 72 uA at worst over 30 mismatch samples at each of the two fast corners (row ramp_mc_fast), a factor of 14 under 1 mA, where the run before the re-centred detector read 157 uA at ff_hot (Design review, C1 and D1). A linear 0.13 V/ns ramp, the slope the datasheet asks a power-up to stay under, draws at most 85 uA, and 0.385 V/ns ramps fire the clamp at every corner and at the cold, fast-RC crossing with 206 to 256 mA in the BigFET, as 0.5 V/ns ramps do in all 30 mismatch samples at that crossing.

The fourth drawing's one-shot costs some leakage. Against the third drawing's run, standby rose from 3.1 to 3.8 nA at tt and from 473 to 548 nA at ff_hot, and the slow power-up's peak at ff_hot from 81 uA (10 ms) to 91 uA (100 us). The wider MSET_SETTLE leaks from ``hold_n``, and the inverter's PMOS from the rail into ``settle``, so ``hold_n`` lags a slow rail for longer before MREST takes it up. The on-time at ss_cold fell from 1262 to 1221 ns and the model's on-time error from 3.71 to 1.14%, and every other row moved by 3% or less.

Adding a device
~~~~~~~~~~~~~~~

The device table at the top of layout/trigger.py lists every transistor with the netlist's w and l, the number of fingers it is drawn with, its drain, gate and source nets, and its row. A new transistor is one more line in that table and in its cell's SPICE file. A small device goes into row A (PMOS) or row B or C (NMOS). The script places each row's devices left to right in the order of the table and connects each terminal to its net's slot in the row's band. A net that a band does not list yet needs a slot in BANDS, between two VSS slots if it is quiet, and a net that more than one row uses needs a place in SPINES. Long, narrow devices are listed in UPRIGHT with the spine they stand under. The capacitors' sizes come from CAPACITORS and the divider's from its constants, while their places are set in the script's main function relative to C_hold and the divider. The script stops with a message when a capacitor has no track of its net within reach, a quiet track would run under C_top's plate, or a drop onto a spine would cross another net's met2.

Row A is about 2.6 um shorter than row C, so one or two small PMOS fit there without widening the core. Row C is the longest row, and every micrometre added to it widens the core by 1 um, about 36 um2, while rows B and D end within 0.23 um of it. Diodes in series go into CHAIN, which draws them on one diffusion with only the end nodes on tracks. A wide device belongs in the gate path's column, drawn by draw_power like M2P, MHOLD and MKICK with two contact columns a stripe. The script places one device in each of rows P, N and K, so a further wide device needs its place and its gate wiring added to the main function, and a new sheet if its source is on another net. Resistors are listed in RESISTORS and drawn by the kit's generator, and their places are set in the main function too.

Clamp model
-----------

The model in model/ predicts the on-time at the holding voltage, the HBM peak, and the response of the detector and the BigFET gate to supply ramps and rail noise. It takes no circuit value from a table typed in. The model bench (``model/bench.py``, the bench model of signoff/misfire_guard.toml) runs eight small block decks through signoff's header and netlist at the corner, so the trigger core is the extracted one, reads their raw files, fits the model, and then runs its own 10 us, 5 V / 50 Ohm pulse on the whole clamp to compare.

.. list-table:: Block decks of the model bench (model/blocks/)
   :header-rows: 1

   * - Deck
     - Set-up
     - What the model takes from it
   * - restore
     - core on a held rail of 1.1 to 2.0 V, ``hold_n`` and ``bias`` forced, DC
     - net current into ``hold_n`` (MREST less the leakage of MSET and the one-shot) and into ``bias`` (MCLR), against rail, ``bias`` and ``hold_n``
   * - charge
     - the same, with 0.1 V steps on ``hold_n``, ``bias`` and the rail
     - capacitance of ``hold_n`` against its level, of ``bias``, and the rail's coupling into each, so k = 1 − C_top/C_bias
   * - settle
     - core alone, rail stepped to 2 V in 1 ns and down to its held level, 400 ns recorded
     - time from the rise of ``on`` to the one-shot's release, and where ``hold_n`` and ``bias`` are left
   * - release
     - whole clamp behind 50 Ohm on sources of 2 to 13 V, ``hold_n`` forced and ramped at 0.25 mV/ns
     - the held rail against ``hold_n``, which gives the level where the release regenerates
   * - fall
     - the same clamp held, ``hold_n`` brought to the release level at MREST's rate there, then ``hold_n`` and ``bias`` let go
     - the time from the release level until the gate is below half the rail
   * - holding
     - whole clamp with ``hold_n`` forced low, rail swept to 4.5 V, DC
     - the clamp's held-on current against its rail
   * - detector
     - core with ``x`` forced, DC and 0.1 V steps
     - R_det's pull, the inverter's threshold, the capacitance of ``x`` and its coupling to the rail
   * - gate
     - idle clamp with the BigFET gate forced, DC and 20 mV steps, and the BigFET alone
     - the driver's pull on the idle gate, the gate's capacitance and coupling, the BigFET's drain current

A clamp fired on a source V_s behind R holds its rail at V_hold, where (V_s − V_hold)/R = I_clamp(V_hold). The one-shot then lets go of ``hold_n`` and ``bias`` after t_settle, and MREST charges ``hold_n``:

    C_n(v)·dv/dt = I_hold(V_hold, bias, v),    C_bias·d(bias)/dt = I_bias(V_hold, bias, v)

from the levels the one-shot left. If the rail was still at V_rel when the one-shot let go, ``bias`` starts (1 − k)·(V_hold − V_rel) higher, so MREST's V_SG is k·V_hold + (1 − k)·V_rel (review finding H3). With the one-shot, V_rel is V_hold on every bench we run. The on-time ends where the release regenerates. Once the rail rises with ``hold_n``, C_hold carries a share a = C_couple/C_n of that rise back onto ``hold_n``, so the model takes the level where a·dV_rail/d(hold_n) on the release deck's curve reaches one (0.76 V at ss_cold and at ff_hot). That level lies about 0.05 V above the sense inverter's own threshold, and the first model, which stopped at the inverter's threshold, was 6% short at ss_cold (Design failures).

The HBM peak comes from the tester's network (read from benches/hbm_network.spice) into the stray and domain capacitance and I_clamp(V), with the clamp on from the start. For a ramp or noise on the rail, ``x`` and the gate each follow the rail through their coupling and are pulled back by the circuit, C_x·dx/dt = C_cx·dV/dt + I_x(V, x) and C_g·dv_g/dt = C_cg·dV/dt + I_g(V, v_g), and the channel carries I_D(V, v_g). The detector's margin is judged only while the rail is inside the operating range, because below 1.62 V ``trig`` can pass half the rail without MSET being able to pull ``hold_n`` down.

The released gate does not stop at the release level. Stage 2's pull-up lets go, and the gate drains on a few tens of microamperes, so it takes another 10 to 45 ns to fall below half the rail (12.8 ns at tt and 26.5 ns at ss_cold on the 5 V pulse, schematic core). The fall deck lets the held clamp go at the model's own release level, with ``hold_n`` arriving at the rate MREST charges it there, and the model adds the measured fall to the on-time. The release deck ramps ``hold_n`` slowly in a transient rather than sweeping it in DC, because with the bleeder switched away a half-released driver can hold the gate up and the DC sweep jumped between two operating points (Design failures). ``make model`` on the extracted core of the fourth drawing gives an on-time error of 0.3 to 0.8% at ff_hot, 0.7 to 1.2% at tt and 0.9 to 1.1% at ss_cold over sources of 2.5 to 8 V, which hold the rail at 1.27 to 1.74 V. Before the fall and the slow ramp were added the model was 4.5 to 13.8% off on the same sources (schematic core). The model rows of the last whole run are under The whole clamp with the drawn core.

.. image:: model_ontime.png

In the run of CI on a clean clone of this release the model's 2 kV peak is within 0.01% of the transistors' at every corner (2.868 V at tt, 3.022 V at ss_hot). With the edge kick the transistors' peak falls 13.1 ns into the zap, at the zap current's peak, where the clamp is held on and the holding deck's current curve sets the rail; the rail's highest point in the first 3 ns is 0.04 to 0.40 V lower at tt, ss_cold, ss_hot and ff_hot (read from the hbm raw files of that run). Before the edge kick the transistors' peak was a spike about 0.5 ns into the zap, before the gate had risen, which a clamp that is on from the start cannot show, and the model read up to 7% under.

.. image:: model_hbm.png

The ramp and noise currents are subthreshold currents of the BigFET, exponential in a gate bump of a few hundred millivolts, and in the run of CI on a clean clone of this release the model reads the ramp current from 0.95 to 2.0 times the transistors' (twice at the fast corners) and the noise current 2.1 to 3.5 times low. The datasheet prints them beside the transistors', and no row holds them.

The planted fault mrest_short_channel moves the model with the circuit. ``signoff sim signoff/misfire_guard.toml model --corner ss_cold`` on a copy of the fourth drawing with the patch applied and the layout rebuilt gave a model on-time of 150 ns against 153 ns on the transistors (2.0%), where the clean design gives 1207 against 1221 ns in the run of CI on a clean clone of this release.

