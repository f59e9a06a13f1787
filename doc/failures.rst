Design failures
===============

Each failure met while designing the first circuit, with its cause, its fix and the run that showed it. Runs marked exploratory were single ngspice runs of a bench at one corner, made while sizing, on an earlier version of the cells.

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

The gate is still high after 8 us. The clamp holds the rail at 0.83 V, and at -40 C the lvt MREST at 0.62 V of gate drive carries too little current. The release measure first failed the run here, because it had no recovery to judge. It now prints the record length as a lower bound (7.99 us), so the row shows its figure. Not fixed yet. The row is pending and is taken up with the corners.

Clamp lets go early during a 2 kV zap at ff_hot
-----------------------------------------------

Run: the whole ``signoff run``, hbm at ff_hot and ff_hot_lowrc.

The gate lets go after about 290 ns with 280 to 290 V left on the tester's 100 pF. The rail peak stays under 5 V only because the clamp fires again. Hot, fast MREST carries more current at the high HBM rail. Not fixed yet. Row hbm_2kv_hold is pending.

On-time with 100 pF of decoupling at ff_hot_lowrc
-------------------------------------------------

Run: the whole ``signoff run``, pulse at ff_hot_lowrc with 100 pF.

The on-time is 383 ns against 400 ns. With the low-RC detector and a rail slowed by 100 pF, the detector fires late and briefly. Not fixed yet. Row ontime_100p is pending.

4 kV zap does not simulate at ss_hot
------------------------------------

Run: the whole ``signoff run``, hbm at ss_hot and 4 kV.

ngspice stops with "timestep too small" at 7.9 ns, at the BigFET's source node. Gear integration ran for more than 10 minutes without finishing and was stopped. The stretch row hbm_4kv is therefore not measured at ss_hot. It gates nothing, and the failure stays open.

Powered zap fires again late at ss_hot
--------------------------------------

Run: ``signoff sim signoff/misfire_guard.toml powered_zap`` at every corner.

A 2 kV zap on a rail held at vdd behind 50 Ohm peaks at 6.08 V at ss_hot, against 5.0 V. The other corners peak at 3.67 to 4.00 V, and at every corner the gate is below 0.3 V with the rail back at its supply 0.91 to 2.09 us after the zap, so the clamp never latches.

In standby MCLR holds ``bias`` at VSS. When MSET pulls ``hold_n`` low at the zap, MREST therefore starts with the whole rail as gate drive (2.1 to 2.3 V at ss_hot, probed on an exploratory copy of the run) instead of k·V_rail. ``hold_n`` reaches the sense threshold, and the gate falls, 27 ns (tt), 37 ns (ss_cold) and 42 ns (ss_hot) into the zap, while the tester still drives about 1 A. The clamp then fires again on each rise of the rail. At ss_hot it fires at 48, 136 and 360 ns. Before the last re-fire the gate sags slowly on the weak stage-2 pull-down, the BigFET still carries part of the zap, and the rail climbs at about 0.24 V/ns on average. That is below the detector's firing slope at ss_hot, so ``trig`` stays under 0.5 V for about 15 ns, and the clamp fires only when the rail has passed 5.6 V.

The peak of this late re-fire moves with the simulator's tolerances. With ngspice's default reltol the same bench read 4.58 to 4.83 V, and exploratory runs in 10 ps and 0.1 ns steps with reltol=1e-4 read 6.00 and 6.09 V. The bench uses reltol=1e-4. Not fixed yet. Row powered_zap_peak is pending.
