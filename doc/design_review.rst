Design review
=============

The plan was reviewed twice before and during the first circuit, each time by reading the requirements and the plan and working concrete cases by hand. Its third revision, which added the holding output stage, was reviewed once more in the same way (H1 to H5), and the holding stage as built, where it departs from that revision, was read by one more reviewer who had no part in it (G1 onwards). The built macro was then reviewed from its netlists, benches and drawn core (B1 to B7), and the plan's fourth revision, which answers that review, once more (P1 to P5). P2, P3 and P4 belong to the drawn BigFET and macro, which come after this release, and stay open. The macro with its slow release, edge kick and redrawn core was then reviewed from its netlists, benches and runs (C1 to C5), and the plan's fifth revision, which re-centres the detector on the drawn core, once more (D1 to D3). E1 was found by a mismatch run after that release. The table keeps every fault that was shown, what we did about it and the run or test that now covers it. R1 to R6 come from the first review, S1 to S3 from the second. A failing case gives the figures that showed the fault when it was found. The fixes and the tests give the figures of the whole ``signoff run signoff/misfire_guard.toml`` in the run of CI on a clean clone of this release, with the trigger core of its fourth drawing extracted, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - 2 kV HBM onset. The unclamped rail passes 5 V within 0.6 ns at 10 to 17 V/ns, and a small MSET, a small stage-1 device or a strong stage-2 pull-down lets it go far higher.
     - serious
     - MSET 10 um, stage-1 turn-on device 8 um, weak stage-2 pull-down, and a fast path from ``trig`` to the stage-2 PMOS gate. With the holding stage the gate sits one lvt threshold below the rail, so the 1.5 V onset budget can only be met once the rail passes about 2.2 V. The gate reaches 1.13 to 1.21 V within 0.3 ns of the rail passing 1 V at every corner, the onset spike of the rail peaks at 2.5 to 2.9 V, and the onset figure as defined reads 1.6 to 2.1 ns at 10 pF. C_hold is now 380 fF, and the 2 kV peak shows that MSET and MFAST still turn the clamp on in time.
     - hbm bench with 10 ps steps throughout, printing ``vpeak`` and ``onset``. vpeak 2.82 to 3.02 V over the corners, 13.1 ns into the zap.
   * - R2
     - Detector too slow for 0.5 V/ns. A 1.5 ns detector lags by less than the kit's PMOS threshold, so the pulse never fires the clamp.
     - serious
     - τ = 3.0 ns at tt, placed between the firing bound at ss_hot and the ramp bound at ff_hot from the thresholds table. The first circuit's PMOS-input inverter then failed at a crossing (G1), so the detector is now a high-pass into an NMOS-input inverter and a buffer.
     - detect bench, rows detect_fires, detect_rests and detect_fires_cold_fast_rc. pulse and ramp rows.
   * - R3
     - HBM tail. With a large divider ratio MREST is strong at the 2 to 4 V HBM rail, so the clamp lets go with 0.4 to 1.3 A flowing and re-fires high.
     - serious
     - The plan's fix (a small ratio, with MCLR grounding ``bias`` early in the edge) cannot work from an unpowered start, see Design failures. The holding stage keeps the rail near its holding voltage during the zap's tail, and the re-centred on-time lasts longer than the zap. The gate stays above half the rail to the end of the 1.5 us record at every corner. At 4 kV the peak is 3.63 to 3.94 V.
     - hbm bench printing ``hold`` and ``vhbm_release``; row hbm_2kv_hold, 0.88 to 1.27 V left at the end of the record, met at every corner.
   * - R4
     - On-time beyond the 2 us pulse. When the pulse ends the gate follows the falling rail, so the measure reads the pulse end or never ends.
     - serious
     - The pulse measure stops at the pulse end and reports the pulse width as a lower bound if the gate is still high, and fails if the gate never rose. The model bench will run its own 10 us pulse.
     - pytest cases for the on-time measure: gate falling at 700 ns, gate high at 2 us, gate never rising, empty, garbled and truncated raw files.
   * - R5
     - Re-fire on release. The rail recovers on the BigFET's Miller plateau at I_pd/C_gd, and a pull-down that grows with the rail pushes that slope above the firing slope.
     - serious
     - The stage-2 pull-down was a 1/0.5 um device, with the bleeder adding its own current; since B1 the release is slow, on 35 to 55 uA. With the holding stage the release starts from the 1.25 to 1.5 V holding level.
     - release bench printing ``slope`` and ``trig``: 0.011 to 0.020 V/ns and at most 0.42 mV over the corners and the 30 samples at ff_hot; release 2.10 to 3.30 us.
   * - R6
     - CPU time. About 97 runs, 30-sample rows and a BigFET of 400 instances could pass the 30 minute budget.
     - moderate
     - One BigFET instance with nf = 400. The planted circuit fault is aimed at ontime, five pulse runs. The release deck takes steps of at most 1 ns. The hbm deck keeps 10 ps steps over the whole 1.5 us, because 20 ps read the peak up to 1% low, and so misses the 60 s a run by 10 s with the core extracted.
     - Run times in the design note: hbm 70 s a run, pulse 17 s, release at ss_cold 3.3 s (first drawing). The clamp's whole ``signoff run`` 1216 s, 44 s of it the two faults. CI prints the time of each ``signoff run``.
   * - S1
     - The clamp lets go during a 2 kV zap while the tester's capacitor still holds 150 V, and with 500 pF on the rail the slow rise does not re-fire it, so the rail climbs past 5 V.
     - serious
     - We hold the clamp to a stricter rule than a re-fire: the row hbm_2kv_hold asks that at most 5 V is left on the 100 pF when the gate lets go. With the holding stage it holds at every corner (0.88 to 1.27 V left). We also limit the domain decoupling to 100 pF (S3).
     - row hbm_2kv_hold at every corner; row hbm_2kv_100p (vpeak 2.82 to 3.02 V).
   * - S2
     - A slow supply rise at ff_hot leaves ``hold_n`` low, MCLR off and ``bias`` riding up with VDD, so the BigFET loads the starting supply for about 100 us.
     - serious for the plan
     - Already handled by the divider of the bias network: C_bot holds ``bias`` near VSS while the rail rises slowly, so MREST is on from the start and ``hold_n`` follows the rail.
     - powerup bench, row powerup_slow at ff_hot for 1 us, 100 us and 10 ms rises: 0.28 uA, 62 uA and 81 uA of BigFET current, where the rail passes 0.70 to 0.79 V and the driver has too little supply to hold the gate down; 32 nA once the rail is up.
   * - S3
     - More decoupling stops the detector from firing. 330 pF limits the 5 V, 50 Ohm pulse to 0.3 V/ns, so the clamp stays off while the rail charges to 5 V.
     - serious
     - Confirmed at tt: with 330 pF the pulse bench finds no on-time. The claim is replaced by a stated domain decoupling of 10 to 100 pF. With the settling one-shot (H1) the on-time no longer depends on the decoupling.
     - rows ontime_47p, ontime_100p and hbm_2kv_100p at every corner: 1255 ns at worst at 47 and 100 pF.
   * - H1
     - 5 V / 50 Ohm pulse with 100 pF at ss_cold. The detector fires only when the rail has passed 1.9 V, the BigFET dips the rail below the holding level, and its recovery lifts ``hold_n`` through C_hold, so the settling, not MREST, sets the on-time.
     - serious
     - Confirmed on the first holding circuit (283 ns at ss_cold with 100 pF against 695 ns at 10 pF). A settling one-shot, now kicked by the falling edge of ``drv`` (E1), holds ``hold_n`` and ``bias`` at VSS for 17 to 25 ns, until the rail has settled. Two ways of stretching ``trig`` itself failed (Design failures).
     - pulse rows at 10, 47 and 100 pF at every corner, the two 1.62 V corners (ss_cold, ss_hot) included, with rail, gate, ``hold_n`` and ``bias`` saved in pulse.raw: 1220.7, 1220.5 and 1220.3 ns at ss_cold. The crossings run adds ff at 85 C and 1.62 V.
   * - H2
     - MREST's gate capacitance belongs to the divider, so stacking or lengthening MREST lowers k and makes V_SG depend on the rail at MCLR's release.
     - serious
     - The on-time came from C_hold (420 fF on the schematic, 380 fF with the drawn core's wiring) and from a regular-threshold MREST of 0.42/20, with C_bot fifteen units against one unit of C_top, so k stays above three quarters. The settling one-shot also grounds ``bias`` once the rail has settled, so MREST starts from V_SG = V_hold whatever the rail was at the release of MCLR.
     - bias bench, a 0.2 V rail step on the on-time block with ``hold_n`` held low at ss_cold and ff_hot, row bias_k: k = 0.83 at both. Pulse at 10 and 100 pF (H1).
   * - H3
     - A model that takes V_SG = k·V_rail misses the transistors by a factor of 1.7 to 6.8.
     - serious
     - The model takes k, the rail at the release of the one-shot and the starting level of ``hold_n`` and ``bias`` from block simulations, and ``bias`` starts (1 − k)·(V_hold − V_rel) above the one-shot's level, so V_SG = k·V_hold + (1 − k)·V_rel. With the one-shot, V_rel is V_hold on every bench. The on-time ends where the release regenerates, not at the sense inverter's threshold (Design failures).
     - rows model_ontime at every corner and model_ontime_100p at ss_cold and ff_hot_lowrc, 0.27 to 1.14% at 10 pF and 0.30 to 1.10% at 100 pF, against 15%.
   * - H4
     - The window's ends (289 ns at 100 pF, ss_cold, and 1.70 us release at ss_hot on the plan's second edit) spread by a factor of 5.9, wider than a uniform scaling can fit with a factor of 1.5 to each limit.
     - moderate
     - The spread was narrowed first (H1, H2, a regular MREST whose threshold moves with the holding voltage) and the on-time scaled last. The ends are now 1221 ns (pulse, ss_cold) and 3.30 us (release, ff_hot), a spread of 2.7.
     - rows ontime_mc_short (ss_cold, 30 samples, 1182 ns at worst) and release_mc_long (ff_hot, 30 samples, 3.40 us at worst): factors of 3.0 and 1.47 to the limits.
   * - H5
     - A stiff supply fired by mistake does not see 1.4 V. Behind 1 Ohm the gate sits near 1.05 V and the BigFET carries about 140 mA for the whole on-time.
     - moderate
     - The claim is gone from the plan and from this note. The detector's margins against the ramp and the noise keep the clamp off.
     - ramp, noise and detect rows at every corner, ff_hot and ff_hot_lowrc included: ramp 71 uA, noise 0.34 uA, ``detect_rests`` 0.24 V at worst.
   * - G1
     - The detector does not fire at 0.5 V/ns at -40 C with slow transistors and low R and C, a crossing that the locked corners leave out (fire margin -0.25 V). With 100 pF the 5 V pulse never fires the clamp there. No detector constant fits, because the PMOS threshold and the resistor both move against firing in the cold.
     - serious
     - Found by the crossings run at the same time. The detector is now a high-pass (C_det from VDD to ``x``, R_det to VSS) into an NMOS-input inverter with a weak lvt PMOS, and a buffer. The NMOS threshold spreads less than the PMOS one, and the firing slope now spans 0.14 to 0.39 V/ns over the corners and crossings, against 0.12 to 0.63 V/ns before (exploratory bisection of the ramp deck).
     - rows detect_fires_cold_fast_rc and ontime_cold_fast_rc (ss, -40 C, low R and C, 10 to 100 pF), and the crossings run.
   * - G2
     - After a late detection at the same crossing (rail at 4.2 V when the detector fired) the BigFET pulls the rail to 0.65 V, ``on`` follows it down and drags ``settle`` below VSS, so the one-shot is off during the recovery and H1 returns: 338 ns at 47 pF with 50 ps steps. The pulse deck's 1 ns steps read a false 3.1 ns there. After a powered zap at ff_hot ``bias`` is left at -0.27 V, because the rail keeps falling after the one-shot ends.
     - serious
     - With the detector of G1 the clamp fires at a low rail at that crossing, so the deep collapse does not occur, and the pulse deck takes steps of at most 50 ps. The reviewer's held-level one-shot (an lvt diode from ``on`` into C_settle) was not taken: while ``on`` stays high the diode keeps recharging ``settle``, so the set never ends, as the reviewer's own copy showed. The claim that V_SG starts at V_hold holds only where the rail has settled within the one-shot's 20 ns, and the design note says so.
     - ontime_cold_fast_rc at 10, 47 and 100 pF with 50 ps steps; ontime_47p and ontime_100p at every corner; powered_zap rows.
   * - G3
     - A mistaken trigger on the lowest supply holds longest. A step to 1.62 V through 50 Ohm at ff_hot holds the rail at 1.20 V and lets go after 3.49 us (3.63 us at worst over 30 mismatch samples), past the plan's factor of 1.5 to 5 us.
     - moderate
     - Not changed. C_hold of 360 fF, as suggested, gives 3.0 us there, but then a 2 kV zap at -40 C with slow transistors and low R and C lets go after 598 ns with 36 V left on the tester's capacitor, where 420 fF holds it to 2.1 V. The release at 1.62 V is an own row with the specification's 5 us.
     - row release_low, a 1.62 V step at every corner: 4.11 us at worst (ff_hot).
   * - G4
     - The release measure opened its window for the recovery slope and ``trig`` only when the gate fell below half its first peak, after the rail had already recovered through the bleeder: it printed 0.0036 V/ns and 0.061 V at ff_hot where the rail recovers at 0.155 V/ns and ``trig`` reaches 0.171 V.
     - minor
     - The window now opens where the gate leaves its held level for good (90% of its time-weighted median between firing and its drop below 0.3 V).
     - pytest case with a recovery while the gate is still high; release bench.
   * - G5
     - The plan's onset budget (gate above 1.5 V within 0.3 ns of the rail passing 1 V) cannot be met with the holding diode: 1.6 to 2.1 ns at 2 kV. On a powered rail the 2 kV peak is 3.9 V, above the 3.3 V that the plan budgets for the unpowered zap.
     - minor
     - The budget is read as the rail peak it protects, on both benches. The plan's 3.3 V applies to the zap on an unpowered rail. The powered zap is held to the specification's 5.0 V.
     - rows hbm_2kv, hbm_2kv_100p, powered_zap_peak.
   * - B1
     - Powered rail behind a bond wire. Fed at vdd through 0.2 Ohm and 1, 5 or 10 nH with 10 or 100 pF, and fired once by a 0.5 A, 2 ns kick, the clamp never let go in 7 of 30 cases: the bleeder dropped the BigFET's 0.38 A within a few ns at the end of the on-time, L·dI/dt lifted the rail to 2.9 to 3.2 V, the detector fired again and a shorter on-time followed, over and over.
     - serious
     - The release is slow in time, not keyed to the rail's level (P1). The bleeder works only while the clamp is held, through a switch that ``held`` opens as ``drv`` rises, and the released gate drains on 35 to 55 uA through a 0.42/2 stage-2 NMOS and a 0.42/1 lvt diode, so the BigFET's current falls over 70 to 150 ns. A supply-free path keeps the bleeder for a gate stranded on a collapsed rail (``held`` is powered from the gate). Four diodes from VDD to the gate hold the gate up, near 0.5 V with 5 V on the rail and higher above it, so charge left behind a zap cannot creep onto a released rail. The datasheet's and the design note's claims that the rail recovers without a re-fire and that the loop is well damped now name the bond wire.
     - bondwire and bondwire_zap benches at every corner, 1, 5 and 10 nH, 10 and 100 pF: rows bondwire_release, bondwire_zap_peak and bondwire_zap_release. Release 0.08 to 1.39 us (ss_cold, 100 pF, 10 nH), no re-fire in any case, rail at most 2.13 V after the first release (ff_hot_lowrc, 100 pF, 10 nH). The zap peaks at 2.34 to 4.12 V (ff_hot_lowrc, 10 pF, 10 nH) and lets go within 1.63 us, and with 1 nH the supply takes the whole zap without firing the clamp at every corner.
   * - B2
     - vf-TLP (0.2 ns rise, 5 ns, 50 Ohm, 2 A) into the unpowered rail peaked at 4.77 to 5.25 V, above 5.0 V at ss_hot, ff_hot and ff_hot_lowrc, because the gate starts about 0.3 ns late through five stages and the holding diode.
     - serious
     - An edge kick: a 206 fF MIM lifts a node ``kick`` with the rail, R_kick (3.9 kOhm) grounds it in about 1 ns, and an 80/0.15 NMOS follower charges the gate from VDD past the chain and the holding diode. The follower stays off on the 20 ns ramp (``kick`` rises 0.12 V at ff_hot) and on the rail noise. The plan's claim that a coupling capacitor alone cannot reach 5 V did not hold on the schematic: the rail peaks while the source is still rising, at 1.2 to 1.4 A, and a 0.8 pF capacitor reached 4.37 V but left only a factor of 1.5 on the ramp row (Design failures).
     - vftlp bench at every corner, rows vftlp_2a (5.0 V) and the stretch rows vftlp_2a_goal and vftlp_1a (4.0 V). 4.06 to 4.58 V at 2 A (ss_hot) and 3.51 to 4.04 V at 1 A. The 4.0 V goal is missed at 2 A at every corner and at 1 A at ss_hot; those rows are stretch rows, and both misses stand in signoff/pending with their figures.
   * - B3
     - Gate path resistance of the drawn core: about 14 + 36 + 10 Ohm by RC extraction against a 5 Ohm estimate.
     - serious
     - M2P and MHOLD are redrawn as short stacked rows of 16 fingers of 12.5 um beside the pins, with two licon and mcon columns on every stripe and their sources under met2 sheets. The count from the drawing with the kit's contact resistance and the RC extraction are in the design note (Layout of the trigger core).
     - ``make rc-core`` (outside CI) with layout/path_resistance.py, and the hand count in the design note. On the final drawing the extraction gives 4.59 Ohm from pin to pin and the count 3.13 Ohm. The 2 kV peak at tt is 2.86 V with resistance against 2.87 V without, and 4 kV 3.66 V against 3.67 V (decks of ``make rc-core`` cut to 40 ns, design note).
   * - B4
     - No guard rings in the core: M2P's n-well tapped on one side, MHOLD 6.9 um from its tap, single vias on the taps.
     - serious
     - Every well and substrate region of the core is inside its own tap ring with contacts all round, within a VSS p-tap ring around the whole core.
     - DRC and LVS of the core in signoff/trigger.toml; the rings in the layout plot. The macro's own check comes with the drawn macro.
   * - B5
     - The core's pins were met1 labels under the MIM plates, out of reach of a via stack.
     - moderate
     - VDD, VSS and ``gate`` are met3 pins on the core's right edge, which faces the BigFET, clear of every capm.
     - DRC and LVS of the core. Not closed until the macro is drawn and wires them (DRC and LVS of ``clamp``).
   * - B6
     - The drawn VDD wiring put 6.6 fF on ``bias`` against C_top's 20.3 fF, so wiring set part of k.
     - moderate
     - C_top sits next to C_hold and its VDD plate joins C_hold's directly, so no VDD strap crosses the divider. The bias bench now instantiates the trigger core, so signoff simulates the extracted divider.
     - bias bench on the extracted core, row bias_k at ss_cold and ff_hot. k = 0.831 at ss_cold and 0.832 at ff_hot on the extracted core of the fourth drawing, against 0.830 and 0.831 on the schematic.
   * - B7
     - ``x`` ran 19 um beside ``on`` (2.85 fF), and ``hold_n`` coupled to switching nets.
     - moderate
     - ``x``, ``hold_n``, ``bias`` and ``kick`` run between VSS on every spine and track. The largest coupling to a switching net is 0.64 fF for ``x`` and 0.89 fF for ``hold_n`` (extraction of the ringed core before the new devices).
     - detect rows; extracted netlist of the core.
   * - P1
     - A release keyed to the rail's level lets go of a 2 kV zap 190 ns in with about 570 V left on the tester, because a held rail sits on the clamp's own I-V curve whoever drives it.
     - serious
     - Not taken. The release is separated by time (B1), and the bondwire_zap bench puts a 2 kV zap on the powered rail behind the bond wire.
     - rows hbm_2kv_hold, ontime, powered_zap_peak, powered_zap_release and the bondwire_zap rows. 0.88 to 1.27 V left on the tester's 100 pF, powered zap 4.09 V and 3.12 us at worst, and the bondwire_zap rows of B1.
   * - P2
     - The channel-current rows (ramp, ramp_mc, noise, powerup_slow) probe one BigFET device, which a drawn BigFET will not have.
     - serious
     - Open. The BigFET is still one schematic instance, so the probe still works in this release. The benches become command benches that sum every finger's channel current when the BigFET is drawn.
     - none yet. It comes with the BigFET's drawing, whose row bigfet_hbm stands in signoff/pending.
   * - P3
     - signoff/clamp.toml would compare the flattened macro with a cells/clamp.spice that holds ideal bus elements.
     - serious
     - Open. It comes with the drawn macro, whose schematic will hold only the two subcells, with the wiring estimate in a bench-side wrapper.
     - none yet. It comes with the drawn macro, whose row macro_hbm stands in signoff/pending.
   * - P4
     - CI budget with a per-finger BigFET and three drawn configurations.
     - serious
     - Partly open. This release keeps the one-instance BigFET, and CI took 21 minutes (``make check`` 1273 s, of which 1216 s were the clamp's signoff run) on a clean clone. The HBM benches' variable steps come with the drawn BigFET.
     - CI's time on a clean clone (design note, Run time).
   * - P5
     - Contact resistance outside every budget: M2P's p+ contacts alone about 2 Ohm a terminal with one column, the BigFET's contacts about 50 mOhm a rail.
     - serious
     - Closed for the core: M2P and MHOLD carry two contact columns along every stripe, counted in the path resistance (B3). Open for the BigFET, which carries two columns when it is drawn.
     - B3's count and ``make rc-core``; the BigFET's rails with its drawing.
   * - C1
     - The 20 ns power-up fired the clamp under mismatch at ff_hot: 7 of 30 samples drew about 312 mA for about 1 us. On the core's second drawing the nominal firing slope was 0.099 to 0.104 V/ns at ff_hot, against 0.14 V/ns on the schematic blocks, because ``trig_n`` carried 13.4 fF of wiring, 9.9 fF of it to nets that stay low on a ramp, which its weak pull-up had to lift with the rail.
     - serious
     - MP1 is an lvt 0.42/0.5 instead of 0.42/2, R_det 35 um instead of 28 um (τ 3.7 ns at tt), and the third drawing put the buffer beside the inverter and left ``trig_n`` 2.42 fF of wiring to nets other than VDD, 2.32 fF in the fourth (Detector centring on the drawn core). ``make firing-slope`` on the extracted core: at rest up to 0.142 V/ns and firing from 0.143 V/ns at ff_hot, up to 0.343 and from 0.345 V/ns at the cold, fast-RC crossing; tt 0.213/0.215, ss_cold 0.191/0.192, ss_hot 0.279/0.281, ff_hot_lowrc 0.251/0.253.
     - ramp_mc_fast, 71.8 uA at worst over 30 samples at ff_hot and ff_hot_lowrc; slope_rests, slope_fires, slope_fires_cold_fast_rc and slope_fires_mc on the BigFET's channel current with the core extracted; ``make firing-slope``.
   * - C2
     - The detector sees the supply's peak slew, not its 20 ns average: a 20 ns raised-cosine power-up (peak 0.155 V/ns) and a 20 ns exponential one (peak 0.22 V/ns) fired the clamp at ff_hot nominal, and the datasheet gave no slew limit.
     - moderate
     - The datasheet states the supply's slew limits at each corner (Power-up slew). At ff_hot a raised cosine rests up to a peak slew of 0.157 V/ns and an exponential up to 0.267 V/ns. A 20 ns raised cosine rests there by only 1%, so the datasheet asks for a supply slew of at most 0.13 V/ns over the whole rise, a raised-cosine rise of at least 24 ns.
     - ``make firing-slope``, its raised-cosine and exponential bisections.
   * - C3
     - The model's on-time error rose from 5.1% to 11.4 to 11.9% when the release became slow, because it did not carry the released gate's slow fall.
     - moderate
     - The model carries the gate's fall from a block simulation at the same corner (a fall deck of the output stage). Its on-time error on the fourth drawing is 0.27 to 0.83% at ff_hot, 0.68 to 1.24% at tt and 0.88 to 1.14% at ss_cold, under the 5% aim.
     - ``make model`` on the fourth drawing; rows model_ontime, 0.27 to 1.14%, and model_ontime_100p, 0.30 to 1.10%.
   * - C4
     - ``make crossings`` and ``make model`` had not been rerun after the release and the edge kick changed the circuit.
     - moderate
     - Both rerun on the fourth drawing. ``make crossings`` met every row at every crossing. The 4 kV stretch row came closest, 5.96 V against 6.0 V at ss, -40 C, low R and C, where the on-time ends 448 ns into the zap and the keeper holds the rail, and release_low read 4.98 us at sf, 85 C (Design failures).
     - the crossings document and the model plots, each naming its run.
   * - C5
     - The core measured 1574 um² with its rings after two drawn attempts, against the 1000 um² goal.
     - moderate
     - The third drawing stacks the rows to the width of M2P and C_hold and measures 1246.6 um², with ``x`` and ``hold_n`` still shielded and the divider's wiring raising k by 0.28% at tt and 0.08% at ss_cold and ff_hot. The goal is not eased: after this third recorded attempt it stands in signoff/pending, now with the fourth drawing's 1282.7 um², which adds the settling one-shot's timer (E1).
     - the trigger configuration's area goal (pending); DRC and LVS of the core.
   * - D1
     - With the detector repaired the ramp row hung on the gate's capacitive lift: ``top`` had no pull-down, M2P's drain junction and wiring lifted it with the rail, and MHOLD passed that to the gate, so the BigFET drew 0.149 mA at ff_hot (exploratory run, second drawing), and 150 fF more from VDD to the gate gave 0.536 mA.
     - serious
     - MTOP_PD, a 1/0.5 NMOS from ``top`` to VSS gated by ``drv``: 0.072 mA in the same exploratory run, 0.292 mA with the 150 fF added. It is off for the whole on-time, and MHOLD blocks the gate from it at the release, so the slow release stays. The drawn BigFET and macro keep their added gate coupling to VDD within 50 fF.
     - ramp and ramp_mc_fast, 70.7 uA at ff_hot and 71.8 uA under mismatch; the release, on-time, vf-TLP, holding and bond-wire rows rerun with it, all met (release 3.30 us and on-time 1221 ns at worst, holding 1.27 to 1.66 V, bond-wire release 1.39 us).
   * - D2
     - τ alone could not centre the window: with ``trig_n``'s wiring removed the cold, fast-RC crossing fired at 0.33 to 0.40 V/ns, and a lower R_det to lift ff_hot would raise the crossing too.
     - serious
     - The plan's pfet_01v8_hvt buffer PMOS widened the ratio of the crossing's firing slope to ff_hot's from 2.80 to 2.82 and an lvt MN1 to 2.98, so neither was taken. Shortening MP1 narrowed it (2.80 at L = 2 um, 2.64 at 1, 2.58 at 0.7, 2.50 at 0.5 and at 0.35 um), and over 30 fixed-seed samples at ff_hot the spread fell from 5.8% to 2.2% one sigma (exploratory runs, second drawing with ``trig_n``'s wiring cut). R_det then rose to 35 um to bring the crossing under 0.385 V/ns. The bench bisects to 1%.
     - ``make firing-slope``; slope_fires at 0.385 V/ns and slope_fires_mc at 0.5 V/ns with 30 samples at the crossing, 206 to 256 mA with 100 mA asked; slope_rests at 0.13 V/ns, 84.4 uA at ff_hot with 1 mA allowed.
   * - D3
     - A wider pull-up defeats itself, because MP1's gate is ``x`` and adds to C_det's lag, and ``trig_n``'s remaining wiring had no budget.
     - serious
     - MP1 stronger by length (0.42/0.5), and ``trig_n`` short, with 2.32 fF of wiring to nets other than VDD computed from the fourth drawing's extraction (2.42 fF in the third), within the 3 fF budget. It is not flanked by VDD over its whole length: 1.73 fF of the 2.32 fF go to VSS, against 1.23 fF to VDD, because ``trig_n`` stays inside the detector and crosses the taps between rows A and B on a met2 jumper.
     - the extracted netlist's ``trig_n`` capacitors (Layout of the trigger core); ``make firing-slope`` at ff_hot.
   * - E1
     - Late detection at ss, -40 C, low R and C, 100 pF: the rail's dip pulled ``settle`` down, and 7 of 30 samples let go early (21 ns).
     - serious
     - One-shot kicked by ``drv``, timed by lvt MTIMER.
     - ontime_mc_cold_fast_rc, 961 ns.
