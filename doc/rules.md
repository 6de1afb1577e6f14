# Rules for the blocks not yet built

Only the bridge power stage, its storage capacitor, its active diodes and the control rail exist so far. The blocks that are still to be designed must meet the rules below, which came out of the second review of the plan. This note serves as the description of each block until the block has a design note of its own. Each rule carries its own rows, which stay on the pending list until the block and its bench exist. Every number names the study or hand calculation that produced it. The study decks are in `doc/studies/` (see [Running the studies](#running-the-studies)).

## Overvoltage detector and step bench

In doubler mode VDC is the sum of the two capacitor voltages. When the input steps up, one capacitor charges to the new peak while the other still holds the old one, so VDC heads for the old peak plus the new one. The overvoltage detector must open the doubler before VDC reaches 5.5 V.

The delay from VDC crossing 4.4 V to the gates of the AC2-to-VMID and VMID switches at half swing must be at most 3 ns at every corner. A detector that is slower than that needs a clamp that holds VDC below 5.5 V on its own until the switches have moved. By hand, such a clamp must sink about 60 mA, which is 200 pF charged at the 0.3 V/ns that the study shows near 4.4 V.

The 3 ns limit comes from `doubler_step.sp` at tt. The deck holds the behavioural doubler of the shared study `ideal_doubler.sp` (ideal comparators, 5 Ohm mode switches) with an ideal detector whose delay is td. The table gives the peak VDC after a step to 4 V peak that starts at a zero crossing, on a positive half cycle (phase 0) or a negative one (phase 0.5). Two starting points were run. The first is 2.1 V peak with no load (BURST low), where VDC settles at 4.14 V with VMID at 2.05 V. The second is the locked step bench's own start, 1.5 V peak into 1 kOhm, where VDC settles at 1.61 V with VMID at 0.64 V.

| td | 2.1 V, no load, phase 0 | 2.1 V, no load, phase 0.5 | 1.5 V, 1 kOhm, phase 0 | 1.5 V, 1 kOhm, phase 0.5 |
|---|---|---|---|---|
| 0 | 4.40 V | 4.40 V | 4.41 V | 4.40 V |
| 2 ns | 4.73 V | 4.90 V | 4.98 V | 4.62 V |
| 3 ns | 4.91 V | 5.14 V | 5.25 V | 4.69 V |
| 4 ns | 5.08 V | 5.35 V | 5.51 V | 4.73 V |
| 5 ns | 5.25 V | 5.54 V | 5.75 V | 4.74 V |
| 6 ns | 5.39 V | 5.69 V | 5.97 V | 4.74 V |
| 8 ns | 5.63 V | 5.93 V | 6.34 V | 4.74 V |
| 10 ns | 5.78 V | 6.05 V | 6.62 V | 4.74 V |
| 20 ns | 5.85 V | 6.07 V | 6.84 V | 4.74 V |

The longest delay that keeps every case below 5.5 V is 3 ns (5.25 V). The 1.5 V start at 1 kOhm is the hardest case, even though the first half cycle after the step peaks well below 5.5 V. At 1 kOhm the small C_bottom carries the load current alone for half of each cycle, so VMID sits low and swings down to -0.75 V, where the body diode of N2 holds it. The first positive half cycle then charges C_top to about 3.5 V, and the next negative half cycle drives VMID up through N1 at nearly the full slope of the coil. A detector of 20 ns therefore fails the locked row step_peak (6.84 V), so the locked bench is not blind to a slow detector. Note that the sense of the step matters. Each start has its worst case on a different half cycle.

The step benches print these figures, read on nets that are labelled in the top cell (VMID and the gates of both mode switches):

| Row | Figure | Limit | Bench |
|---|---|---|---|
| step_peak_phase | step.vdc_peak_v | at most 5.5 V, with `at = {phase = [0, 0.5]}` | step |
| step_high_peak | step_high.vdc_peak_v | at most 5.5 V, with `at = {phase = [0, 0.5]}` | step_high |
| step_high_mode | step_high.in_bridge | at least 1, with `at = {phase = [0, 0.5]}` | step_high |
| ovd_delay | step.ovd_delay_ns | at most 3 ns | step |

The bench `step` keeps its locked stimulus and takes a parameter `phase` for the half cycle on which the step starts. The bench `step_high` starts at 1.5 V peak from a zero state with VLOAD open and BURST low. Once doubler mode holds, it raises the input to 2.1 V peak over 2.5 us, holds it for 1 us and steps it to 4 V peak at a zero crossing. `ovd_delay_ns` is the time from VDC crossing 4.4 V upward to the VMID switch's gate at half swing. A run in which the mode never changes prints the time from the crossing to the end of the run, which fails the row. If the design holds VDC with a clamp instead, ovd_delay is left out and the peak rows alone hold the rule.

## POR and brown-out

A loss of field drains C_top into the load. At 4 V peak into 1 kOhm the bridge with active diodes holds VDC near 3.4 V (study `ideal_comparator.sp`). Once the field stops, VDC decays with a time constant of 177 ns (C_top at the low capacitor corner, 110 units from the kit's `parameters_cap_low.spice`, with 1 kOhm). By hand it reaches the falling threshold of 0.9 V after 177 ns x ln(3.4 V / 0.9 V) = 235 ns.

Logic supplied from VDC cannot be trusted to hold its state below 0.91 V, the highest NMOS threshold (study `thresholds.sp`, ss at -40 C). The time that VDC leaves between the falling threshold and that level is 177 ns x ln(0.9 V / 0.91 V) = -2 ns, and with the threshold at the low edge of its 10 % band (0.81 V) it is -21 ns. The time is negative because VDC has already passed 0.91 V when it crosses the threshold. Even the band's upper edge (0.99 V) would leave only 15 ns. With the falling threshold at or below 0.91 V, VDC gives the brown-out detector no time at all.

The brown-out detector must still pull PGOOD low within 30 ns of VDC crossing the falling threshold, at every corner. Once it has tripped, PGOOD must stay low until VDC is back above the rising threshold, and for at least 74 ns (one input cycle), so that every reset taken from PGOOD sees a full pulse across an edge of the coil clock. The start-up sequence then runs again from its first step, and the load switch must be off before PGOOD rises again.

The detector, the reference it compares with and the logic that drives PGOOD must therefore run from the control rail VCTL and not from VDC. VCTL comes from the auxiliary charge pump, is ORed with VDC and has a storage capacitor of its own (C_ctl). The pump stops with the field, and from then on C_ctl alone supplies the control current I_ctl. Over a time t, VCTL droops by

```
dV = I_ctl x t / C_ctl
```

For example, 20 uA on 10 pF droops 60 mV in 30 ns. Note that the rail must hold from the moment the field stops, not only from the crossing, because a VCTL that has drooped to VDC is then fed through the OR and follows VDC down. The time t is therefore the crossing time plus 30 ns, which is 265 ns at the low capacitor corner and 328 ns at the high one (see below). The same 20 uA and 10 pF droop 0.53 V and 0.66 V over those times. The OR must also block current from VCTL back into VDC, because the 1 kOhm load would otherwise drain 10 pF with a time constant of 10 ns.

The 30 ns response is then set by the storage on VCTL. The design note of the control rail must give, at every corner, the VCTL reached at 4 V peak, C_ctl, I_ctl and the minimum supply of the detector and the PGOOD logic. It must show that VCTL, less its droop over the crossing time plus 30 ns, stays above that minimum.

The bench `brownout` runs 4 V peak into 1 kOhm on VLOAD with BURST high from a zero state. Once the load has been on for 1 us, the field is switched off for `gap_us` and then back on, and the run continues until the load is on again or 25 us have passed. At the low capacitor corner even the shortest gap (0.3 us) takes VDC below 0.9 V, which it reaches after 235 ns.

| Row | Figure | Limit | Meaning |
|---|---|---|---|
| brownout_caught | brownout.missed_dips | at most 0 | 1 if VDC fell below the falling threshold and PGOOD stayed above VDC/2 |
| brownout_response | brownout.response_ns | at most 30 ns | VDC crossing the falling threshold to PGOOD falling below VDC/2 |
| brownout_hold | brownout.pgood_low_ns | at least 74 ns | time that PGOOD stays low |
| brownout_release | brownout.pgood_rises | exactly 1 | PGOOD rises after the gap, counted as in the other benches |
| brownout_restart | brownout.load_delay_ns | at least 0 ns | load switch turn-on after the gap minus the PGOOD rise after the gap |

Every row is run with `at = {gap_us = [0.3, 0.5, 1, 2, 5]}`. A run in which PGOOD never falls prints the gap length in ns as `response_ns` and 0 as `pgood_low_ns`.

At ss_cold the margin of the shortest gap is small. C_top is at the high capacitor corner there (224 pF from the kit's `parameters_cap_high.spice`, a time constant of 224 ns), so by the same hand calculation VDC reaches 0.9 V after 298 ns, only 2 ns before the field returns. A falling threshold at the band's low edge (0.81 V, 322 ns) is not reached at all. A run in which VDC stays above the falling threshold leaves PGOOD high, as it should, but fails brownout_response and brownout_hold. If the 0.3 us gap fails at ss_cold, check the lowest VDC of that run before you treat the failure as a fault of the detector.

## Load switch and its start-up measurement

The load switch must stay off from zero supply until PGOOD has risen and BURST asks for the load. Its turn-on is therefore measured from the start of the run, as the first time at which VDC minus LOAD_GATE exceeds 0.5 V. That level lies 0.4 V below the lowest PMOS threshold (0.90 V, study `thresholds.sp`, ff at 85 C), so a switch that conducts before PGOOD is seen at once, even when LOAD_GATE later rises and falls again. This replaces the convention in which the switch turns on when LOAD_GATE has fallen halfway from VDC.

The pull-up on LOAD_GATE and the gate driver must keep VDC minus LOAD_GATE below 0.5 V through the fastest rise of VDC, which is start-up at 5 V peak. With 1 kOhm fitted on VLOAD, VLOAD must stay below 50 mV until PGOOD rises. That is 50 uA through the switch, and less than a tenth of the lowest NMOS threshold (0.67 V, study `thresholds.sp`, ff at 85 C), so nothing in the load can start.

| Row | Figure | Limit | Bench |
|---|---|---|---|
| load_after_por (locked) | startup.load_delay_ns | at least 0 ns | startup, turn-on measured as above |
| load_off_at_start | startup_load.vload_early_mv | at most 50 mV | startup_load |
| load_after_por_loaded | startup_load.load_delay_ns | at least 0 ns | startup_load |

The bench `startup_load` applies 4 V peak to a zero state with 1 kOhm on VLOAD and BURST high. `vload_early_mv` is the highest VLOAD before PGOOD rises, taken over the whole run if PGOOD never rises. The measurement needs a unit case in which LOAD_GATE stays at VSS while VDC rises, and which must give a negative delay.

## POR nominal

At 1.5 V peak the block must release PGOOD while the bridge is still passive. The passive bridge with cross-coupled PMOS gates conducts backwards whenever the coil is below VDC, so its unloaded VDC settles within 2 us at a level set by that reverse current, well below the input peak. The rising threshold can lie 10 % above its nominal (row por_threshold), so the nominal must be chosen so that 1.1 times the nominal lies below the lowest passive unloaded VDC at 1.5 V peak over the corners. To keep the release independent of the POR comparator's speed, the +10 % edge must lie below the valley of the ripple, not only below the mean.

The settled VDC was taken from `passive_unloaded.sp` on the extracted `rectifier` with G1 on AC2 and G2 on AC1 (the rectifier before its active diodes; the deck now holds EN low instead), 1.5 V peak from a zero state, over the last 20 cycles of each run. No load means a 1 TOhm resistor on VDC. The corners are the plan's, with the resistor and capacitor corners set as signoff sets them.

| Corner | Netlist | Load | Run | Mean VDC | Ripple valley | Ripple peak |
|---|---|---|---|---|---|---|
| tt | wire resistance and capacitance | none | 4 us | 1.324 V | 1.292 V | 1.360 V |
| ss_cold | wire resistance and capacitance | none | 4 us | 1.371 V | 1.353 V | 1.391 V |
| ff_hot | wire resistance and capacitance | none | 4 us | 1.280 V | 1.230 V | 1.336 V |
| tt | capacitance only | none | 40 us | 1.328 V | 1.295 V | not measured |
| ss_cold | capacitance only | none | 40 us | 1.374 V | 1.357 V | not measured |
| ff_hot | capacitance only | none | 40 us | 1.285 V | 1.232 V | not measured |
| tt | wire resistance and capacitance | 10 kOhm | 12 us | 1.300 V | 1.265 V | 1.339 V |
| ss_cold | wire resistance and capacitance | 10 kOhm | 12 us | 1.341 V | 1.320 V | 1.364 V |
| ff_hot | wire resistance and capacitance | 10 kOhm | 12 us | 1.261 V | 1.208 V | 1.319 V |

The unloaded means over the 20 cycles ending at 2, 3 and 4 us (at 20, 30 and 40 us with capacitance only) agree within 10 uV, and the 10 kOhm means ending at 6, 9 and 12 us within 1 uV, so every figure is settled. The lowest unloaded VDC is that of ff_hot with wire resistance, 1.280 V with a valley of 1.230 V.

The POR's nominal rising threshold is 1.0 V and its falling threshold 0.9 V. The +10 % edge of the rising threshold is then 1.1 V, which lies 130 mV below the ff_hot valley and 180 mV below its mean. The lower falling threshold takes away the time that VDC used to give the brown-out detector (see [POR and brown-out](#por-and-brown-out)).

| Row | Figure | Limit | Bench |
|---|---|---|---|
| passive_por_margin | passive.por_margin_mv | at least 0 mV | passive |
| doubler_por_high_mode | doubler_por_high.in_doubler | at least 1 | doubler_por_high |
| doubler_por_high_release | doubler_por_high.pgood_rises | exactly 1 | doubler_por_high |

The bench `passive` (`benches/passive.sp`) runs on the rectifier today. It prints `vdc_min_v`, the ripple valley over the last 20 cycles of 4.4 us, and `por_margin_mv`, that valley less 1.1 times the POR's nominal rising threshold. The bench holds the nominal at 1.0 V until the POR bench exists, and the row passive_por_margin is judged on that value. The bench holds EN low, so the active diodes never take over and their passive drive ties each PMOS gate to the other AC node. In the sign-off run of the issue 16 landing (run table) the margin is 191 mV at tt, 274 mV at ss_cold and 113 mV at ff_hot at a maximum step of 0.5 ns, so the row passes. The 0.1 ns run differs by less than 0.2 mV. At tt and ff_hot the mean VDC moves by 0.01 % and 0.0003 % between the last two 20-cycle windows. At ss_cold it still rises by 0.58 %, so the valley there is lower than the settled one and the margin errs low. With the PMOS gates wired straight to the other AC node it was 195, 257 and 133 mV in an earlier rectifier's run. The bench `doubler_por_high` is the doubler bench with the POR's rising threshold placed at 1.1 times the nominal through a bench parameter, so that the band's upper edge is tested at every corner as the plan's listed case tests the lower one.

## Control rail and bootstrapped switch

The auxiliary charge pump heads for about twice the input peak, 10 V at 5 V peak, and only its clamp keeps VCTL below the 5.5 V that the gate oxide tolerates. The gate of the AC2-to-VMID switch sits near VMID plus VCTL, and VMID is pulled to VSS when doubler mode ends, so the gate can be left far above both channel terminals of the switch. Neither voltage is seen by any locked row.

VCTL, and the gate of the bootstrapped switch against each of its channel terminals (VMID and AC2), must stay at or below 5.5 V at every corner. The clamp's design target stays below 5 V at 5 V peak. VCTL, VMID and the bootstrapped gate are labelled in the top cell so that the benches can read them under a layout fault, as LOAD_GATE is.

| Row | Figure | Limit | Bench |
|---|---|---|---|
| startup_high_vctl | startup_high.vctl_peak_v | at most 5.5 V | startup_high |
| startup_high_boot | startup_high.boot_vgs_peak_v | at most 5.5 V | startup_high |
| startup_high_peak | startup_high.vdc_peak_v | at most 5.5 V | startup_high |
| step_vctl | step.vctl_peak_v | at most 5.5 V | step |
| step_boot | step.boot_vgs_peak_v | at most 5.5 V | step |
| step_high_vctl | step_high.vctl_peak_v | at most 5.5 V | step_high |
| step_high_boot | step_high.boot_vgs_peak_v | at most 5.5 V | step_high |

The bench `startup_high` applies 5 V peak to a zero state with VLOAD open. `boot_vgs_peak_v` is the highest of the gate-to-VMID and gate-to-AC2 voltages, in magnitude, over the whole run.

## Running the studies

The studies of the drivers and the control rail (`forced.sp`, `drivers_op.sp`, `vdc_detector.sp`, `handover_probe.sp`, `pump_iv.sp` and `control_op.sp`) are benches of `doc/studies/studies.toml` and run through `signoff sim`. `make study-config` appends them to a copy of `signoff/frontend.toml` in `build/study/`, for example:

```
make study-config
signoff sim build/study/frontend_study.toml forced --schematic --corner ss_cold --at vctl=2.4,5 --at peak=2.5
```

The older studies below run through `doc/studies/run_study.sh`, which keeps its own copy of signoff's corner settings and makes a folder for the run, copies in the corner file and the bridge bench's `turnoff.inc`, includes the netlist, writes a `.spiceinit` for one ngspice thread, and replaces any value on the deck's first `.param` line. The corner files `corner_tt.inc`, `corner_ss_cold.inc` and `corner_ff_hot.inc` hold the kit's tt, ss and ff sections with the resistor and capacitor corners swapped in (high for ss_cold, low for ff_hot), as signoff does. For example:

```
signoff extract signoff/frontend.toml rectifier
doc/studies/run_study.sh doc/studies/passive_unloaded.sp ff_hot build/extracted/rectifier.spice build/study/passive_ff tstop=4u
doc/studies/run_study.sh doc/studies/doubler_step.sp tt /dev/null build/study/step_b vlow=1.5 rl=1k phase=0 td=3n
```

The extraction writes the rectifier with capacitance only, as the benches hold it. The runs with wire resistance used the same cell extracted while the rectifier had `parasitics = "rc"`. On a shared 8-core machine these ran at 160 to 230 s per simulated microsecond, against about 12 s with capacitance only, and the mean VDC differs by 3 to 4 mV between the two. The extrapolation of `passive_unloaded.sp` (`vdc_settled`) is only meaningful when its three windows do not overlap, which takes a run of 6 us or more. The 4 us runs above did not need it, because their windows already agreed.

The doubler study takes no netlist, so `/dev/null` stands in for it. It keeps the `method=gear` of the shared deck, and each run takes about 30 s.
