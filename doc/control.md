# Control rail

The cell `control` makes the control rail VCTL for the active diodes and, later, for the reference, the POR and the mode logic. It holds a charge pump that works from the coil at low input, a switch that ties VCTL to VDC at high input, a regulation detector that stops the pump, and the drivers-ready detector that enables the active diodes. The device table is `CONTROL` in `pewter/control.py`, and the schematic is `xschem/control.sch`.

| Pin | Direction | Function |
|---|---|---|
| AC1, AC2 | analog in | Coil terminals, the pump's clock |
| VDC | supply in | Rectified output, the pump's base |
| VCTL | supply out | Control rail, with its own storage |
| VSS | ground | Substrate and return |
| EN | digital in | Sequence input in the VCTL domain, later from the POR sequence |
| RDY | digital out | Enable of the active diodes: EN and VCTL above the drivers-ready level |

The benches wire `control` beside `rectifier` (`benches/bridge_circuit.inc`): RDY drives the rectifier's EN, and the bench drives the control cell's EN. The front end's top cell will make the same connection.

## Charge pump

The pump is a cross-coupled doubler over VDC. The flying capacitors CF1 and CF2 (16 units of 30 um each, 29.2 pF nominal) have their bottom plates on AC1 and AC2. The NMOS pair mn1 and mn2 charges each top plate from the base node while its AC node is low, and the PMOS pair mp1 and mp2 passes it to VCTL while its AC node is high. Each pair has its gates cross-coupled to the other top plate. Unloaded, VCTL heads for VDC plus the swing of one AC node, which is about the input peak. The storage CC (12 units, 21.9 pF nominal) holds VCTL between pump strokes.

The pump is stopped by two PMOS switches that share the gate OFF. ms cuts the base from VDC, and mq cuts the pump's output from VCTL. Both are needed. With the base alone cut, the drains of mn1 and mn2 clamp the top plates at one diode below VSS, and the pump then runs from VSS through those junctions into VCTL. On the extracted cell that stroke took 1.3 mW from the coil at 4 V peak into 1 kOhm, and PCE fell by about 10 points. The schematic runs did not show it. Their transistors have no drain areas, so they have no drain junctions. With both switches open the top plates float between the clamps, and in the same run the cell draws less than 2 uW from AC1 and AC2 together.

OFF rises when VCTL or VDC is high:

| Detector | Level | Action |
|---|---|---|
| Regulation (r1 to r3, rl, rn, rp) | three PMOS diodes and an NMOS diode from VCTL | stops the pump, so that VCTL stays below the oxide's rating at intermediate input |
| VDC (v1, vl, vn, vp) | a PMOS diode and an NMOS diode from VDC | stops the pump and closes mv, which ties VCTL to VDC |

With VDC above its detector's level, VCTL is VDC less the drop across mv. At 4 V and 5 V peak the active diodes therefore run from VDC as before, and the pump itself draws nothing. mo, a PMOS diode from VDC with its body on VCTL, is the OR of the plan. It lifts VCTL from VDC before the pump starts, and it blocks current from VCTL back into VDC.

## Drivers-ready level

d1 (a PMOS diode) and dl (a long NMOS whose gate is VCTL) set a node that rises once VCTL passes a PMOS threshold and the current of dl. dn and dp invert it, and dh adds hysteresis. RDY is EN and the detector's output. The level tracks the thresholds of the corner, as the comparators' own minimum supply does.

At power-up every node of the logic starts at VSS, and below a PMOS threshold on VCTL no gate is defined. Two measures keep the defaults safe. PMOS capacitors from VCTL (rc, dc and gc) pull the inverted nodes up with VCTL, and the keepers rk and ok, whose gates are VDC, hold OFF and RDY low while VCTL is too low for any PMOS to turn on. Without the keepers, schematic versions started with OFF high, so the pump never ran, and with RDY high, so the comparators loaded VCTL at about 1 V.

## Minimum supply of the active diodes

The study `doc/studies/min_supply.sp` runs the extracted rectifier at ss_cold with VCTL forced, 1.5 V peak into 10 kOhm, and the active diodes enabled at 1 us. It prints the turn-off delays as the bridge bench measures them (`benches/turnoff.inc`, which `run_study.sh` copies into the run folder), and the table gives P1's.

| VCTL | Turn-off delay of P1 | Mean VDC |
|---|---|---|
| 1.8 V | 3.82 ns | 1.240 V |
| 2.0 V | 1.19 ns | 1.240 V |
| 2.2 V | -1.09 ns | 1.209 V |
| 2.4 V | not measured, the gate never crosses | 1.130 V |
| 2.6 V | not measured | 0.951 V |
| 2.8 V | not measured | 0.477 V |
| 3.3 V | not measured | 0.476 V |

By linear interpolation the delay reaches 2 ns at 1.94 V, so that is the comparators' minimum supply at ss_cold. The study also shows an upper limit, which the plan did not foresee. From 2.4 V up the active diodes pull VDC down, to 0.48 V at 2.8 V. The likely cause is the first gain stage. It runs from VCTL, but its input, the comparator's output, only rises to the AC node, which is near VDC. Once VCTL is more than a PMOS threshold above VDC, that stage's PMOS stays on, and the switch is no longer turned off in time. A ratioed first stage (PMOS 2.4/1 um against NMOS 8.8/0.5 um) and a wider input pair (17.6 um) removed the collapse in schematic runs. In a sign-off run they slowed the turn-off at 4 V peak to 2.1 to 3.6 ns, PCE fell to 78.5, 79.8 and 76.9 %, and pce_hand_model failed at 6.0 to 7.9 points. The drawn sizes are therefore those of the active diodes before the rail. The runs were made with `doc/studies/run_study.sh` on the rectifier that the control rail's final sign-off run in the run table (Sign-off runs and their cost, Whole runs) extracted.

## Results

The rail bench (`benches/rail.sp`) runs the extracted rectifier and control rail from a zero state with no load, at 1.5 V peak for 95 cycles (7.0 us) and at 5 V peak for 60 cycles (4.4 us). At 1.5 V peak VCTL settles within 85 cycles at ss_cold, and at 5 V peak within 45 cycles at every corner. EN is high from the start, so RDY follows the drivers-ready level. The hand-over bench (`benches/handover.sp`) is the same circuit at 1.5 V peak into 10 kOhm on VDC, at ss_cold only, for 95 cycles. `benches/rail_figures.py` reads the raw waveforms. The enable is the first time at which RDY rises through half of VCTL and 1 V, and `vctl_drift_pct` is the change of mean VCTL between the last two 20-cycle windows (rows rail_settled and handover_settled, at most 0.5 %). The rail bench keeps a maximum step of 0.1 ns, because at 0.5 ns its lowest VCTL moves by up to 19 mV (run table, Maximum step). The hand-over bench runs at 0.5 ns. The figures below come from the 0.1 ns runs of the run table's step comparison (`signoff sim`, issue 15), which the sign-off run of the same landing repeats for the rail bench.

| Figure | tt | ss_cold | ff_hot | Row |
|---|---|---|---|---|
| Mean VCTL at 1.5 V peak, last 20 cycles | 2.386 V | 2.724 V | 2.229 V | |
| Lowest VCTL at 1.5 V peak, last 20 cycles | 2.172 V | 2.706 V | 2.175 V | rail_vctl, at least 2.4 V, missed |
| Change of mean VCTL at 1.5 V peak | 0.40 % | 0.0001 % | 0.00001 % | rail_settled, at most 0.5 % |
| Enable at 1.5 V peak | 1.21 us | never | 0.68 us | rail_enable, at most 20 us, missed |
| VDC over the cycle before the enable | 1.312 V | | 1.247 V | |
| Lowest VDC from one cycle after the enable | 1.208 V | | 1.242 V | |
| Highest VCTL at 5 V peak | 4.586 V | 4.543 V | 4.620 V | rail_clamp, at most 5 V |
| Hand-over case, mean and lowest VCTL over the last 20 cycles | | 2.691 V and 2.673 V, never enabled | | handover_hold, at least 0.99 V, missed |

The change of mean VCTL at tt is the chatter of RDY (third review T3), and it differs between the 0.1 ns run (0.40 %) and the 0.5 ns run (0.84 %). At 4 V peak the VDC detector ties VCTL to VDC, so the bridge rows are judged with the active diodes on the rail as at high input (Bridge power stage and storage capacitor, Performance). The rail's detectors and keepers draw 51.5, 64.1 and 46.1 uA from VDC at 3.3 V with RDY high at tt, ss_cold and ff_hot. These are `hand_rail_ua` of the bridge bench's operating point (`benches/hand_op.sp`) in the sign-off run of the issue 15 landing. The same operating point measures the active diodes and the rail together at 159.3, 186.9 and 148.1 uA (`hand_quiescent_ua`).

The control rail's figures for the brown-out rule (Rules for the blocks not yet built, POR and brown-out) are these. At 4 V peak VCTL equals VDC less the drop across mv. C_ctl is 21.9 pF nominal. I_ctl is the active diodes' current and the rail's own, 159, 187 and 148 uA at 3.3 V at tt, ss_cold and ff_hot (the hand analysis's operating point). The detector and the PGOOD logic are not built, so their minimum supply is not known yet. With that I_ctl, C_ctl alone would droop 2.4 V in 328 ns, so the brown-out detector will need its own supply or a much smaller load.

## What is not met

At 1.5 V peak the pump cannot hold VCTL with the active diodes running. The diodes draw 63 uA from VCTL at 2.0 V at ss_cold (the minimum-supply study, `ictl_ua`), of which the two switches' gates take about 25 uA by hand (0.46 pF each when on, swung to 2.0 V at 13.56 MHz), while the pump's swing is only the AC node's 1.4 V and its switches see a gate drive of VCTL less VDC, near the PMOS threshold at ss_cold. At ss_cold the unloaded VCTL of 2.71 V stays below the drivers-ready level, so the bridge stays passive and VDC holds, but rail_enable and the hand-over case are not reached. At tt the diodes take over at 1.2 us and VCTL sags to 2.17 V. VDC falls from 1.31 V to 1.21 V, which stays above the POR's falling threshold. At ff_hot VCTL sags to 2.18 V and VDC holds. rail_vctl, rail_enable and handover_hold are binding rows, and the pending list names each with the figure above until the pump and the drivers are redesigned.

These schematic versions were run at the three corners at 1.5 V peak (decks outside the repository, not kept). None reached 2.4 V with the diodes running.

| Version | Result at 1.5 V peak |
|---|---|
| Pump switches 40 um, flying capacitors 16 units | 2.4 V (tt) and 2.55 V (ss_cold) unloaded, 1.3 to 1.7 V at tt and ff_hot with the diodes running, never enabled at ss_cold |
| Pump switches 120 um and 60 um | 2.05 to 2.44 V unloaded, lower than at 40 um |
| Output PMOS gates on the other AC node | 1.8 to 2.1 V mean, lower than with cross-coupled gates |
| Two cascaded stages, 8 units each | 2.43 V (tt) and 2.77 V (ss_cold) at most, because the first stage's top plates did not reach VDC |
| Drivers' pull-up on VDC, which takes the gate charge off VCTL | VDC fell to 1.15 to 1.20 V |
| Pump regulated to VDC plus a PMOS threshold | VCTL 1.3 to 2.0 V mean, turn-off delay 2.7 to 8.8 ns |

A fix needs both a stronger pump and a comparator whose first stage accepts a supply well above VDC. A level shifter after the common-gate stage, and pump switches with boosted gates, are the next steps. The enable pulse of P2's body diode at the hand-over (Bridge power stage and storage capacitor, Injection) is also still open, because RDY starts the bias and releases the passive drive at the same time.

`make characterise` and `make injection-study` were not run again with the control rail, so the characterisation table and the injection table describe the rectifier before it. Both now take the control rail's netlist with the rectifier's.
