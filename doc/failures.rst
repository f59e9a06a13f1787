===============
Design failures
===============

Each failure met while designing, with its cause, its fix and the run that showed it. Runs marked exploratory were ngspice runs of a bench at one or more corners, made while sizing, on an earlier version of the cells. Runs of the bench decks in benches/ name the ``signoff`` command. The first part covers the circuit at the typical corner, the second the holding output stage that closed the corners, the third the crossings run, the fourth the drawn trigger core, the fifth the clamp model, the sixth the repairs of the core's layout, the seventh the release behind a bond wire, the eighth the turn-on for very fast edges, the ninth the re-centring of the detector on the drawn core and the tenth the settling one-shot after a late detection.

Circuit at the typical corner
=============================

Plan's bias network leaves the restore PMOS off
-----------------------------------------------

Run: pulse bench at tt, exploratory, with C_top of 100 fF, no C_bot, and MCLR gated by ``hold_n``.

The gate stayed above half the rail for the whole 2 us pulse. From an unpowered start ``trig`` follows the rail from the first millivolt, so MSET holds ``hold_n`` low throughout. MCLR never conducts, ``bias`` rides up with the rail through C_top, and MREST saw 0.2 V of gate drive. Fix: a divider from kit MIM capacitors, C_top of 18 fF and C_bot of 162 fF, so MREST sees k·V_rail with k = 0.75.

Regular PMOS restore current is exponential in the rail
-------------------------------------------------------

Run: pulse, release and hbm benches at tt, exploratory, with ``bias`` at VSS and a regular pfet_01v8 of 0.42/1 um.

The pulse on-time was 1.67 us at a 0.91 V rail, but the release never finished within 8 us at a 0.80 V rail, and the 2 kV hold was only 20 ns, followed by a re-fire to 4.0 V. The 0.89 V threshold of the long regular PMOS puts it in subthreshold at the BigFET's on-voltage. Fix: pfet_01v8_lvt of 0.42/10 um (threshold 0.46 V at tt), which gives 816 ns and 1.75 us (``signoff sim``, tt).

Detector fires on the 20 ns ramp at ff_hot
------------------------------------------

Run: ramp bench at ff_hot, exploratory, with R_det 0.35 x 35 um (3.7 ns at tt).

The BigFET carried 525 mA. At ff_hot the passives are slow (x1.39) and the PMOS threshold is low (0.58 V), so the 0.1 V/ns ramp lagged by 0.52 V. Fix: R_det 0.35 x 28 um, 3.0 ns at tt. The last whole ``signoff run`` reads 5.5 uA at ff_hot.

HBM onset overshoot
-------------------

Run: hbm bench at tt through ``signoff sim`` on a copy of the cells with MFAST's gate grounded.

The rail peaked at 3.11 V in the first 0.5 ns and the gate let go after 246 ns. ``trig`` had to pass through MSET, ``hold_n`` and the sense inverter, and MSET lost to C_hold for the first 0.3 ns. Wider MSET, stage-1 and stage-2 devices changed the peak by less than 0.1 V in exploratory runs. Fix: MFAST, which lets ``trig`` pull the stage-2 PMOS gate down directly. The peak is 2.53 V at tt.

Release never ends at ss_cold
-----------------------------

Run: the whole ``signoff run``, release at ss_cold.

The gate is still high after 8 us. The clamp holds the rail at 0.83 V, and at -40 C the lvt MREST at 0.62 V of gate drive carries too little current. The release measure first failed the run here, because it had no recovery to judge. It now prints the record length as a lower bound (7.99 us), so the row shows its figure. Fixed by the holding output stage below, which keeps the rail at 1.25 to 1.65 V during the on-time. The release now reads 1.97 to 2.83 us over the corners.

Clamp lets go early during a 2 kV zap at ff_hot
-----------------------------------------------

Run: the whole ``signoff run``, hbm at ff_hot and ff_hot_lowrc.

The gate let go after about 290 ns with 280 to 290 V left on the tester's 100 pF. The rail peak stayed under 5 V only because the clamp fired again. Hot, fast MREST carried more current at the high HBM rail. Fixed by the holding stage and the re-centred on-time. Row hbm_2kv_hold now reads 0.93 to 2.11 V left.

On-time with 100 pF of decoupling at ff_hot_lowrc
-------------------------------------------------

Run: the whole ``signoff run``, pulse at ff_hot_lowrc with 100 pF.

The on-time was 383 ns against 400 ns. With the low-RC detector and a rail slowed by 100 pF, the detector fired late and briefly. Fixed by the settling one-shot below. The on-time no longer depends on the decoupling (1169 ns at worst with 10, 47 and 100 pF).

4 kV zap does not simulate at ss_hot
------------------------------------

Run: the whole ``signoff run``, hbm at ss_hot and 4 kV.

ngspice stopped with "timestep too small" at 7.9 ns, at the BigFET's source node. Gear integration ran for more than 10 minutes without finishing and was stopped. With the holding output stage in place the same deck, with no change of solver options or step, simulates at every corner, and the stretch row hbm_4kv reads 3.63 to 3.94 V. We did not look further into why the old circuit stalled the solver, so the deck has no guard against a relapse other than the row itself, which fails when a run does not finish.

Powered zap fires again late at ss_hot
--------------------------------------

Run: ``signoff sim signoff/misfire_guard.toml powered_zap`` at every corner, on the first circuit, before the holding output stage.

A 2 kV zap on a rail held at vdd behind 50 Ohm peaks at 6.08 V at ss_hot, against 5.0 V. The other corners peak at 3.67 to 4.00 V, and at every corner the gate is below 0.3 V with the rail back at its supply 0.91 to 2.09 us after the zap, so the clamp never latches.

In standby MCLR holds ``bias`` at VSS. When MSET pulls ``hold_n`` low at the zap, MREST therefore starts with the whole rail as gate drive (2.1 to 2.3 V at ss_hot, probed on an exploratory copy of the run) instead of k·V_rail. ``hold_n`` reaches the sense threshold, and the gate falls, 27 ns (tt), 37 ns (ss_cold) and 42 ns (ss_hot) into the zap, while the tester still drives about 1 A. The clamp then fires again on each rise of the rail. At ss_hot it fires at 48, 136 and 360 ns. Before the last re-fire the gate sags slowly on the weak stage-2 pull-down, the BigFET still carries part of the zap, and the rail climbs at about 0.24 V/ns on average. That is below the detector's firing slope at ss_hot, so ``trig`` stays under 0.5 V for about 15 ns, and the clamp fires only when the rail has passed 5.6 V.

The peak of this late re-fire moves with the simulator's tolerances. With ngspice's default reltol the same bench read 4.58 to 4.83 V, and exploratory runs in 10 ps and 0.1 ns steps with reltol=1e-4 read 6.00 and 6.09 V. The bench uses reltol=1e-4. Fixed by the holding stage and the settling one-shot, which grounds ``bias`` once the rail has settled. On the schematic of the holding stage the powered zap peaks at 3.75 to 3.89 V, and the gate is quiet 1.75 to 2.82 us after the zap (``signoff sim``, every corner).

Holding output stage
====================

The runs below were made while designing the holding stage. Unless marked, each ran the bench at every corner on a copy of the cells.

Holding stage with the restore PMOS of the typical-corner circuit
-----------------------------------------------------------------

Run: pulse and release, exploratory, with a 200 um nfet_01v8 diode in series with M2P, a 1/0.5 lvt bleeder, and the lvt 0.42/10 MREST with 150 fF.

The rail held at 1.43 to 1.66 V as planned, but the on-time fell to 113 to 176 ns, and the release to 0.23 to 0.34 us. At V_SG near 1.3 V the lvt MREST carries about 0.7 uA. Each time the gate let go during the 5 V pulse, the rail jumped towards 5 V and the detector fired again, so the clamp relaxed in a loop with a period of about 60 ns. Fix: a regular-threshold MREST and a larger C_hold, which gave 494 to 1126 ns on the pulse.

Gate barely above half the rail with a regular holding diode
------------------------------------------------------------

Run: pulse, exploratory, with the regular 200 um diode and a 10/0.5 bleeder.

At ss_cold the on-time read 1.5 ns. The gate sat at 0.887 V with the rail at 1.75 V, a ratio of 0.507, and a wiggle took it below half the rail. The diode's drop, with body effect, equals the BigFET's V_GS at the holding current, so the gate can only sit near half the rail. Fix: the holding diode is an nfet_01v8_lvt, whose drop is 0.58 to 0.76 V over the corners, and the gate now sits at 0.54 to 0.60 of the rail.

Settling after a late detection shortens the on-time
----------------------------------------------------

Run: pulse with 100 pF at ss_cold and ss_hot, exploratory, with rail, gate, hold_n, bias and trig saved.

With the 1/0.5 bleeder the gate was stranded at 1.2 V after the detector fired at a 2.0 V rail, so the rail dipped to 0.3 to 0.6 V and recovered over 40 ns. hold_n went to -0.6 V, where the junctions of MSET clamp it, and the recovery lifted it to +0.7 V. The on-time was 249 ns (ss_cold) and 103 ns (ss_hot). A 10/0.5 bleeder lets the gate follow the rail, so the dip shrank to 1.1 V for 2 ns, but hold_n still started at +0.22 V (283 ns at ss_cold), because MSET was on while the rail fell from 1.92 V to the holding level. This is review finding H1.

Two stretched set pulses failed:

- A weaker detector NMOS (0.42/4 and 0.42/8) kept ``trig`` high longer and gave 422 to 463 ns, but moved the detector's firing point, so the 20 ns ramp at ff_hot fired the clamp with 247 mA.
- A peak hold on ``trig`` through an NMOS follower did nothing. At ss_cold ``trig`` peaks at only 0.88 V, so the follower's output reached 0.2 V.

Fix: the settling one-shot, kicked by the rising edge of ``on`` through a 50 fF MIM, which holds hold_n at VSS for about 20 ns. With it alone the on-time at 100 pF rose to 410 ns at ss_cold against 695 ns at 10 pF. The remaining gap was MREST's V_SG, which with k = 0.75 still carried a quarter of the difference between the rail at detection and the holding level (review finding H3). A second device of the one-shot now also holds ``bias`` at VSS, so MREST starts from V_SG = V_hold. The on-time at ss_cold is then 451 ns with 10, 47 and 100 pF alike, before scaling.

Standby current at ff_hot
-------------------------

Run: ``signoff sim signoff/misfire_guard.toml standby`` with the holding stage, then an operating point of each large device alone at ff_hot.

standby_hot read 3.86 uA against the stretch limit of 2 uA. The BigFET leaks only 32 nA there. The current is the subthreshold leakage of the 200 um stage-2 PMOS, 3.5 uA in the kit's 0.15 um bin. The same device at 0.18 um leaks 16 nA and gives 81 to 88% of the drive. Fix: M2P at L = 0.18 um. standby_hot reads 381 nA and standby 1.8 nA, and the 2 kV peak moved by less than 0.05 V. The BigFET's length was not changed, because it is not where the current goes.

Crossings
=========

Crossings of the first circuit
------------------------------

Run: ``make crossings`` on the first circuit, before the holding output stage.

Besides the detector (below), the release at ss, -40 C, 1.98 V did not end within 8 us, ``hbm_2kv_hold`` missed at sf_hot, fs_cold, fs_hot and at ff, 85 C, 1.62 V (214 to 585 V left), the 4 kV zap peaked at 6.12 V at ss, -40 C, low R and C, and the powered zap there latched with the rail at 0.56 to 0.65 V and the gate at 0.83 V. The same run on the holding stage met every row at every crossing except the detector's.

Detector does not fire in the cold with fast passives
-----------------------------------------------------

Run: ``make crossings`` on the holding stage, and exploratory bisections of the ramp deck's slope at ten corners and crossings.

At ss and sf, -40 C, with low R and C, the 0.5 V/ns ramp left ``hold_n`` 0.26 to 0.28 V above the sense threshold, and the 5 V pulse never fired the clamp at 47 and 100 pF. The PMOS-input detector fires on the PMOS threshold, 0.99 V there, while the kit's resistor is at its smallest in the cold. The slope that fires it spread from 0.12 V/ns at ff_hot to 0.63 V/ns at this crossing, so no τ fits between 0.1 and 0.5 V/ns. Fix: a high-pass detector into an NMOS-input inverter and a buffer (0.14 to 0.39 V/ns). The crossing is kept as the rows detect_fires_cold_fast_rc and ontime_cold_fast_rc.

High-pass detector passes a slow supply to ``trig``
---------------------------------------------------

Run: powerup deck, exploratory, at ff_hot, fs_hot, ss_cold and sf_cold with 20 ns to 10 ms rises, on the first high-pass detector with a regular 0.42/1 PMOS in the inverter.

A 100 us rise at ff_hot drew 0.48 mA through the BigFET. While the rail passed 0.3 to 0.5 V, ``trig_n`` stayed near VSS, because the inverter's PMOS was below its threshold and the 2 um NMOS leaked more. The buffer then passed the rail to ``trig``, MSET set the clamp, and it held until the rail reached 0.95 V. A 1/0.5 PMOS, a 2/0.3 NMOS or a 3 um buffer NMOS changed the current by less than 20%. Fix: an lvt PMOS of 0.42/2 in the inverter, which holds ``trig_n`` at the rail from about 0.3 V. The same rise now draws 1.9 uA.

Smaller C_hold for the release at low supply
--------------------------------------------

Run: pulse, release at 1.98 and 1.62 V and hbm, exploratory, at the five corners and at ss, -40 C, low R and C, with C_hold of 360 fF instead of 420 fF.

One review found the release after a 1.62 V step at ff_hot at 3.49 us, past the plan's factor of 1.5 to 5 us. With 360 fF it fell to 3.00 us, and the pulse on-time stayed above 790 ns, but a 2 kV zap at the cold, fast-RC crossing then let go after 598 ns with 36 V left on the tester's capacitor. Not taken. C_hold stays at 420 fF, and the release at 1.62 V is held to the specification's 5 us by the own row release_low.

Drawn trigger core
==================

DRC markers in the first drawn core
-----------------------------------

Run: ``signoff run signoff/trigger.toml --only drc,lvs`` on the first complete layouts, three times.

LVS matched every time. In the first run, the tap strip's via pad came within 0.125 um of the first device's gate exit (m1.2 in KLayout, met1.2 in Magic). The end contacts of each tap strip sat 0.1 um from its ends, under the 0.12 um of licon.7. The poly contacts of the tallest NMOS came 0.23 um from the p-tap strip, under the 0.235 um of licon.9 with psdm.5a, because Magic counts a p-tap as P-diffusion. We moved the via pad to the far end of a longer strip, kept the contacts 0.12 um from the ends and the strip 0.28 um from the gate contacts. The second run found the longer strips 0.11 um from the last spine (m1.2, met1.2) and outside the n-well's 0.18 um enclosure of the n-tap (diff/tap.10). The rows now start 0.25 um further from the spines and the n-well reaches 0.2 um past the strip. The third run was clean in both decks.

HBM hold misses at tt once the wire loads are gone
--------------------------------------------------

Run: the whole ``signoff run signoff/misfire_guard.toml``, after the estimated wire loads of the drawn blocks were removed from their schematics.

With those 28 fF gone, the schematic's on-time on the pulse fell from 816 to 774 ns at tt, and during a 2 kV zap at tt the gate now lets go with 356 V left on the 100 pF, where 0.44 V was left before. ff_hot and ff_hot_lowrc miss as before (310 and 354 V), and ontime_100p reads 360 ns at ff_hot_lowrc. The 4 kV zap now simulates at ss_hot (5.47 V). This run was made on the first circuit, in parallel with the holding stage. The holding stage and the settling one-shot, designed on the schematic with the wire loads still in, met both rows at every corner, and the figures of the whole run with the extracted core are given in the design note.

Upright devices under the spines fail DRC
-----------------------------------------

Run: ``signoff run signoff/trigger.toml --only drc,lvs`` and ``--only drc`` on the redrawn core for the holding stage and the settling one-shot, before its capacitors were placed, three times.

MREST (0.42/20) and MSETTLE_LEAK (0.42/10) now stand upright under the spine column. In the first run their taps of 0.41 x 0.17 um were below the 0.0701 um2 that a tap needs (psd.10b, nsd.10b in Magic), and the li over their source contacts enclosed the licon by 0.08 um on one side only (li.5 in both decks, KLayout asking for two adjacent edges). MSETTLE_LEAK's tap came 0.155 um from MREST's gate strip (li.3) and its p implant 0.335 um from MREST's, where 0.38 um is needed (psdm.1), and the far end of MREST's 20 um diffusion lay more than 15 um from its one n-tap (LU.3). We made the taps 0.45 um wide, put a 0.33 um li pad on every contact, gave MREST a second n-tap at its drain end, and moved MSETTLE_LEAK under the bias spine, above MREST's gate strip. The second run found MSETTLE_LEAK beside the n-well end of row A (diff/tap.9, nwell.2a and nsdm.1), so it now starts above that well. The third run found no DRC marker in either deck.

Detector node shorted to VDD
----------------------------

Run: ``signoff run signoff/trigger.toml --only drc,lvs``, the same loop.

LVS failed, and the extracted netlist showed R_det with both ends on VDD. MP's gate track lies in row A at the bottom of the core, so the ``x`` spine ran down past R_det's lower head, which carried VDD. R_det now has ``x`` at its lower head and VDD at its upper head, which reaches the VDD spine on met2 above the rows. The next run found a via1 0.155 um long at that head (via.1a_b in KLayout), because the head's centre fell on half a grid step. The script now snaps it.

MIM clearances in Magic's rules
-------------------------------

Run: ``signoff run signoff/trigger.toml --only drc,lvs`` with the capacitors placed, three times.

The first run matched LVS, with the divider at the earlier 4.6 um pitch and C_top on a met3 plate inside the C_bot sheet. Magic found 65 places where a capm came within 1.34 um of met3 that was not its own bottom plate (capm.11), and both decks found C_top's plate 0.3 um from the sheet, where met3 wider than 3 um needs 0.4 um (m3.3cd, met3.3d). KLayout's deck keeps only the bottom plates 1.2 um apart, and in the earlier core no plate lay inside another. We moved the sheet 1.34 um from C_top's capm, widened the pitch to 4.8 um and kept 1.34 um between every capm and a neighbour's plate margin. In the second run LVS found C_hold's bottom plate open, because its via2 lay left of the ``hold_n`` spine, where no track reached, and Magic found that via2 of C_top's plate 0.12 um from the capm, where it counts the via's own enclosure against the 0.1 um of capm.8. Tracks now reach a drop on either side of their spine, the via2 sits 0.2 um from the capm, and the pitch is 4.84 um. The third run was clean in both decks and matched LVS.

Inner-net probe lost on the extracted core
------------------------------------------

Run: ``signoff sim signoff/misfire_guard.toml pulse --corner tt``, the first run with the core's layout key in the models configuration.

Every pulse run stopped with "no writable vector found". The deck saved ``v(xclamp.xtrigger.xontime.bias)``, and in the extracted core that net is ``xontime_bias``. signoff renames such a probe only where the deck itself instantiates the extracted cell, and our benches reach the core through the clamp subcircuit. ``bias`` is now a port of the on-time block, so it has the same name at the core's level in both views, and the deck saves ``v(xclamp.xtrigger.bias)``.

Detector inverter widens the core past its area goal
----------------------------------------------------

Run: layout/trigger.py on the device table of the high-pass detector, several times while drawing.

MP1 (lvt 0.42/2) takes 3 um of row A, with 0.6 um more on either side that the script then kept around every lvt device, and ``trig_n`` takes one more spine. Row A reached 31.8 um, which with the 34.2 um of the capacitor stack would have made the core about 1100 um2. We dropped the extra room around lvt devices, which Magic's lvtn rules do not need beside the 0.3 um gap between devices, and drew M2P as 25 fingers of 8 um instead of 32 of 6.25 um. Because ``x`` joined the quiet nets, rows A and B also needed two more tracks each. MSET, M1N and MFAST now have 4 fingers, which makes row B 2.5 um lower, and a quiet net needs a free track only beside a switching net, not beside a supply or another quiet net. The script then stopped with "no track of hold_n between y = 20.00 and 33.50 um". The lower row B had its ``hold_n`` track 0.9 um under C_hold, whose bottom plate drops onto it. Rows B and C now move up to the top of the capacitor stack. The next ``signoff run signoff/trigger.toml --only drc,lvs,goals`` was clean in both decks, matched LVS and measured 947 um2.

Driver fault no longer caught by the 2 kV peak
-----------------------------------------------

Run: the whole ``signoff run signoff/misfire_guard.toml`` on the redrawn core, then ``signoff sim signoff/misfire_guard.toml pulse hbm --corner tt`` on a patched copy, extracted and with ``--schematic``.

The planted fault driver_from_hold was aimed at hbm_2kv_tt, and the run failed because that row still passed. With the slip, the 2 kV peak at tt is 4.28 V with the core extracted and 4.17 V on the schematic, under the 5 V limit, where the slip gave 7.46 V with the earlier detector. The high-pass detector and its buffer keep ``trig`` up through the peak of the zap, so MFAST holds the gate on until the rail has been pulled down, and the slip shows only once ``trig`` falls. The on-time on the 5 V pulse then drops to 10.2 ns at tt. The fault is now aimed at the locked row ontime, which the next whole run caught at 7.4 ns (ss_hot). The fault and the design are unchanged.

HBM run over its CPU budget with the core extracted
---------------------------------------------------

Run: ``make bench-times`` after ``make check``, and the hbm deck at tt, ss_cold and ss_hot with 20 ps steps, exploratory.

One hbm run at tt takes 70 s on one thread with the extracted core, against the 60 s a run that the plan budgets. The deck keeps 10 ps steps over the whole 1.5 us, and the extracted netlist has about 170 elements. With 20 ps steps the run takes 30 to 36 s, but the 2 kV peak reads 0.4 to 1% low. Not fixed: we keep the accuracy, and the whole sign-off with its fault still takes 405 s.

Clamp model
===========

The model bench runs its block decks and its transistor pulse through ``signoff sim signoff/misfire_guard.toml model``. Each run below names the corners and the pulse sources (``--at vpulse``) that showed the failure.

Settling block does not fire on a low held rail
-----------------------------------------------

Run: the first settle block deck at ss_cold, exploratory, with the rail stepped from 0 to its held level in 1 ns.

The detector fired on every rail from 1.3 V up, but not at 1.1 and 1.2 V, where the step's slope and the inverter's supply were both too low. The one-shot's kick then reached only 0.56 V and the block gave no release time. A clamp that fires sees the rail pass well above its holding voltage before the BigFET pulls it down, so the block deck now steps the rail to 2 V in 1 ns and lets it fall to the held level 2 ns later.

Alias to an inner net leaves a floating node
--------------------------------------------

Run: ``signoff sim signoff/misfire_guard.toml model --corner ss_cold``.

The block decks reach the one-shot's node through a 0 V source from a top-level net, because Magic names it ``xontime_settle`` in the drawn core. The first runner added that source to every deck, and in the holding deck, which instantiates the clamp rather than the core, it tied a net to nothing. The operating point failed with a singular matrix at ``xcore.xontime_settle``. Each deck now lists the inner nets it uses, and only those are tied.

On-time ends above the sense inverter's threshold
-------------------------------------------------

Runs: ``signoff sim signoff/misfire_guard.toml model`` at every corner, then ``--corner ss_cold,ff_hot --at cdomain=10p --at vpulse=2.5,5`` for each of the three fixes below.

The first model ended the on-time where ``hold_n`` turns the sense inverter's output through half the rail. It was short at every corner, by 1.8% at ff_hot to 5.9% at ss_cold on the 5 V pulse, and by 8.2% at ss_cold on a 2.5 V source. The transistors showed ``hold_n`` passing that level 0.05 V before the gate fell, because the driver's first stage and the BigFET's gate must also switch. Taking the level where the core's unloaded gate output falls through half the rail failed at ss_cold, where that output does not switch at all on a 1.1 V rail, and made ff_hot worse (5.1% on 2.5 V). Taking it where the gate of the whole clamp on the pulse's source falls below half the rail overshot at ff_hot (15.3% on the 5 V pulse), because the release regenerates well before that. Once the rail starts to rise, C_hold lifts ``hold_n`` with it. The release deck now sweeps ``hold_n`` on the whole clamp behind 50 Ohm, and the on-time ends where the rail's slope against ``hold_n``, times C_hold's share of ``hold_n``'s capacitance, reaches one. The error is then 1.2 to 1.5% at ff_hot and 5.1 to 7.5% at ss_cold, where the slow driver still lets the gate fall about 20 ns late.


Release level read off a second operating point
-----------------------------------------------

Runs: ``signoff sim signoff/misfire_guard.toml model --corner tt,ss_cold,ff_hot --at cdomain=10p --at vpulse=2.5,3.5,5,8 --schematic``, before and after the slow release.

Once the slow release came in, the model was off by 4.5 to 13.8% on these sources at tt and ss_cold (and stopped at ff_hot, below), and the release deck's DC sweep of ``hold_n`` showed jumps of up to 0.145 V in the held rail at single points (tt, ss_cold, ff_hot). With the bleeder switched away, a half-released driver can hold the gate up, so the DC solution jumped to a second operating point with a lower rail. The spikes in the rail's slope put the release level 30 to 65 mV low. Fix: the release deck ramps ``hold_n`` in a transient at 0.25 mV/ns above 0.5 V, slower than MREST charges it at any release level we ran (0.27 to 1.40 mV/ns), and reads each row with its own coupling share. At tt on the 5 V pulse the release level moved from 0.700 to 0.765 V.

Gate coupling read as negative at ff_hot
----------------------------------------

Run: as above, at ff_hot and ff_hot_lowrc.

The bench stopped with the rail-to-gate capacitance at −60.7 fF, outside its range. At the gate deck's lowest step, a 0.5 V rail, ``hold_n`` rests at 0.17 V, the sense output is high, and stage 2 feeds the forced gate 13.2 uA, still settling (16.7 uA) 10 ns after the step, which the charge read as coupling. Fix: the lowest rail of the gate deck's steps is 0.4 V.

Released gate's slow fall left out
----------------------------------

Run: as above.

The slow release lets the gate take 10 to 45 ns past the release level to fall below half the rail (12.8 ns at tt and 26.5 ns at ss_cold on the 5 V pulse), and the model ended the on-time at the release level. Fix: a fall block deck lets the held clamp go at the model's own release level and rate and measures the fall, which the model adds to the on-time. With this and the release level above the error was at most 2.4% at tt, ss_cold and ff_hot on the 2.5 to 8 V sources with 10 pF, and at most 1.9% at ss_cold with 100 pF.

Trigger core layout repairs
===========================


The core was redrawn for its gate path resistance, tap rings, pins, divider and quiet nets. Every run below is ``signoff run signoff/trigger.toml --only drc,lvs`` on the redrawn core unless it names another.

Rings of the wrong tap and off-grid contacts
--------------------------------------------

Run: the first complete redrawn core.

LVS found VDD and ``gate`` shorted to VSS through the substrate, and Magic found n-wells without an n-tap (nwell.4) and PMOS more than 15 um from one (LU.3). The ring function took the device type where it needed the tap type, so every PMOS ring was a p-tap. KLayout found licons, vias and via2s 0.165 or 0.195 um wide (licon.1, via.1a, via2.1a) wherever an array's first centre fell on half a grid step, ring contacts meeting at the corners (licon.2, mcon.2, licon.7, li.5), and 583 met1 markers in Magic where rows B and C sent their columns into one shared band from both sides. C_hold's plate lay 0.28 um from the VDD pin (capm.2b asks 1.2 um, capm.11 1.34 um from the capm) and C_det's bottom margin 1.14 um from C_hold's capm. The ring now takes the tap type, array centres snap to the grid, ring contacts keep 0.2 um off the corners, rows B and C have a band each, the pins start 1.4 um past C_hold's plate and C_det moves up by its margin.

Gate path open and top shorted to VSS
-------------------------------------

Run: the same loop, second run.

LVS found M2P's gate alone on a net and ``top`` on VSS. The met1 that takes M2P's gate bar out to the ``drv`` track stopped 0.025 um short of the bar (m1.2 in KLayout), and the strap between M2P and MHOLD ran over the met1 of MHOLD's ring on its right side. The exit now overlaps the bar by 0.3 um and the strap ends 0.5 um inside the narrower of the two rows. The same run found R_det's p implant 0.16 um from the outer ring's and MSETTLE_LEAK's ring 0.05 um from it (psdm.1 asks 0.38 um), and MSETTLE_LEAK's gate contact 0.2 um from its own p-tap ring (licon.9 with psdm.5a asks 0.235 um). R_det and MSETTLE_LEAK moved away from the ring and the ring of MSETTLE_LEAK leaves 0.2 um more room at the gate contact. The third run was clean in both decks.

C_bot strap tree misses its via3s
---------------------------------

Run: the same loop, after the divider's straps became a tree and C_det's plate was widened under the ``x`` strap.

The strap onto C_top's plate enclosed its via3s by nothing (m4.3 in KLayout), and C_det's plate, now wider than 3 um, lay 0.3 um from the ``x`` landing, where wide met3 asks 0.4 um (met3.3d in Magic, m3.3cd in KLayout). The strap is now 0.8 um wide and the plate stops 0.4 um from the landing.

Bias bench loses its divider at ff_hot
--------------------------------------

Run: ``signoff sim signoff/misfire_guard.toml bias`` at ff_hot and ss_cold, with the core started inside its on-time by ``.ic`` on ``hold_n`` and ``bias``.

ss_cold read k = 0.828, but ff_hot read k = 1.000. Without the BigFET the core's rail stays at 1.98 V, MREST recharges C_hold in about 400 ns, and as ``hold_n`` rose MCLR grounded ``bias`` within 150 ns of the first step, before its level was read. The bench now holds ``hold_n`` low through 1 kOhm on the flattened node ``xtrigger.hold_n``, as the block bench did, and reads the same k on the schematic as the block bench (0.8300 and 0.8313).

MHOLD's ring tied only through the substrate
--------------------------------------------

Run: a reading of the layout against the ring table of the design note, after the first clean run.

MHOLD's p-tap ring had met1 on three sides but no metal path to VSS. LVS matched, because Magic joins every p-tap through the substrate, so no check could see it. Three met1 bridges under the gate sheet now join its right side to the outer ring.

Release and edge-kick devices: kick open and the diode chain on VSS
--------------------------------------------------------------------

Run: ``signoff extract signoff/trigger.toml trigger``, the first drawing with rows D and MKICK.

LVS found ``kick`` in two pieces and ``over1`` to ``over3`` on VSS. The via1 from MKICK's gate bar put its met2 0.005 um short of the met2 of the landing beside it, so C_kick's plate was alone on a net. The contact pads of MOVER2 and MOVER4 on the track side of the chain overlapped the li of row D's ring by 0.02 um. The landing now sits 0.3 um from the via1, and the chain's diffusion sits 0.6 um off the track-side edge of its row.

Release and edge-kick devices: implant gap and via3 enclosure
-------------------------------------------------------------

Run: ``signoff run signoff/trigger.toml --only drc``, after LVS matched.

KLayout found 0.05 um between the p implants of the rings of rows C and D, whose taps face each other 0.3 um apart (psdm.1 asks 0.38 um), and the widened met4 link from C_hold's plate to C_det's enclosing its end via3s by nothing (m4.3 in KLayout, met4.3 in Magic). One p implant now spans the gap between the two taps, and the link reaches 0.2 um past its outer via3s. The next run was clean in both decks.

Gate path resistance up after the second gate bar
-------------------------------------------------

Run: ``make rc-core``, path resistance only (its HBM runs were stopped).

With M2P's second gate bar on the strap side, the ring moved 0.45 um away from the diffusion and the strap was started past the ring, so M2P's drains overlapped it by 0.1 um. layout/path_resistance.py gave 3.73 Ohm from M2P's drains to MHOLD's and 5.67 Ohm from pin to pin, over the 5 Ohm budget. The strap now starts 0.17 um past the bar's met1 pieces and overlaps the drains by 0.45 um, and the path is 2.65 and 4.59 Ohm.

Core over its area budget
-------------------------

Runs: ``signoff run signoff/trigger.toml`` on the ringed core of the layout repairs and on the core with the release and edge-kick devices.

The ringed core measured 37.25 x 31.47 um, 1172 um2, and the core with the new devices 39.62 x 39.74 um, 1574 um2, against the 1000 um2 goal of the first plan and the 1200 um2 of its fourth revision. The devices and MIM plates alone take about 1090 um2 before any ring or gap, the stacked gate path 466 um2 of it, so 1000 um2 cannot be reached with rings. The second drawing added MKICK (80 um), MBLEED_ON (40 um), C_kick (100 um2 of MIM, over MKICK) and a fourth NMOS row. Not fixed: the goal stands in signoff/pending with its figure. Two drawn attempts are recorded here, not three. Narrower MKICK and MBLEED_ON are the next attempt (60 um of MKICK costs about 0.06 V of vf-TLP peak at ss_hot on the schematic core).

vf-TLP stalls at ss_hot on the extracted core
---------------------------------------------

Run: ``signoff sim signoff/misfire_guard.toml vftlp --corner tt,ss_hot --at vtlp=100`` on the core with the release and edge-kick devices drawn.

The tt run finished in 3 s with a 4.21 V peak. The ss_hot run, 5.5 ns at steps of at most 2 ps, was still running after 15 minutes and was stopped, where the schematic core takes about 2 s. The cause is not known yet. It is the same corner at which 1 ps steps stopped with "timestep too small" on the schematic core (Very fast edges). The first whole run of CI on this core stalled the same way at 2 A at ss_hot, ff_hot and ff_hot_lowrc, and was stopped after 20 minutes. Exploratory copies of the deck at ss_hot, each through ``signoff sim`` with a 4 minute limit, all finished with Gear integration, with looser tolerances (reltol 1e-3) and with 5 ps steps, and read the peak as 4.571 to 4.574 V. Gear with 2 ps then stalled at ff_hot, while 5 ps steps ran ff_hot, ff_hot_lowrc and tt at both levels in 5 s. Fix: the deck takes steps of at most 5 ps.

Release behind a bond wire
==========================

The runs below were made while repairing the release on a powered rail behind a bond wire (review finding B1). Each ran ``signoff sim --schematic`` on the schematic core, either on the project's cells or, where marked exploratory, on a copy of the cells with one change. The bondwire bench feeds the clamp from vdd through 0.2 Ohm and a bond wire of 1, 5 or 10 nH, with 10 or 100 pF on the rail, and kicks it once with 0.5 A for 2 ns.

Clamp never lets go behind a bond wire
--------------------------------------

Run: bondwire at every corner, 1, 5 and 10 nH, 10 and 100 pF, on the circuit before this repair.

10 of the 30 cases were still held 9 us after the kick: 5 and 10 nH at ff_hot and ff_hot_lowrc with either decoupling, and 10 nH at tt with either. They fired again up to 56 times, and the rail reached 2.85 to 3.01 V after the releases. At the end of an on-time the bleeder and the 1/0.5 stage-2 pull-down drain about 1 mA from the gate, so the BigFET's 0.2 to 0.44 A falls within a few ns. At tt with 10 nH the gate fell by only 50 mV, the BigFET's current by 30 mA, and the rail still rose by 0.45 V in 2 ns and fired the detector. A 2 kV zap on the same rail (bondwire_zap) never let go in the same 10 cases. Fixed by the slow release of the sections below.

Bleeder switched by ``on`` stalls the release
---------------------------------------------

Runs: release and hold_step at ff_hot, ss_cold and ss_hot, with MBLEED in series with a 5/0.15 switch gated by ``on``, M2N 0.42/2 and a 0.42/1 lvt drain.

Every bondwire case let go without a re-fire, but the release on the held 1.98 V step took 3.17 us at ff_hot against 2.54 us before, release_low 3.89 us against 3.13 us, and holding_overshoot read 105% at ss_hot with 10 pF, over its 100%. ``on`` sags for about 600 ns while ``hold_n`` nears the sense threshold. The switch weakened with it, the gate rose by 10 mV, the rail behind 50 Ohm sank by 0.1 V and took ``hold_n`` down with it through C_hold, so the release stalled. The switch's resistance also slowed the gate on the hold_step's falling edge. A 20/0.15 switch brought the release to 2.92 us and the overshoot to 84%. Fix: the switch is gated by ``held``, an inverter of ``drv``, which moves only once stage 1 has switched. The release is 2.63 us with a 20/0.15 switch, and 40/0.15 brings the overshoot to 80.6%.

Bleeder outlives the stage-2 PMOS
---------------------------------

Run: bondwire at tt, ss_hot and ff_hot_lowrc with 5 and 10 nH and 100 pF, exploratory, with ``held`` driven by a 0.42/0.15 NMOS.

After a full on-time at tt with 100 pF and 5 nH the rail rose 0.33 V above the supply. ``drv`` rose from 0.5 to 1.7 V in 2.5 ns and turned the stage-2 PMOS off while ``held`` was still at 0.8 V, so the bleeder drained the gate by 0.17 V in 5 ns and the BigFET's current fell from 0.20 to 0.08 A. Fix: a 2/0.15 NMOS for ``held``, which switches near the NMOS threshold, before ``drv`` reaches the PMOS's. The rail then rises by at most 0.13 V after a full on-time in those cases.

Stranded gate on a collapsed rail
---------------------------------

Run: pulse at ss_hot, -40 C, with 10, 47 and 100 pF (the row ontime_cold_fast_rc), with ``held`` powered from VDD.

With 100 pF the on-time read 120.7 ns against 400 ns. The detector fires late there, with the rail at 2 V, the BigFET pulls the rail down to 0.22 V and the gate is left at 1.0 V. ``held`` has no supply on that rail, so the bleeder was switched off and only the small lvt drain pulled at the gate. The BigFET held the rail near 0.3 V until the on-time block let go. A 10/0.5 lvt diode from the gate to VDD, which conducts only when the gate stands a threshold above the rail, did not help (107 ns), because 0.6 to 0.8 V of drive is too little at -40 C. Fix: the PMOS of ``held`` runs from the gate itself, so a stranded gate turns the bleeder on whatever the rail. The on-time is 821 ns with 100 pF.

Slow release leaves zap charge on the rail
------------------------------------------

Run: hbm at ss_cold with 4 kV and 10 and 100 pF, with the slow release and no overvoltage keeper, and on the circuit before this repair.

The gate let go 790 ns into the zap with 20 to 25 V left on the tester's 100 pF. The old circuit's release lifted the rail fast enough to fire the detector again, which drained the rest (3.63 V peak with 10 pF). With the slow release the rail crept up at about 65 mV/ns, below every firing slope, while the BigFET's Miller coupling held the gate at 0.3 to 0.6 V against the weak pull-down, and it reached 10.6 V. With 100 pF the old circuit crept the same way to 12.7 V, so that case was open before. Fix: four diodes from VDD to the gate, which hold the clamp on above about 4.5 to 5 V. The 4 kV peak at ss_cold is 5.13 V with 10 and 100 pF. Three diodes clamped at 4.10 V, but raised the standby current to 48.8 nA at tt and 1376 nA at ff_hot.

Very fast edges
===============

The runs below put the vftlp bench at 2 A on the five corners and the ramp and noise benches on ff_hot, each through ``signoff sim --schematic`` with the change in the cells. Before any change the 2 A peak was 4.76 to 5.25 V, the ramp current at ff_hot 2.73 uA and the noise current 0.55 uA.

PMOS kick on the detector's inverter output
-------------------------------------------

Run: as above, with a pfet_01v8 of 100/0.15 from VDD to the gate, its gate on ``trig_n``.

The peak rose to 4.78 to 5.32 V (5.32 V at ss_hot), with 4.3 uA on the ramp and 0.70 uA on the noise. With 40 um the run at ss_hot stopped with "timestep too small" at the BigFET's source node. The PMOS's gate capacitance to its source and well drags ``trig_n`` up with the rail faster than MN1 (2 um) can pull it down. The PMOS barely turns on, and MP2, ``trig``, MSET and MFAST start later too. Not taken, because the kick needs an input node of its own.

Follower on trig
----------------

Run: as above, with an nfet_01v8 follower of 40/0.15 from VDD to the gate on ``trig``, MN1 widened from 2 to 4 um and MP2 from 6 to 18 um.

The peak was 4.36 to 4.83 V (4.83 V at ss_hot), with 2.6 uA on the ramp and 0.53 uA on the noise. Without the wider detector devices the follower only loaded ``trig``, and the peak at ss_hot stayed at 5.15 V with 50 um and 5.22 V with 200 um. ``trig`` is three stages from ``x`` and lags the rail by about 50 ps, while the rail passes 4 V within 0.1 ns. The peak met 5.0 V by only 0.17 V, and the wider MN1 moves the detector's firing point. Not taken.

Coupling capacitor from the rail to the gate
--------------------------------------------

Run: as above, with a MIM capacitor of 20 x 20 um (about 0.8 pF) from VDD to the gate, then 30 x 30 um on the ramp alone.

With 20 x 20 um the peak was 3.90 to 4.37 V, lower than with the kick we kept, but the ramp current at ff_hot rose to 0.65 mA against the 1 mA limit, and the noise current to 4.8 uA. With 30 x 30 um the ramp drew 7.1 mA. The capacitor feeds the gate in proportion to the rail's slope, and the BigFET's current grows exponentially with the gate's bump, so a capacitor that gives margin on the vf-TLP leaves a factor of only 1.5 on the ramp. The plan had expected such a capacitor to fall short of 5 V altogether, because the gate needs about 2.3 V to carry 2 A. The rail peaks while the source is still rising, though, when the clamp carries only 1.2 to 1.4 A, and with the kick we kept the gate is at 1.42 V at the peak at ss_hot. Not taken.

Low-pass PMOS kick stops the simulator
--------------------------------------

Run: as above, with a pfet_01v8 of 50 or 100 um at 0.18 um from VDD to the gate, its gate on a low-pass node (res_high_po 0.35 x 1 or 3 um from VDD, MIM 10 x 10 or 16 x 16 um to VSS), the scheme of the kit's own RC clamp, then exploratory runs of one ss_hot deck with changed solver options and a changed BigFET.

Three of the eight variants finished at ss_hot, at 4.66 to 4.83 V, all with the 10 x 10 um capacitor. In the other five ngspice stopped with "timestep too small" at the BigFET's source node 0.15 to 0.35 ns after the peak. With 100 um and the 3 um resistor the runs at ff_hot and ff_hot_lowrc had not finished after 4 minutes (10 x 10 um) and 15 minutes (16 x 16 um), where the bench takes 2 s. The PMOS pulls the gate to within 0.5 V of the rail while the BigFET carries 2 A. A DC sweep in 2 mV steps of the schematic BigFET, one instance with nf = 400, at ss_hot and V_DS = 3.2 V shows steps in its transconductance at V_GS = 2.47 and 2.77 V. Gear integration, trtol = 1, reltol = 1e-4, gmin = 1e-10 and a tighter abstol did not get the run past the stop. The same deck with the BigFET as 100 instances of 20 um ran through. The low-pass node also needs about 0.5 pF to hold against the PMOS's 0.2 pF of gate, more than twice the kick's capacitor. Not taken. The follower we kept stops a threshold below its input, and its runs finish at every corner in about 2 s.

Detector centring on the drawn core
===================================

The bisections below ran the linear ramp from 0 to 1.98 V through 1 Ohm into 10 pF, with the whole clamp on the extracted core of the second drawing and the schematic BigFET, in plain ngspice with the corner headers that ``signoff sim`` writes. Each bisected the slope to 1%, calling a run fired when the BigFET's channel current passed 10 mA. They are exploratory, on copies of the extracted netlist with one change each, and the mismatch runs used 30 fixed seeds (2 to 31). "The crossing" is ss, -40 C, low R and C.

Drawn core fires on the 20 ns power-up at ff_hot
------------------------------------------------

Runs: ``signoff sim signoff/misfire_guard.toml ramp --corner ff_hot`` on the second drawing, and the bisection above at the five corners and the crossing.

7 of the 30 mismatch samples at ff_hot fired on the 20 ns ramp and drew 313 mA, against the 1 mA of the specification. No row ran mismatch at ff_hot, and the detect rows ran on the schematic blocks. The nominal firing slope was 0.103 V/ns at ff_hot, where the schematic blocks gave 0.14 V/ns, and the 30 samples fired between 0.093 and 0.121 V/ns (5.8% one sigma). The cause is the wiring of ``trig_n``. Its weak 0.42/2 lvt pull-up must lift 13.4 fF of wiring with the rail, 9.9 fF of it to nets that stay low on a ramp (4.0 fF to ``trig``, 3.2 fF to VSS, 2.7 fF to ``on``), so ``trig_n`` lagged the rail, the buffer PMOS turned on and MSET fired. With only those capacitors removed from the netlist, ff_hot fired at 0.143 V/ns and the crossing at 0.403 V/ns, past the 0.385 V/ns that the plan budgets there. Fixed by a shorter MP1, a longer R_det and the redrawn ``trig_n`` of the entries below and of the core's third drawing.

Higher-threshold buffer PMOS does not narrow the window
-------------------------------------------------------

Run: the bisection at the five corners and the crossing, with ``trig_n``'s wiring to other nets than VDD removed, with MP2 as a pfet_01v8_hvt of 6/0.15.

ff_hot moved from 0.143 to 0.146 V/ns and the crossing from 0.403 to 0.412 V/ns, so the spread between them grew from 2.80 to 2.82. The buffer's threshold moved both ends by about 2%. Not taken.

Low-threshold inverter NMOS widens the window
---------------------------------------------

Run: as above, with MN1 as an nfet_01v8_lvt of 2/0.15 and MP1 at 0.42/0.5, 0.42/1 and 0.42/2.

With MP1 at 0.42/0.5 ff_hot fired at 0.132 V/ns and the crossing at 0.394 V/ns, against 0.182 and 0.455 V/ns with the regular MN1, so the spread grew from 2.50 to 2.98. The lower threshold brings ff_hot down further, because there the race runs at a low rail. Not taken.

Pull-up as a fixed load
-----------------------

Run: as above, with MP1's gate on VSS and its length 2, 4 and 8 um.

At 4 um ff_hot fired at 0.153 V/ns and the crossing at 0.438 V/ns, a spread of 2.88. At 8 um the load was too weak to hold ``trig_n`` at a low rail, and ff_hot fired at 0.049 V/ns. MP1 keeps its gate on ``x``, where it lets go of ``trig_n`` as ``x`` rises. Not taken.

Gate lifted on the ramp without firing
--------------------------------------

Run: the 20 ns ramp at ff_hot, nominal, on the netlist with MP1 at 0.42/0.5, R_det at 35 um and ``trig_n``'s wiring to other nets cut to a quarter, with and without a 1/0.5 NMOS from ``top`` to VSS gated by ``drv``, and with 150 fF more from VDD to the gate.

Without the NMOS the detector did not fire, yet the gate rose to 0.43 V and the BigFET drew 0.149 mA. ``top`` has no pull-down at rest, so M2P's drain junction and wiring lift it with the rail, and MHOLD passes that to the gate. With 150 fF more gate coupling, which the drawn BigFET can add, it drew 0.535 mA. With the NMOS it drew 0.072 mA at a 0.39 V gate, and 0.292 mA with the 150 fF. Fix: the NMOS MTOP_PD, which ``drv`` turns off for the on-time.

Raised-cosine power-up fires at ff_hot
--------------------------------------

Run: ``make firing-slope SCHEMATIC=1`` (``signoff sim benches/firing_slope.toml firing_slope --samples 0 --schematic``) at the five corners and the crossing, with the circuit above.

The 20 ns linear power-up drew 0.060 mA at ff_hot, but a raised cosine with the same 20 ns rise fired the clamp and drew 248 mA. The detector follows the supply's slew, and the raised cosine's peak of 0.155 V/ns at mid-rail is past the 0.145 V/ns at which the linear ramp fires there. No row of the specification has this shape. Shortening τ by the 7% that ff_hot would need moves every corner together and puts the crossing at about 0.37 V/ns on the schematic, next to the 0.385 V/ns that the plan budgets there, with the extracted core's loss at ff_hot still to come. On the core's third drawing (``make firing-slope``) the 20 ns raised cosine rests at ff_hot, but only by 1% in peak slew (at rest up to 0.157 V/ns), so some mismatch samples can be expected to fire on it. That shape was not run under mismatch. Not fixed in the circuit. The datasheet gives the highest peak slew at rest and the lowest that fires for each shape and corner, so a chip team sizes its supply's soft start against them.

Shape slews scaled from the linear bisection
--------------------------------------------

Run: the first version of the firing-slope bench, ``signoff sim benches/firing_slope.toml firing_slope --samples 0 --schematic --corner ff_hot``.

The bench bisected only the linear ramp and gave the other shapes' limits as their peak-to-average ratio times the linear slopes, so its table put the raised cosine at rest up to a 0.226 V/ns peak at ff_hot, while the same run's 20 ns raised cosine, peaking at 0.155 V/ns, fired. The detector's race depends on the rail at which the slew arrives, not on the peak slew alone. Fix: each shape is bisected on its own rise time. At ff_hot the raised cosine then rests up to a 0.155 V/ns peak and the exponential up to 0.251 V/ns.

R_det split in two segments
---------------------------

Runs: ``make firing-slope`` on the core's third drawing with R_det drawn as two straight resistors of 17.5 um, and ``signoff sim benches/firing_slope.toml firing_slope --samples 0 --schematic --corner ff_hot`` with one and with two segments in the schematic.

The second pair of heads added about 1 kOhm, and ff_hot fired from 0.139 V/ns, under the 0.14 V/ns we aimed at. On the schematic one 35 um resistor gave 0.145 V/ns at ff_hot and two segments 0.141 V/ns. Cutting ``trig_n``'s remaining wiring to other nets gained only 0.6%. Fix: R_det is one resistor bent once, from the kit's generator, which the schematic writes as its single device again, and ff_hot fires from 0.143 V/ns.

Bent resistor's drawn length
----------------------------

Run: ``make layout`` and ``signoff extract signoff/trigger.toml trigger`` on the third drawing.

The generator's length parameter for a resistor of two legs is not its extracted length. 17.5 extracted as 30.97 um, and 19.515 left 5 nm slivers in the bend and extracted as 35.175 um. Fix: 19.52, on the 10 nm grid, gives clean geometry and 35.01 um.

Bent resistor's heads beside the VSS spine
------------------------------------------

Run: as above, then ``signoff run signoff/trigger.toml``.

The generator leaves a bent resistor's heads on li only, and the first met1 heads we drew on them, 0.35 um wide, came 0.11 um from the VSS spine's pads (met1.2, 20 markers in Magic and 2 in KLayout). Fix: the heads are 0.23 um wide.

Area script refuses the bent resistor
-------------------------------------

Run: ``.venv/bin/python -m pytest -q tests/test_area.py``.

The bent resistor's implant comes in two pieces and its body in three, and the area script stopped with "does not hold one implant and one body". Fix: it takes the box around all pieces of each layer, with the same 0.46 um margin and 2.28 um head, and a test covers a bent resistor.

Planted driver fault does not build
-----------------------------------

Run: the patch tests/faults/driver_from_hold.patch on a copy, then ``make layout``.

Row C of the third drawing had no ``hold_n`` track for M1N's gate, and putting ``hold_n`` in place of band C's ``on`` track stopped the script, because C_settle's plate lands on that track. Fix: the patch adds a ``hold_n`` track to band C. The faulted core is 36.20 um tall and matches its faulted schematic.

Core still over its area goal after the third drawing
-----------------------------------------------------

Run: ``signoff run signoff/trigger.toml`` on the third drawing.

The core measures 34.87 x 35.75 um, 1246.6 um2, against the 1000 um2 goal, where the second drawing measured 1574 um2 with the same devices but for MTOP_PD. The rows are now stacked in one column beside the gate path, so the core has two full-height columns, the gate path's M2P, MHOLD and MKICK (35.75 um) and the rows (35.45 um). The ringed devices and the outer ring alone take about 880 um2, and the 36 met2 tracks between the rows take about 16.6 um of the rows column's height. 1000 um2 would need those tracks drawn over the devices, a fourth floorplan. MKICK and MBLEED_ON were not narrowed, because the vf-TLP row is already 4.57 V against 5.0 V at ss_hot. This is the third recorded attempt, and the goal stands in signoff/pending with 1246.6 um2 as its best figure.


4 kV zap at the cold, fast-RC crossing stands on the keeper
-----------------------------------------------------------

Run: ``make crossings`` on the third drawing (the crossings document, ss_cold_lowrc and fs_cold).

Every row was met at every crossing, but the 4 kV stretch row peaked at 5.96 V against its 6.0 V limit at ss, -40 C, low R and C, and at 5.30 V at fs, -40 C, where the crossings run before the slow release read 3.87 V. The peak is not the zap's first spike (3.63 V at 13 ns) but a second rise after the on-time ends, about 320 ns into the zap while the tester still drives about 0.3 A; the rail passes 5.2 V at 400 ns and peaks 598 ns in, with 46 mA left. At fs, -40 C the on-time ends about 850 ns in, with about 10 mA left. The slow release lets the rail creep up at well under the firing slope, so the detector does not fire again, and the rail climbs until the keeper's four diodes from VDD to the gate hold the BigFET on, which at -40 C is near 5 to 6 V (the entry "Slow release leaves zap charge on the rail"). Not fixed in this issue: the row is met, the locked corners read at most 3.94 V in the run of CI on a clean clone of this release, and the fix belongs to the ESD mode of the plan's later work, which bypasses the holding diode while the rail is above the operating range. It is listed here because 0.04 V is the smallest margin of any row at any corner or crossing.


Settling one-shot after a late detection
========================================

On-time collapses after a late detection
----------------------------------------

Runs: ``signoff sim signoff/misfire_guard.toml pulse --corner ss_hot --at temp=-40 --at cdomain=100p --samples 30 -j 8`` on the third drawing, which judges the row ontime_mc_cold_fast_rc, and the same pulse with rises of 10 to 14 ns (0 to 100%) there, nominal (exploratory, a copy of the pulse deck with its rise as a parameter).

7 of the 30 samples let go after 21.4, 78.9, 115, 142, 146, 181 and 208 ns, against 400 ns, while the nominal read 977 ns. Without mismatch, rises of 10.5, 11 and 11.5 ns gave 35, 13 and 83 ns, and 12.5 and 13 ns gave 339 and 249 ns. Each of these edges fires the detector late, on a rail of 2.2 to 3.3 V. The BigFET empties the 100 pF within 2 ns, the rail falls to 0.2 to 0.8 V and recovers to its holding level over about 6 ns. ``on`` is powered from the rail and fell with it, and pulled ``settle`` down through C_settle, so the set device was nearly off when the recovery lifted ``hold_n`` through C_hold. Where ``hold_n`` reached the sense threshold first, ``on`` stayed half-way, the one-shot was never kicked again and MREST completed the release. Where it stopped short of the threshold, ``hold_n`` was left at about 0.5 V and ``bias`` below VSS, and the on-time was cut to 250 to 340 ns. The row ontime_cold_fast_rc runs this crossing at the nominal only, and the mismatch rows run at tt and ss_cold, where the detector fires early. Fix: the one-shot of the next entries. On the fourth drawing the row ontime_mc_cold_fast_rc reads 961 to 1020 ns over the same 30 samples, and rises of 10.5 to 13 ns give 990 to 993 ns (the runs of the design note, Settling one-shot).

One-shot behind a diode
-----------------------

Run: the rises above, exploratory, on the third drawing's extracted netlist with C_settle from ``on`` to a new node, an lvt 0.42/0.15 diode from that node into ``settle`` and an NMOS gated by ``hold_n`` to reset the node.

The diode kept ``settle`` from following ``on`` down, but the 10 ns rise held for only 273 ns and the 11 ns rise for 11 ns. Behind the diode ``settle`` kept only its few fF of gates and wiring, which the leak NMOS, gated by a 2.2 V rail, emptied within 3 ns, and at -40 C the diode takes about 0.7 V of the kick. Not taken.

One-shot kicked by the gate
---------------------------

Run: as above, with C_settle from the BigFET gate, which hardly dips, instead of ``on``, with and without an lvt set device.

The gate has already risen to about 0.5 V with the rail before the detector fires, so its step at the detection is only about 0.6 V, and ``settle`` never reached the set device's threshold. The 10 ns rise held for 274 ns and the 11 ns rise for 11 ns. Not taken.

Stronger set device alone
-------------------------

Run: as above, with MSET_SETTLE at 6/0.15, and at 2/0.15 lvt.

The rises of 10.5 to 11.5 ns still held for only 13 to 94 ns, because ``settle`` itself fell to 0.4 V with ``on``. Not taken alone. The one-shot that was kept uses a 4/0.15 set device, which halved the peak of ``hold_n`` during the recovery (0.23 against 0.48 V on a 12.5 ns rise, exploratory).

Regular timing PMOS holds the clamp on through a slow power-up
--------------------------------------------------------------

Runs: the 20 ns ramp, noise, linear, standby and slow power-up benches at every corner, exploratory, on the third drawing's extracted netlist with the present one-shot edited in and MTIMER a regular pfet_01v8 of 0.42/10 and of 0.42/2.

The other benches read within 11% of before, but a 100 us rise at ff_hot drew 2.97 mA with 0.42/10 and 2.24 mA with 0.42/2, against 0.062 mA. Below its threshold (0.79 V at ff_hot) the regular PMOS passed less than the picoampere that ``timer`` needs to follow a rail rising at 0.02 V/us, so ``timer`` stayed at VSS while the rail rose. The inverter then drove ``settle`` to the rail, the set device held ``hold_n`` down, ``on`` followed the rail and ``drv`` stayed low, which kept ``timer`` low, until the rail passed about 0.8 V. Fix: MTIMER is lvt and follows the rail from about 0.3 V, 0.039 mA in the same exploratory run. On the fourth drawing the row powerup_slow reads 0.091 mA at 100 us (run of CI on a clean clone of this release), against 0.062 mA before, because the wider set device and the inverter's PMOS leak at ff_hot (design note, The whole clamp with the drawn core).

Model's settle deck ends before the one-shot
--------------------------------------------

Run: ``make check`` on the fourth drawing, before the fix below.

The model bench stopped at ss_cold with "the one-shot never lets go on a 1.1 V rail", and so did model_ontime_100p there. MTIMER's V_SG is the rail, so at ss_cold the one-shot, with MTIMER then at 0.42/10, lasted 252 ns on a 1.1 V rail and 164 ns on 1.2 V, past the settle deck's record of 150 ns. Fix: the deck records 400 ns. With MTIMER at 0.42/5 (the entry below) the one-shot lasts up to 120 ns there, and the model's on-time error at ss_cold is 1.14% (row model_ontime).

Release at the sf, 85 C crossing over 5 us
------------------------------------------

Run: ``make crossings`` on the fourth drawing with MTIMER at 0.42/10.

The row release_low, the held 1.62 V step, read 5.021 us at sf, 1.62 V, 85 C, low R and C, against 5 us, where the third drawing had read 4.972 us. Every release carries the one-shot's length, and MTIMER, a PMOS, is slow at sf on a rail held near 1.3 V, so the one-shot there lasted about 50 ns longer than the first one. Fix: MTIMER at 0.42/5, which halves the one-shot. Rerunning that crossing's release folder with the netlist edited (exploratory) read 4.976 us at 0.42/5, 4.968 us at 0.42/4 and 4.960 us at 0.42/3, where the late-edge on-times at the cold, fast-RC crossing began to scatter (986 to 1002 ns). The next ``make crossings`` met every row at every crossing, release_low with 4.976 us at sf_hot, the same 0.5% margin as on the third drawing.

Gate jumper of MHELDP and MTOP_PD without room
---------------------------------------------

Run: ``.venv/bin/python layout/trigger.py`` while drawing the fourth time.

The script stopped with "no place for the jumper between the gate bars of MHELDP and MTOP_PD". MP2, drawn in 4 fingers of 1.5 um to keep row A low, moved MHELDP 0.88 um to the right, and its gate bar then overlapped MTOP_PD's by 0.295 um, under the 0.32 um that the jumper's pads need. Fix: MCLR comes before MTOP_PD in row B, which puts MTOP_PD under MHELDP again.

Stacked n-tap rings of MREST and MTIMER
---------------------------------------

Run: ``signoff run signoff/trigger.toml --only drc,lvs`` on the fourth drawing.

KLayout's deck found 0.06 um between two nsdm implants, where nsdm.1 asks 0.38 um, and Magic found nothing. MREST and MTIMER are both PMOS, so their stacked rings are both n-taps, 0.31 um apart, each implant reaching 0.125 um past its tap. The stacking had been set for a PMOS under an NMOS, as MREST and MSETTLE_LEAK were. Fix: one nsdm spans the gap between two stacked rings of the same tap type. The next run was clean in both decks and matched LVS (53 devices).

Planted driver fault stops the script again
-------------------------------------------

Run: the patch tests/faults/driver_from_hold.patch on a copy of the fourth drawing, then ``make layout``.

The patch added a ``hold_n`` track to band C, which moved ``drv`` out of C_settle's height, and the script stopped with "no track of drv between y = 18.27 and 22.88 um". C_settle's top plate now lands on ``drv``, and band C's ``on`` track serves only M1N's gate, so the patch now puts ``hold_n`` in its place (the opposite of the fix in "Planted driver fault does not build" above). The faulted core matches its faulted schematic, and its pulse on-time is 6.3 ns at tt and 9.7 ns at ss_cold.

Core grows with the settling one-shot's timer
---------------------------------------------

Run: ``signoff run signoff/trigger.toml`` on the fourth drawing.

The core measures 35.88 x 35.75 um, 1282.7 um2, against 1246.6 um2 for the third drawing and the 1000 um2 goal. MSETTLE_N makes row C, the longest row, 0.67 um longer, and the spine of ``timer`` adds 0.34 um. The new tracks of ``timer`` and ``settle`` were paid for in height by drawing MP2 in 4 fingers and MBLEED_ON in 12, so the gate path still sets the height. The goal stands in signoff/pending with 1282.7 um2 (design note, Layout of the trigger core).

