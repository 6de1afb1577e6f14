# Control rail

The cell `control` makes the control rail VCTL for the active diodes and, later, for the reference, the POR and the mode logic. It holds a charge pump that works from the coil at low input, a switch that ties VCTL to VDC at high input, a regulation detector that stops the pump, and the drivers-ready detector that enables the active diodes. The device table is `CONTROL` in `pewter/control.py`, and the schematic is `xschem/control.sch`.

| Pin | Direction | Function |
|---|---|---|
| AC1, AC2 | analog in | Coil terminals, the pump's clock |
| VDC | supply in | Rectified output, the pump's base |
| VCTL | supply out | Control rail, with its own storage |
| VSS | ground | Substrate and return |
| EN | digital in | Sequence input in the VCTL domain, later from the POR sequence |
| RDY | digital out | Enable of the active diodes. It rises once VCTL is above the drivers-ready level and VDC above its own condition, and it stays high until EN falls |

The benches wire `control` beside `rectifier` (`benches/bridge_circuit.inc`): RDY drives the rectifier's EN, and the bench drives the control cell's EN. The front end's top cell will make the same connection.

## Charge pump

The pump is a cross-coupled doubler over VDC. The flying capacitors CF1 and CF2 (16 units of 30 um each, 29.2 pF nominal) have their bottom plates on AC1 and AC2. The NMOS pair mn1 and mn2 charges each top plate from the base node while its AC node is low, and the PMOS pair mp1 and mp2 passes it to VCTL while its AC node is high. Each pair has its gates cross-coupled to the other top plate. Unloaded, VCTL heads for VDC plus the swing of one AC node, which is about the input peak. The storage CC (12 units, 21.9 pF nominal) holds VCTL between pump strokes.

The pump is stopped by two PMOS switches that share the gate OFF. ms cuts the base from VDC, and mq cuts the pump's output from VCTL. Both are needed. With the base alone cut, the drains of mn1 and mn2 clamp the top plates at one diode below VSS, and the pump then runs from VSS through those junctions into VCTL. On the extracted cell that stroke took 1.3 mW from the coil at 4 V peak into 1 kOhm, and PCE fell by about 10 points. The schematic runs did not show it. Their transistors have no drain areas, so they have no drain junctions. With both switches open the top plates float between the clamps, and in the same run the cell draws less than 2 uW from AC1 and AC2 together.

OFF rises when VCTL or VDC is high:

| Detector | Level | Action |
|---|---|---|
| Regulation (r1 to r3, rl, rn, rp) | three PMOS diodes and an NMOS diode from VCTL | stops the pump, so that VCTL stays below the oxide's rating at intermediate input |
| VDC (v1, vl, vn, vp, vh) | a PMOS diode and an NMOS diode from VDC, with hysteresis | stops the pump and closes mv, which ties VCTL to VDC |

With VDC above its detector's trip, VCTL is VDC less the drop across mv. At 4 V and 5 V peak the active diodes therefore run from VDC, and the pump itself draws nothing. mo, a PMOS diode from VDC with its body on VCTL, is the OR of the plan. It lifts VCTL from VDC before the pump starts, and it blocks current from VCTL back into VDC.

## Detector levels

The VDC detector and the drivers-ready detector are the same circuit. Each is a PMOS diode and a long NMOS diode in series from the sensed rail, whose current an NMOS mirror compares with a long PMOS pull-up. The ready detector (d1, dl, dn, dp) senses VCTL and its pull-up runs from VCTL. The VDC detector (v1, vl, vn, vp) senses VDC, and its pull-up runs from VDC too, so that its trip does not move with VCTL. Its mirror vn is about a third as strong as dn, so it needs more current in its diodes and trips above the ready level at every corner, with the thresholds of the corner in both. vh doubles the VDC detector's pull-up until it trips, which gives it hysteresis. Without vh the pump and the tie took turns at 2.5 V peak and tt, because VDC rose by 0.2 V whenever the pump ran, and VCTL swung between 2.6 and 3.1 V with a period of 1.3 us (schematic run). The VDC detector's output reaches VCTL through a cross-coupled level shifter (vip, vin, vx, vz, vy, vw), because a ratioed stage from VCTL moved the trip by 0.7 V between VCTL at VDC and at 5 V.

The comparators take their bias from VDC (Bridge power stage and storage capacitor, Active diodes), so a high VCTL alone does not make them ready. um, a PMOS from VDC, against un, a long NMOS from VCTL, gives vm, and dm, in series with dn, lets the ready detector pass only while VDC is above a PMOS threshold by a margin. At 1.5 V peak and ss_cold this holds the active diodes off, because there the comparators would starve and the switches stay off, and VDC fell to 0.83 V with 10 kOhm on VDC, against 1.34 V from the passive drive (schematic runs of the hand-over bench).

RDY is latched. The set input is the ready detector's output, and the latch (gp1 to gp3, gn1 to gn3) holds RDY high until EN falls. At power-up every node of the logic starts at VSS, and below a PMOS threshold on VCTL no gate is defined. PMOS capacitors from VCTL (rc, dc, gc and vt) pull the inverted nodes up with VCTL, a PMOS capacitor from VDC (vc) pulls the VDC detector's node up with VDC, and the keepers rk, ok and gk hold OFF, RDY and the latch's set input low while VCTL is too low for any PMOS to turn on.

The `levels` bench (`benches/levels.sp`) ramps the extracted control cell slowly with the coil idle, each ramp from a zero state. VCTL rises to 6 V with VDC at 1.6 V for the ready level and the regulation trip. Then VDC rises to 4 V and falls to 1 V with VCTL 0.3 V above it, and rises again under a VCTL of 5 V, for the VDC trip. Each level is read where its detector's output crosses half of its supply. `trip_margin_v` is the lower of the two rising VDC trips less the ready level (row levels_order, at least 0.1 V). `tests/test_levels.py` runs the deck on a stand-in cell with known levels, with the trip either side of the row's 0.1 V and the lower trip in either sweep. These figures come from `signoff sim signoff/frontend.toml levels` on the extracted cell of this landing.

| Level | tt | ss_cold | ff_hot |
|---|---|---|---|
| Drivers-ready level on VCTL | 1.809 V | 2.161 V | 1.486 V |
| VDC trip, rising, VCTL 0.3 V above VDC | 2.089 V | 2.425 V | 1.778 V |
| VDC trip, rising, VCTL at 5 V | 2.090 V | 2.425 V | 1.779 V |
| VDC trip, falling | 1.708 V | 2.114 V | 1.202 V |
| Trip less ready level (levels_order) | 0.280 V | 0.264 V | 0.292 V |
| Regulation trip on VCTL | 4.555 V | 5.334 V | 3.848 V |

The regulation trip lies above 5 V at ss_cold (third review T4), which the issue "Control rail at 1.5 V peak and its stress at 5 V" takes up. The falling trip at ff_hot is 0.58 V below the rising one, so after VDC has once passed 1.78 V the pump stays stopped down to 1.20 V.

## Drivers against VCTL

Below the VDC trip VCTL lies above VDC, by up to the input peak, so the active diodes must work for any VCTL from the ready level to 5 V whatever VDC is (fourth review U3). The study `doc/studies/forced.sp` holds VCTL with a source and runs the rectifier alone. Run it with `make study-config` and then `signoff sim build/study/frontend_study.toml forced --schematic --at vctl=2.4,3,4,5 --at peak=2.5,3.5 --at rload=1k`. On the schematics of the drawn drivers the turn-off delay at 2.5 V peak into 1 kOhm stays within 0.68 to 0.91 ns for VCTL from 2.4 to 5 V at every corner, and at 3.5 V peak within -1.47 to -0.37 ns, and mean VDC moves by at most 30 mV over VCTL. The drivers before this landing lost the switch altogether at 1.5 V peak with VCTL at 2.8 V and above. The extracted cells are slower by 0.4 to 2 ns at low VDC (Bridge power stage and storage capacitor, Turn-off delay).

## Results

The rail bench (`benches/rail.sp`) runs the extracted rectifier and control rail from a zero state with no load, at 1.5 V peak for 95 cycles (7.0 us) and at 5 V peak for 60 cycles (4.4 us). EN is high from the start, so RDY follows the detectors. The hand-over bench (`benches/handover.sp`) is the same circuit at 1.5 V peak into 10 kOhm on VDC, at ss_cold only, for 95 cycles. `benches/rail_figures.py` reads the raw waveforms. The enable is the first time at which RDY rises through half of VCTL and 1 V, `rdy_rises` counts RDY's rises through that level after a fall below it less a fifth of VCTL, and `vctl_drift_pct` is the change of mean VCTL between the last two 20-cycle windows. The rail bench keeps a maximum step of 0.1 ns and the hand-over bench 0.5 ns (run table, Maximum step). The figures come from the sign-off run of the issue 16 landing.

| Figure | tt | ss_cold | ff_hot | Row |
|---|---|---|---|---|
| Mean VCTL at 1.5 V peak, last 20 cycles | 2.156 V | 2.584 V | 2.002 V | |
| Lowest VCTL at 1.5 V peak, last 20 cycles | 2.116 V | 2.559 V | 1.952 V | rail_vctl, at least 2.4 V, missed |
| Change of mean VCTL at 1.5 V peak | 0.0002 % | 0.00004 % | 0.065 % | rail_settled, at most 0.5 % |
| Enable at 1.5 V peak | 0.87 us | never | 0.57 us | rail_enable, at most 20 us, missed |
| RDY's rises at 1.5 V peak | 1 | 0 | 1 | rail_rdy, exactly 1, missed at ss_cold |
| VDC over the cycle before the enable | 1.297 V | | 1.240 V | |
| Lowest VDC from one cycle after the enable | 1.051 V | | 0.996 V | |
| Highest VCTL at 5 V peak | 4.516 V | 4.518 V | 4.486 V | rail_clamp, at most 5 V |
| RDY's rises at 5 V peak | 1 | 1 | 1 | rail_rdy |
| Hand-over case, mean and lowest VCTL over the last 20 cycles | | 2.548 V and 2.525 V, never enabled | | handover_hold, at least 0.99 V, missed |
| Hand-over case, change of mean VCTL | | 0.00001 % | | handover_settled, at most 0.5 % |

RDY no longer chatters (third review T3). At tt and 1.5 V peak it had 14 edges in 8 us before the latch, and it rises once at every point where it rises at all. At 4 V peak the VDC detector ties VCTL to VDC, so the bridge rows are judged with the active diodes on the rail as at high input (Bridge power stage and storage capacitor, Performance).

The control rail's figures for the brown-out rule (Rules for the blocks not yet built, POR and brown-out) are these. At 4 V peak VCTL equals VDC less the drop across mv. C_ctl is 21.9 pF nominal. I_ctl is the active diodes' current and the rail's own, 509, 579 and 484 uA at 3.3 V at tt, ss_cold and ff_hot with one comparator on (the hand analysis's operating point). The detector and the PGOOD logic are not built, so their minimum supply is not known yet. With that I_ctl, C_ctl alone would droop 2.4 V in about 100 ns, so the brown-out detector will need its own supply or a much smaller load.

## What is not met

At 1.5 V peak the pump cannot hold VCTL at 2.4 V with the active diodes running (2.12 V at tt and 1.95 V at ff_hot). At ss_cold the comparators cannot run at the passive VDC (about 1.3 V against a PMOS threshold of 1.20 V), because their bias comes from VDC, so RDY waits for VDC and the bridge stays passive. Then rail_enable, rail_rdy and the hand-over case are not reached, and VDC holds at the passive bridge's level. The issue "Control rail at 1.5 V peak and its stress at 5 V" takes up the pump. rail_vctl, rail_enable, rail_rdy and handover_hold are listed with the figures above.

These schematic versions of the pump were run at the three corners at 1.5 V peak (decks outside the repository, not kept). None reached 2.4 V with the diodes running.

| Version | Result at 1.5 V peak |
|---|---|
| Pump switches 40 um, flying capacitors 16 units | 2.4 V (tt) and 2.55 V (ss_cold) unloaded, 1.3 to 1.7 V at tt and ff_hot with the diodes running, never enabled at ss_cold |
| Pump switches 120 um and 60 um | 2.05 to 2.44 V unloaded, lower than at 40 um |
| Output PMOS gates on the other AC node | 1.8 to 2.1 V mean, lower than with cross-coupled gates |
| Two cascaded stages, 8 units each | 2.43 V (tt) and 2.77 V (ss_cold) at most, because the first stage's top plates did not reach VDC |
| Drivers' pull-up on VDC, which takes the gate charge off VCTL | VDC fell to 1.15 to 1.20 V |
| Pump regulated to VDC plus a PMOS threshold | VCTL 1.3 to 2.0 V mean, turn-off delay 2.7 to 8.8 ns |

The last two rows were run with the drivers before this landing, whose first gain stage failed with VCTL well above VDC.

`make injection-study` was run again on the rectifier of this landing (Bridge power stage and storage capacitor, Injection). P2's body-diode pulse at the enable fell from 14 to 29 mA to at most 12.9 mA, but the study does not say when in its window each peak falls, so the pulse was not traced at ff_hot.
