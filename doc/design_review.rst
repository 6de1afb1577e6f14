Design review findings
======================

This table holds every finding of the first four reviews of the plan: R1 to
R9 of the first, S1 to S5 of the second, T1 to T5 of the third and U1 to U5
of the fourth (Design review of the front-end plan), and V1 of the fifth and
W1 of the sixth, which the reference cell answers. The first two reviews gave no
severity, so those rows say "not rated". A finding is closed only when the
test or run in its last column passes. The figures come from the sign-off run
of the issue 25 landing in the run table (Sign-off runs and their cost, Whole
runs), unless a row names another run. ``signoff/pending`` lists every row
that is not met yet.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 30 35

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and where it stands
   * - R1
     - The POR's hysteresis resistor in the lower leg puts the falling
       threshold above the rising one, so PGOOD chatters at 1.5 V peak.
     - not rated
     - Resistor in the upper leg, bypassed while PGOOD is high. Not built.
     - POR bench at every corner, rows por_single_release and
       por_hysteresis, fault por_hysteresis_threshold. Open, listed.
   * - R2
     - With 200 pF split evenly, C_top is 100 pF and the bridge's ripple
       doubles.
     - not rated
     - C_top alone is 110 units of 30 um (200.5 pF nominal). C_bottom, the
       VMID switch and the filtered mode input are not built.
     - Bridge and heavy benches on the extracted rectifier: PCE 73.29,
       72.97 and 72.98 % at 1 kOhm. Row vdc_esr: 0.064 Ohm. heavy_mode waits
       for the mode logic.
   * - R3
     - At ss_cold the control circuits have no headroom on VDC.
     - not rated
     - Auxiliary charge pump on VCTL, built. mv no longer leaks from VCTL
       into VDC, but once the active diodes run VDC falls to about 1.05 V,
       and the pump over it holds too little (Control rail, What is not
       met).
     - Rail bench, row rail_vctl: lowest VCTL 2.332 V at tt and 2.215 V at
       ff_hot against 2.4 V. Hand-over bench at
       ss_cold, row handover_hold: never enabled, because RDY waits for
       VDC; without that wait VDC fell to 0.83 V in three attempts. Both
       missed and listed.
   * - R4
     - The hand-over at PGOOD collapses VDC before the first strobe.
     - not rated
     - Fixed start-up sequence after PGOOD. Drivers-ready level built, the
       rest not.
     - Doubler bench at ss_cold, row doubler_single_release. Open, listed.
   * - R5
     - The strobed doubler exit lets VDC pass 5.5 V.
     - not rated
     - Continuous overvoltage detector at 4.4 V, two strobes to enter the
       doubler. Not built.
     - Step and start-up benches, rows step_peak, step_mode and
       startup_peak. Open, listed.
   * - R6
     - In doubler mode N1 conducts backwards and the AC2-to-VMID switch has
       no gate drive.
     - not rated
     - N1 on its own comparator, N2's gate at VSS, bootstrapped AC2-to-VMID
       gate. Not built.
     - Doubler bench with PCE and the reverse charge through N1. Open.
   * - R7
     - The load switch's turn-on cannot be seen on an open VLOAD.
     - not rated
     - LOAD_GATE labelled with a pull-up. The measure became S3's. Not
       built.
     - Row load_after_por and a unit case with an early edge. Open, listed.
   * - R8
     - Own checks read sign-off output that does not exist yet.
     - not rated
     - The bridge bench's post scripts print model_error_pct in every run,
       and pytest holds unit cases only.
     - Row pce_hand_model: 0.41, 0.56 and 0.94 points. The model rows wait
       for the model.
   * - R9
     - The front-end sign-off cannot fit its time budget.
     - not rated
     - Measured rates, 0.5 ns where the figures agree, shorter benches.
     - Run table, Projection of the plan on 2 cores, and the CI time of
       this landing.
   * - S1
     - An input step in doubler mode drives VDC past 5.5 V.
     - not rated
     - Overvoltage path within 3 ns, or a 60 mA clamp. Not built.
     - Study ``doubler_step.sp`` (behavioural, tt): 6.84 V with 20 ns.
       Rows step_peak_phase, step_high_peak, ovd_delay. Open, listed.
   * - S2
     - A short field gap browns out the load while PGOOD stays high.
     - not rated
     - PGOOD falls within 30 ns and stays low one cycle. Not built.
     - Brownout bench, gaps of 0.3 to 5 us, five rows. Open, listed.
   * - S3
     - The halfway-fall convention misses a load switch that conducts from
       the start.
     - not rated
     - Turn-on where VDC minus LOAD_GATE first exceeds 0.5 V. Not built.
     - Rows load_off_at_start and load_after_por_loaded. Open, listed.
   * - S4
     - The POR's band lies above the passive bridge's VDC at 1.5 V peak.
     - not rated
     - Nominal rising threshold 1.0 V, falling 0.9 V.
     - Row passive_por_margin: 189, 273 and 110 mV, met. The doubler case at
       the band's upper edge waits for the doubler.
   * - S5
     - No row reads VCTL or the bootstrapped gate.
     - not rated
     - Rows for both at 5.5 V or less.
     - Row rail_clamp: highest VCTL at 5 V peak 4.51, 4.52 and 4.48 V, met.
       The other rows wait for their benches.
   * - T1
     - The VDC detector trips 0.36 to 0.58 V below the drivers-ready level,
       so the bridge stays passive from 3 to 3.5 V peak at ss_cold.
     - high
     - Both levels from the same detector circuit, the VDC detector's mirror
       a third as strong, its pull-up on VDC, with hysteresis (Control rail,
       Detector levels).
     - Row levels_order: 0.268, 0.254 and 0.279 V, met. Bench midrange: the
       active diodes take over at every point from 2.5 to 3.5 V peak, and
       midrange_pce is met (67.77 % at 2.5 V peak and ss_cold).
   * - T2
     - The comparator's output stops at the AC node, so the drivers fail
       when VCTL is far above VDC.
     - high
     - The input current mirrored onto a load from VCTL, the bias from VDC
       (Bridge power stage and storage capacitor, Active diodes).
     - Row midrange_toff: 2.10 to 3.18 ns at 2.5 V peak, missed and listed;
       -0.07 to 1.36 ns at 3 and 3.5 V peak. The study forced.sp holds 0.68
       to 0.91 ns at 2.5 V peak for VCTL 2.4 to 5 V on the schematics.
   * - T3
     - RDY chatters at 1.5 V peak and tt.
     - medium
     - RDY latched until EN falls, the bias started before the passive drive
       lets go.
     - Rows rail_rdy and midrange_rdy: one rise at every point where RDY
       rises; at 1.5 V peak and ss_cold none (listed). rail_settled met at
       0.08 % or less.
   * - T4
     - The stopped pump's devices see 5.9 V, and the regulation trip lies
       at 5.31 V at ss_cold.
     - high
     - Each top plate tied to its AC node while OFF is high (ta1, ta2); the
       regulation detector's mirror four times as wide (Control rail, Charge
       pump).
     - Row pump_stress: 5.02, 5.12 and 4.92 V at 5 V peak, met. Row
       reg_trip (levels bench): 4.02, 4.77 and 3.34 V, met.
   * - T5
     - In doubler mode the passive drive shorts C_top into VMID.
     - high
     - MODE disables the passive drive and holds G2 at VCTL, not built yet
       (issue Doubler drive). The control cell's MODE cuts the pump's second
       half, built; the first half then has no clock (Control rail, Doubler
       mode).
     - Row mode_hold: 6.87, 6.12 and 7.02 uA RMS through CF2's AC node with
       MODE high, against 78 to 246 uA with MODE low, met. Doubler bench.
       Open.
   * - U1
     - The VMID switch is open at cold start, and closing it drops VDC to a
       fifth.
     - high
     - The switch's gate comes up with VDC or the coil. Not built yet
       (issue Split storage).
     - Bridge and passive benches print VMID, under 50 mV. Open.
   * - U2
     - Below about 0.9 kOhm the doubler gives less than the bridge, and the
       mode rule cycles through brown-out.
     - high
     - A brown-out in doubler mode inhibits the doubler until power-on. Not
       built.
     - The mode logic's bench at 2.2 V peak into 0.3 kOhm. Open.
   * - U3
     - Below the VDC trip VCTL sits 2.0 to 2.2 V above VDC.
     - high
     - Drivers that work for VCTL up to 5.0 V (the fold), and a ready level
       that tracks the thresholds.
     - Bench midrange at 3 V peak: VDC above the trip at every corner, PCE
       74.1 to 75.5 %. At 2.5 V peak and ss_cold the pump runs, and
       midrange_pce is met at 67.77 %. At the crossing ss 85 C with low R
       and C (make crossings, run table) it reads 62.45 % at 2.5 V peak,
       listed as misses:crossing_midrange_pce.
   * - U4
     - The time budget leaves out the second and third reviews' benches.
     - high
     - Every bench of the plan projected with its run count, and the cuts
       chosen.
     - Run table, Projection of the plan on 2 cores. The projection is
       over 40 minutes, and the table names the benches that are over.
   * - U5
     - An operating-point bench of its own leaves pce_hand_model without a
       figure.
     - medium
     - The operating point runs as a post script of the bridge bench, in the
       transient's folder, on the drivers' and rail's schematics. A command
       bench, as the review proposed, receives one cell's netlist, and the
       transient needs the rectifier and the rail.
     - Row pce_hand_model in every sign-off run, ``tests/test_hand_op.py``.
       Met.
   * - V1
     - The comparators' bias tracks VDC: too much current at high input,
       too slow at low input.
     - high
     - The reference cell gives constant bias currents from VCTL (Reference
       and bias cell). The active diodes still take their bias from VDC;
       they move onto the cell's IBA1 and IBA2 with the lean comparators.
     - Row ref_bias_spread: the five outputs within 2.6, 6.9 and 4.5 % of
       their nominals at tt, ss_cold and ff_hot in the sign-off run of the
       issue 26 landing. The drivers' budget and the midrange rows stay
       open until the comparators use it.
   * - W1
     - The POR and RDY act on a reference that has no supply or has not
       settled.
     - high
     - REFOK with hysteresis, high once VREF has settled, from a comparator
       of VCTL's divider against a filtered copy of VREF and a timer. Not
       yet wired to PGOOD or RDY.
     - Bench reference_start, rows ref_start, refok_settled and refok_drop.
       On the 1 us fall REFOK of the extracted cell stays high below VMIN,
       and on the 20 us ramp VREF reads up to 2.4 % high until the ramp
       ends. Listed (Reference and bias cell, What is not met).
