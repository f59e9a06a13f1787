Design review
=============

The plan was reviewed twice before and during the first circuit, each time by reading the requirements and the plan and working concrete cases by hand. The table keeps every fault that was shown, what we did about it and the run or test that now covers it. R1 to R6 come from the first review, S1 to S3 from the second. Figures are schematic figures from the last whole ``signoff run signoff/misfire_guard.toml`` unless a row says otherwise.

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
     - MSET 10 um, C_hold 150 fF, stage-1 turn-on device 8 um, weak stage-2 pull-down, and a fast path from ``trig`` to the stage-2 PMOS gate. The gate reaches 1.2 V within 0.2 ns of the rail passing 1 V at tt, which already carries the zap current. The onset figure as defined (gate past 1.5 V) reads 1.67 ns at tt because the clamp then holds the rail itself under 1.5 V until the zap current passes 0.6 A.
     - hbm bench with 10 ps steps throughout, printing ``vpeak`` and ``onset``. vpeak 2.38 to 2.75 V over the corners.
   * - R2
     - Detector too slow for 0.5 V/ns. A 1.5 ns detector lags by less than the kit's PMOS threshold, so the pulse never fires the clamp.
     - serious
     - τ = 3.0 ns at tt, placed between the firing bound at ss_hot and the ramp bound at ff_hot from the thresholds table. Skewed inverter with a 6 um PMOS.
     - detect bench, rows detect_fires and detect_rests at every corner: 0.92 to 0.99 V and 0.20 to 0.24 V of margin. pulse and ramp rows.
   * - R3
     - HBM tail. With a large divider ratio MREST is strong at the 2 to 4 V HBM rail, so the clamp lets go with 0.4 to 1.3 A flowing and re-fires high.
     - serious
     - The plan's fix (a small ratio, with MCLR grounding ``bias`` early in the edge) cannot work from an unpowered start, see Design failures. We use k = 0.75 with an lvt MREST. At 2 kV the falling rail pulls ``hold_n`` down through C_hold and the gate holds to the end of the record at tt and the slow corners. At ff_hot the gate lets go after about 290 ns and a re-fire keeps the rail under 5 V. At 4 kV the gate lets go after 86 ns at tt and re-fires at 3.97 V.
     - hbm bench printing ``hold`` and ``vhbm_release``; row hbm_2kv_hold, still open at ff_hot and ff_hot_lowrc and listed as pending.
   * - R4
     - On-time beyond the 2 us pulse. When the pulse ends the gate follows the falling rail, so the measure reads the pulse end or never ends.
     - serious
     - The pulse measure stops at the pulse end and reports the pulse width as a lower bound if the gate is still high, and fails if the gate never rose. The model bench will run its own 10 us pulse.
     - pytest cases for the on-time measure: gate falling at 700 ns, gate high at 2 us, gate never rising, empty, garbled and truncated raw files.
   * - R5
     - Re-fire on release. The rail recovers on the BigFET's Miller plateau at I_pd/C_gd, and a pull-down that grows with the rail pushes that slope above the firing slope.
     - serious
     - The stage-2 pull-down is a 1/0.5 um device, weak at the 0.8 V rail where the release begins.
     - release bench printing ``slope`` and ``trig``: 0.007 to 0.011 V/ns and at most 0.10 V over the corners where the clamp lets go. ss_cold does not let go within 8 us (row release, pending).
   * - R6
     - CPU time. About 97 runs, 30-sample rows and a BigFET of 400 instances could pass the 30 minute budget.
     - moderate
     - One BigFET instance with nf = 400. The planted fault is aimed at hbm_2kv_tt, one run. The release deck takes steps of at most 1 ns.
     - Run times in the design note: at most 7.6 s a run, release at ss_cold 0.6 s, the whole ``signoff run`` 42 s of rows and 9 s of faults. CI prints the time of each ``signoff run``.
   * - S1
     - The clamp lets go during a 2 kV zap while the tester's capacitor still holds 150 V, and with 500 pF on the rail the slow rise does not re-fire it, so the rail climbs past 5 V.
     - serious
     - We hold the clamp to a stricter rule than a re-fire: the row hbm_2kv_hold asks that at most 5 V is left on the 100 pF when the gate lets go. It holds at tt, ss_cold and ss_hot (0.44 to 0.64 V left) and fails at ff_hot and ff_hot_lowrc (280 to 290 V left). We also limit the domain decoupling to 100 pF (S3). Still open.
     - row hbm_2kv_hold at every corner; row hbm_2kv_100p (vpeak 2.10 to 4.40 V); pending.
   * - S2
     - A slow supply rise at ff_hot leaves ``hold_n`` low, MCLR off and ``bias`` riding up with VDD, so the BigFET loads the starting supply for about 100 us.
     - serious for the plan
     - Already handled by the divider of the bias network: C_bot holds ``bias`` near VSS while the rail rises slowly, so MREST is on from the start and ``hold_n`` follows the rail.
     - powerup bench, row powerup_slow at ff_hot for 1 us, 100 us and 10 ms rises: 0.55 uA, 42 uA and 41 uA of BigFET current, the last two its leakage at 1.98 V and 85 C.
   * - S3
     - More decoupling stops the detector from firing. 330 pF limits the 5 V, 50 Ohm pulse to 0.3 V/ns, so the clamp stays off while the rail charges to 5 V.
     - serious
     - Confirmed at tt: with 330 pF the pulse bench finds no on-time. The claim is replaced by a stated domain decoupling of 10 to 100 pF. At 100 pF the on-time misses at ff_hot_lowrc (383 ns). Still open.
     - rows ontime_100p and hbm_2kv_100p at every corner; ontime_100p pending.
