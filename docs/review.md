# Design review findings

Each finding of the plan's design review (R1 to R9) is listed with the test or run that must show its fix, and where it stands. Only the bridge power stage and its storage capacitor are built, so most fixes wait for their block. The pending list (`signoff/pending`) names every row that is not met yet.

| No. | Finding | Test or run that shows the fix | Status |
|---|---|---|---|
| R1 | POR hysteresis has the wrong sense | POR bench at every corner, rows por_single_release and por_hysteresis, fault por_hysteresis_threshold | Open. The POR cell and its bench are not built. |
| R2 | Bridge mode stores charge on C_top only | Bridge and heavy benches with the capacitor as built, row heavy_mode | Partly built. C_top is drawn as 110 units of 30 um x 30 um (200.5 pF nominal) and both benches run on the extracted rectifier. Its series resistance from the VDC pin is 0.064 Ohm at every corner (row vdc_esr, at most 0.5 Ohm), down from 6.8 Ohm, so the ripple current of bridge mode no longer passes a narrow feed. heavy_mode waits for the mode logic. |
| R3 | Control circuits have no headroom at ss_cold | Control-rail bench at 1.5 V peak and ss_cold (VCTL at least 2.4 V), the listed ss_cold case with the POR at its low band edge, the doubler rows at ss_cold | Open. The control rail is not built. |
| R4 | The hand-over at PGOOD collapses VDC | Doubler bench at ss_cold, row doubler_single_release | Open. The POR, drivers and doubler are not built. |
| R5 | The strobed doubler exit lets VDC pass 5.5 V | Step and start-up benches at every corner, rows step_peak, step_mode and startup_peak | Open. The overvoltage detector and both benches are not built. The second review's case 1 adds a step from 2.1 V peak (see the rules for blocks not yet built). |
| R6 | The doubler's switches conduct backwards or not at all | Doubler bench at every corner with doubler.pce_pct and the reverse charge through N1 | Open. The doubler is not built. |
| R7 | The load switch's turn-on cannot be seen on an open VLOAD | Row load_after_por measured on LOAD_GATE, and a unit case with an early edge | Open. The load switch is not built. |
| R8 | Own checks read sign-off output that does not exist yet | Rows pce_hand_model, model_vdc and model_pce, fault model_mode_swap, unit cases with missing or garbled inputs | Partly built. pytest holds unit cases only and reads no sign-off report. The bridge bench's PCE is computed a second time from the raw waveforms in a unit case. |
| R9 | The front-end sign-off cannot fit its time budget | `docs/runs.md` with the measured rate, and the CI time of each landing | Built for the bridge. The rate of the extracted rectifier is measured and the plan is projected against the 40-minute budget in the run table. |
