# Design review findings

Each finding of the plan's design review (R1 to R9) is listed with the test or run that must show its fix, and where it stands. Only the bridge power stage, its storage capacitor, its active diodes and the control rail are built, so most fixes wait for their block. The pending list (`signoff/pending`) names every row that is not met yet.

| No. | Finding | Test or run that shows the fix | Status |
|---|---|---|---|
| R1 | POR hysteresis has the wrong sense | POR bench at every corner, rows por_single_release and por_hysteresis, fault por_hysteresis_threshold | Open. The POR cell and its bench are not built. |
| R2 | Bridge mode stores charge on C_top only | Bridge and heavy benches with the capacitor as built, row heavy_mode | Partly built. C_top is drawn as 110 units of 30 um x 30 um (200.5 pF nominal) and both benches run on the extracted rectifier. Its series resistance from the VDC pin is 0.064 Ohm at every corner (row vdc_esr, at most 0.5 Ohm), down from 6.8 Ohm, so the ripple current of bridge mode no longer passes a narrow feed. heavy_mode waits for the mode logic. |
| R3 | Control circuits have no headroom at ss_cold | Control-rail bench at 1.5 V peak and ss_cold (VCTL at least 2.4 V), the listed ss_cold case with the POR at its low band edge, the doubler rows at ss_cold | Partly built. The control rail (`doc/control.md`) holds 2.71 V at 1.5 V peak and ss_cold with the active diodes off, and ties VCTL to VDC at high input (4.54 to 4.62 V at 5 V peak). With the diodes running it sags to 2.17 V at tt and 2.18 V at ff_hot, so rail_vctl is unmet. At ss_cold the drivers-ready level is never reached, so the listed case (hand-over bench, 10 kOhm) never hands over. Both are listed in the pending list. The POR and the doubler are not built. |
| R4 | The hand-over at PGOOD collapses VDC | Doubler bench at ss_cold, row doubler_single_release | Open. The drivers-ready level exists and gates the active diodes. A study of the minimum supply found that the diodes collapse VDC at 1.5 V peak once VCTL is more than about 1 V above VDC (`doc/control.md`), so the ready level alone does not make the hand-over safe. The POR and doubler are not built. |
| R5 | The strobed doubler exit lets VDC pass 5.5 V | Step and start-up benches at every corner, rows step_peak, step_mode and startup_peak | Open. The overvoltage detector and both benches are not built. The second review's case 1 adds a step from 2.1 V peak (see the rules for blocks not yet built). |
| R6 | The doubler's switches conduct backwards or not at all | Doubler bench at every corner with doubler.pce_pct and the reverse charge through N1 | Open. The doubler is not built. |
| R7 | The load switch's turn-on cannot be seen on an open VLOAD | Row load_after_por measured on LOAD_GATE, and a unit case with an early edge | Open. The load switch is not built. |
| R8 | Own checks read sign-off output that does not exist yet | Rows pce_hand_model, model_vdc and model_pce, fault model_mode_swap, unit cases with missing or garbled inputs | Partly built. pytest holds unit cases only and reads no sign-off report. The bridge bench's PCE is computed a second time from the raw waveforms, and the hand analysis predicts it from the bench's operating point, so pce_hand_model is judged in every sign-off run (4.4 to 4.9 points). The behavioural model and its rows are not built. |
| R9 | The front-end sign-off cannot fit its time budget | `doc/runs.md` with the measured rate, and the CI time of each landing | Built for the bridge. The rate of the extracted rectifier is measured and the plan is projected against the 40-minute budget in the run table. |

## What the active diodes showed

The active diodes of P1 and P2 are built (`doc/bridge.md`, Active diodes). pce_bridge and vce_bridge pass at every corner on the extracted rectifier (80.5 to 81.0 % PCE and 84.8 to 86.2 % VCE when they were built, 79.1 to 79.7 % and 84.4 to 86.3 % with the control rail), and the faults bridge_tenth_width, cross_gates_lvs and cross_gates_pce are caught in every sign-off run. The work showed these points, which later blocks must respect.

| Finding | What it means for later blocks |
|---|---|
| A transmission gate whose gates come from EN and an inverter on VDC cannot hold the passive drive. At 1.5 V peak and ss_cold its switches had no gate drive, and the passive VDC fell to 0.53 V. | Any switch that must work before the control rail exists needs a gate that the coil itself drives. The passive drive now uses switches that the AC node turns on. |
| With the bias off, a comparator's output floated and its gain stages drew 89 uA from VDC. | Every block with a power-down needs its outputs held, not only its bias cut. |
| At the enable, P2's body diode carries one pulse of 14 to 29 mA for about 9 ns, because the passive drive lets go before the comparator's bias has settled. | The drivers-ready sequence of the control rail (R3) should start the bias first and release the passive drive a few nanoseconds later. |
| The active diodes draw 116 uA from VDC at tt, 3.4 % of the load power at 1 kOhm, and VCE at ff_hot is 84.76 %, 0.24 points under the plan's aim of 85 %. | A lower bias is the lever if PCE is needed elsewhere, at the cost of comparator delay (the tuning table in `doc/bridge.md`). |
| A turn-off measure whose window opened at a cycle boundary paired an edge with the next cycle's, which its unit case on stand-in waveforms found. | Each timing measure needs a window that opens away from the edges it times. |

The bias, gain stages and drivers of the comparators now run from the control rail, and the control rail's RDY enables them (`doc/control.md`). At 4 V peak the rail equals VDC, so the rows above still hold. The hand-over pulse above is still open.
