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
| MODE | digital in | Doubler mode in the VCTL domain: holds the pump's second half off. Every bench holds it low except `mode_hold` |

The benches wire `control` beside `rectifier` (`benches/bridge_circuit.inc`): RDY drives the rectifier's EN, and the bench drives the control cell's EN. The front end's top cell will make the same connection.

## Charge pump

The pump is a cross-coupled doubler over VDC. The flying capacitors CF1 and CF2 (16 units of 30 um each, 29.2 pF nominal) have their bottom plates on AC1 and AC2. The NMOS pair mn1 and mn2 charges each top plate (x1, x2) from the base while its AC node is low, and the PMOS pair mp1 and mp2 passes it to VCTL while its AC node is high. Each pair has its gates cross-coupled to the other top plate. Unloaded, VCTL heads for VDC plus the swing of one AC node, which is about the input peak. The storage CC (12 units, 21.9 pF nominal) holds VCTL between pump strokes.

Each half has its own stop switches, two PMOS switches of 80 um each. ms and ms2 cut the halves' bases (pb, pb2) from VDC, and mq and mq2 cut their outputs (po, po2) from VCTL. The first half's switches take the gate OFF, and the second half's take OFF2, which is OFF or MODE (yp1, yp2, yn1, yn2 and the inverter zp, zn; zk holds OFF2 low while VCTL is too low for the logic). Both switches of a half are needed. With the base alone cut, the drains of mn1 and mn2 clamp the top plates at one diode below VSS, and the pump then runs from VSS through those junctions into VCTL. On the extracted cell that stroke took 1.3 mW from the coil at 4 V peak into 1 kOhm, and PCE fell by about 10 points.

### Stopped pump

While OFF is high, ta1 and ta2 (NMOS, 4.16 um) tie each top plate to its own AC node (third review T4). Before this landing the top plates floated between the junction clamps in antiphase once the pump stopped, and at 5 V peak and ff_hot they reached 5.91 V apart. With the ties each flying capacitor holds no charge, so x1 less x2 is the coil voltage across the bridge, and each plate lies between VSS and VDC. Each tie's gate is OFF, at VCTL while the pump is stopped, so the tie passes the low half of the AC node's swing and resets the capacitor once a cycle. While the pump runs, OFF is at VSS and the ties are off.

The rail bench saves x1 and x2 and prints `pump_stress_v`, the highest voltage over the run between x1 and x2, and from either plate to VCTL or to VSS (`benches/rail_figures.py`). Row pump_stress holds it at most 5.5 V at 5 V peak. It reads 5.02, 5.12 and 4.92 V at tt, ss_cold and ff_hot in the sign-off run of this landing. The highest value is the plates' difference, the coil voltage at the AC nodes' extremes. PCE at 4 V peak fell by 0.3 to 0.4 points in this landing (73.29, 72.97 and 72.98 % against 73.64, 73.36 and 73.28 % in the issue 16 landing). With the ties each top plate and its switches' drains swing with the AC node, but no run separated that from the landing's other changes.

### Doubler mode

In doubler mode CF2's AC node will sit on VMID, so with both halves running x2 would be charged to VCTL and emptied into VDC once a cycle, a path of about 2.5 kOhm from VCTL to VDC (third review T5). MODE cuts the second half's base and output, so that mn2 and mp2 carry no current. The bench `benches/mode_hold.sp` runs the extracted control cell with VDC at 1.6 V and VCTL at 2.6 V from sources (below every corner's VDC and regulation trips, so the first half runs), AC1 swinging from VSS to VDC as it does in doubler mode, and AC2 held at 1.2 V. It prints the RMS current of AC2's source, `iac2_ua`, and VCTL's mean current, `ictl_ua` (row mode_hold: iac2_ua at most 20 uA with MODE high).

| MODE | Figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| high (sign-off run) | iac2_ua | 6.87 uA | 6.12 uA | 7.02 uA |
| high | ictl_ua | 11.99 uA | 13.58 uA | 11.78 uA |
| low (`signoff sim signoff/frontend.toml mode_hold --at mode=0`) | iac2_ua | 160.4 uA | 78.3 uA | 246.2 uA |
| low | ictl_ua | 63.9 uA | 33.6 uA | 95.8 uA |

The first half's gates are x2, which stands still once CF2 sits on VMID and its half is cut. So in doubler mode the first half does not pump either, and VCTL then comes from VDC through mo alone. The doubler issue must give the first half a clock of its own, for example an inverter from AC1 in the VCTL domain on mn1's and mp1's gates. This is not built.

### OFF and the tie to VDC

OFF rises when VCTL or VDC is high:

| Detector | Level | Action |
|---|---|---|
| Regulation (r1 to r3, rl, rn, rp) | three PMOS diodes and an NMOS diode from VCTL | stops the pump, so that VCTL stays below the oxide's rating at intermediate input |
| VDC (v1, vl, vn, vp, vh) | a PMOS diode and an NMOS diode from VDC, with hysteresis | stops the pump and closes mv, which ties VCTL to VDC |

The regulation detector's mirror rn is 8.32/1.04 um, four times the width it had, so that the detector trips at a quarter of the stack's former current. Its trip on VCTL fell from 4.56, 5.33 and 3.85 V to 4.02, 4.77 and 3.34 V at tt, ss_cold and ff_hot (row reg_trip, at most 5.0 V; the third review T4 found 5.31 V at ss_cold). Wider PMOS diodes (8.2/2.05 um) gave 4.87 V at ss_cold on the schematics, and both changes together 4.47 V but 3.03 V at ff_hot; the mirror alone leaves the most margin on both sides.

With VDC above its detector's trip, VCTL is VDC less the drop across mv. At 4 V and 5 V peak the active diodes therefore run from VDC, and the pump itself draws nothing. mv's gate is VS, the VDC detector's output after the level shifter, which swings to VCTL. Before this landing the gate was the detector's own output VQ, which swings only to VDC. Then mv conducted from a pumped VCTL back into VDC as soon as VCTL lay a PMOS threshold above VDC: with the coil idle, VDC at 1.3 V and VCTL at 2.3 V the control cell drew 145 uA at ff_hot (and 186 uA at tt with VCTL at 2.5 V), against 7 uA now (`doc/studies/control_op.sp` on the schematics). That leak, not the pump, set the ceiling of VCTL at 1.5 V peak, VDC plus a PMOS threshold. It also made the pump feed VDC at 2.5 V peak and ss_cold, where midrange_pce now reads 67.49 % against 61.80 % before.

mo, a PMOS diode from VDC with its body on VCTL, is the OR of the plan. It lifts VCTL from VDC before the pump starts, and it blocks current from VCTL back into VDC.

### Output current by hand

`pewter.analysis.pump.Stroke` works out the pump's output current. A flying capacitor's top plate follows its AC node, a sine from the node's low to its high. It charges from VDC through the charge path (ms and mn1 in series) while the plate lies below VDC, and passes charge to VCTL through the delivery path (mp1 and mq) while it lies above VCTL. Each path is a resistor, and each step of the cycle relaxes the capacitor's voltage exactly towards its target. The periodic steady state is found by `brentq`, and the current is twice the charge per cycle times the frequency. With switches of no resistance it is 2 f C (VDC + swing - VCTL), 1263 Ohm of output resistance for 29.2 pF.

The study `doc/studies/pump_iv.sp` holds VCTL with a source and measures the rail's output current, the AC node's low and high, and the on-resistance of bare copies of the four switches with 50 mV across them at the stroke's peak gate drive. `doc/studies/control_op.sp` gives the rail's own current, which the study's output current leaves out. On the schematics, with the active diodes off, 1.5 V peak:

| Corner | VCTL | VDC | Charge path | Delivery path | Simulated, with the rail's own current | By hand | Ideal switches |
|---|---|---|---|---|---|---|---|
| tt | 2.3 V | 1.305 V | 611 Ohm | 674 Ohm | 99.2 uA | 131.1 uA | 399 uA |
| tt | 2.5 V | 1.311 V | 603 Ohm | 662 Ohm | 50.6 uA | 65.5 uA | 241 uA |
| ss_cold | 2.3 V | 1.363 V | 706 Ohm | 744 Ohm | 79.4 uA | 137.7 uA | |
| ss_cold | 2.5 V | 1.368 V | 693 Ohm | 732 Ohm | 55.0 uA | 74.8 uA | |
| ff_hot | 2.3 V | 1.254 V | 562 Ohm | 632 Ohm | 97.4 uA | 121.3 uA | |
| ff_hot | 2.5 V | 1.262 V | 556 Ohm | 621 Ohm | 29.1 uA | 55.4 uA | |

The hand figure reads 1.25 to 1.9 times the simulation. It takes each switch at its best gate drive and leaves out the top plates' parasitic capacitance. The ideal figure is three to four times the simulation: on a sine the plate lies above VCTL only near the peak, and the switches' 600 to 750 Ohm against 29.2 pF (18 to 22 ns) pass only part of the charge in that window.

`tests/test_pump_hand.py` checks the model against a second simulation of the same stroke. The stand-in deck `tests/cases/pump_stroke.sp` drives two flying capacitors in antiphase through one-way resistive paths from ideal VDC and VCTL sources, with no kit device, and runs 100 cycles. At the tt point at 2.3 V the model gives 131.08 uA and the deck 131.09 uA. The case holds the current within 2 %, so the figure at twice or half its value fails, and so does the model with both resistances doubled (68.5 uA). At that point the current hardly depends on the flying capacitance or the frequency (either doubled gives 136.9 uA), and the current is symmetric in the two resistances, so a swap of the charge and delivery paths cannot show in it. The case therefore also holds the capacitor's settled voltage within 10 mV at 300 and 1200 Ohm in both orders (1.291 V and 1.093 V). The comparison with the transistor-level study above is kept as a sanity check, within a factor of 1.5, which does not catch a factor of 2.

At ss_cold the active diodes draw 8.9 uA from VCTL at 2.4 V with no load and 7.8 uA into 10 kOhm, and the rail itself 0.2 to 0.4 uA (`doc/studies/forced.sp` and `control_op.sp` on the schematics). The pump gives about 67 uA at 2.4 V by simulation and 106 uA by hand, so at ss_cold VCTL settles near 2.7 V, as the rail bench shows (2.739 V lowest, the diodes not running). At tt the diodes draw 19 uA at 2.4 V and the rail 8 uA, also well within the pump's 75 uA. The pump is short at tt and ff_hot for another reason: once the diodes run, VDC falls from about 1.30 V to 1.06 V at tt and 1.02 V at ff_hot (extracted), and the pump's ceiling falls with it (What is not met).

## Detector levels

The VDC detector and the drivers-ready detector are the same circuit. Each is a PMOS diode and a long NMOS diode in series from the sensed rail, whose current an NMOS mirror compares with a long PMOS pull-up. The ready detector (d1, dl, dn, dp) senses VCTL and its pull-up runs from VCTL. The VDC detector (v1, vl, vn, vp) senses VDC, and its pull-up runs from VDC too, so that its trip does not move with VCTL. Its mirror vn is about a third as strong as dn, so it needs more current in its diodes and trips above the ready level at every corner, with the thresholds of the corner in both. vh doubles the VDC detector's pull-up until it trips, which gives it hysteresis. Without vh the pump and the tie took turns at 2.5 V peak and tt, because VDC rose by 0.2 V whenever the pump ran, and VCTL swung between 2.6 and 3.1 V with a period of 1.3 us (schematic run). The VDC detector's output reaches VCTL through a cross-coupled level shifter (vip, vin, vx, vz, vy, vw), because a ratioed stage from VCTL moved the trip by 0.7 V between VCTL at VDC and at 5 V.

The comparators take their bias from VDC (Bridge power stage and storage capacitor, Active diodes), so a high VCTL alone does not make them ready. um, a PMOS from VDC, against un, a long NMOS from VCTL, gives vm, and dm, in series with dn, lets the ready detector pass only while VDC is above a PMOS threshold by a margin. At 1.5 V peak and ss_cold this holds the active diodes off, because there the comparators would starve and the switches stay off, and VDC fell to 0.83 V with 10 kOhm on VDC, against 1.34 V from the passive drive (schematic runs of the hand-over bench, What is not met). un's gate is VCTL, so the margin grows with VCTL. Now that the pump lifts VCTL to 2.74 V at ss_cold, the unloaded rail bench at ss_cold no longer enables either, though it did on the schematics at 2.5 V (same circuit, `signoff sim --schematic` of the rail bench in this landing). A condition on VDC alone would be the cleaner design; it is not built.

RDY is latched. The set input is the ready detector's output, and the latch (gp1 to gp3, gn1 to gn3) holds RDY high until EN falls. At power-up every node of the logic starts at VSS, and below a PMOS threshold on VCTL no gate is defined. PMOS capacitors from VCTL (rc, dc, gc and vt) pull the inverted nodes up with VCTL, a PMOS capacitor from VDC (vc) pulls the VDC detector's node up with VDC, and the keepers rk, ok and gk hold OFF, RDY and the latch's set input low while VCTL is too low for any PMOS to turn on.

The `levels` bench (`benches/levels.sp`) ramps the extracted control cell slowly with the coil idle, each ramp from a zero state. VCTL rises to 6 V with VDC at 1.6 V for the ready level and the regulation trip. Then VDC rises to 4 V and falls to 1 V with VCTL 0.3 V above it, and rises again under a VCTL of 5 V, for the VDC trip. Each level is read where its detector's output crosses half of its supply. A ready detector that falls more than once in its ramp is read at its last fall, above which it stays ready, so that an early glitch cannot flatter the margin. `trip_margin_v` is the lower of the two rising VDC trips less the ready level (row levels_order, at least 0.1 V). `tests/test_levels.py` runs the deck on a stand-in cell with known levels, with the trip either side of the row's 0.1 V, the lower trip in either sweep, a ready detector that falls twice and broken detectors that must fail. These figures come from the extracted cell in the sign-off run of the issue 25 landing (`signoff run signoff/frontend.toml`), and they are the same as in the issue 17 landing's run. The bench also prints the regulation trip for row reg_trip (at most 5.0 V).

| Level | tt | ss_cold | ff_hot |
|---|---|---|---|
| Drivers-ready level on VCTL | 1.809 V | 2.161 V | 1.486 V |
| VDC trip, rising, VCTL 0.3 V above VDC | 2.077 V | 2.415 V | 1.764 V |
| VDC trip, rising, VCTL at 5 V | 2.077 V | 2.416 V | 1.765 V |
| VDC trip, falling | 1.749 V | 2.139 V | 1.320 V |
| Trip less ready level (levels_order) | 0.268 V | 0.254 V | 0.279 V |
| Regulation trip on VCTL (reg_trip) | 4.025 V | 4.765 V | 3.338 V |

The VDC trips moved by 10 to 120 mV from the issue 16 landing, because mv's gate now loads the level shifter's output instead of the detector's. The falling trip at ff_hot is 0.44 V below the rising one, so after VDC has once passed 1.76 V the pump stays stopped down to 1.32 V.

## Drivers against VCTL

Below the VDC trip VCTL lies above VDC, by up to the input peak, so the active diodes must work for any VCTL from the ready level to 5 V whatever VDC is (fourth review U3). The study `doc/studies/forced.sp` holds VCTL with a source and runs the rectifier alone. Run it with `make study-config` and then `signoff sim build/study/frontend_study.toml forced --schematic --at vctl=2.4,3,4,5 --at peak=2.5,3.5 --at rload=1k`. On the schematics of the drawn drivers the turn-off delay at 2.5 V peak into 1 kOhm stays within 0.68 to 0.91 ns for VCTL from 2.4 to 5 V at every corner, and at 3.5 V peak within -1.47 to -0.37 ns, and mean VDC moves by at most 30 mV over VCTL. The drivers before this landing lost the switch altogether at 1.5 V peak with VCTL at 2.8 V and above. The extracted cells are slower by 0.4 to 2 ns at low VDC (Bridge power stage and storage capacitor, Turn-off delay).

## Results

The rail bench (`benches/rail.sp`) runs the extracted rectifier and control rail from a zero state with no load, at 1.5 V peak for 75 cycles (5.5 us) and at 5 V peak for 50 cycles (3.7 us). EN is high from the start, so RDY follows the detectors. The hand-over bench (`benches/handover.sp`) is the same circuit at 1.5 V peak into 10 kOhm on VDC, at ss_cold only, for 95 cycles. `benches/rail_figures.py` reads the raw waveforms. The enable is the first time at which RDY rises through half of VCTL and 1 V, `rdy_rises` counts RDY's rises through that level after a fall below it less a fifth of VCTL, `vctl_drift_pct` is the change of mean VCTL between the last two 20-cycle windows, and `pump_stress_v` is the pump's highest terminal voltage (Stopped pump). The rail bench runs at a maximum step of 0.25 ns at 1.5 V peak and 0.2 ns at 5 V peak, and the hand-over bench at 0.5 ns, the coarsest steps whose figures agree with a 0.1 ns run (run table, Maximum step). The figures come from the sign-off run of the issue 25 landing (run table); the issue 16 landing's are in brackets.

| Figure | tt | ss_cold | ff_hot | Row |
|---|---|---|---|---|
| Mean VCTL at 1.5 V peak, last 20 cycles | 2.373 V (2.156) | 2.756 V (2.584) | 2.258 V (2.002) | |
| Lowest VCTL at 1.5 V peak, last 20 cycles | 2.332 V (2.116) | 2.739 V (2.559) | 2.215 V (1.952) | rail_vctl, at least 2.4 V, missed |
| Change of mean VCTL at 1.5 V peak | 0.013 % | 0.076 % | 0.0002 % | rail_settled, at most 0.5 % |
| Enable at 1.5 V peak | 0.87 us | never | 0.61 us | rail_enable, at most 20 us, missed |
| RDY's rises at 1.5 V peak | 1 | 0 | 1 | rail_rdy, exactly 1, missed at ss_cold |
| VDC over the cycle before the enable | 1.297 V | | 1.241 V | |
| Lowest VDC from one cycle after the enable | 1.057 V | | 1.019 V | |
| Highest VCTL at 5 V peak | 4.508 V | 4.517 V | 4.479 V | rail_clamp, at most 5 V |
| Pump's highest terminal voltage at 5 V peak | 5.024 V | 5.120 V | 4.919 V | pump_stress, at most 5.5 V |
| RDY's rises at 5 V peak | 1 | 1 | 1 | rail_rdy |
| Hand-over case, mean and lowest VCTL over the last 20 cycles | | 2.722 V and 2.705 V, never enabled | | handover_hold, at least 0.99 V, missed |
| Hand-over case, change of mean VCTL | | 0.0009 % | | handover_settled, at most 0.5 % |

RDY does not chatter (third review T3): it rises once at every point where it rises at all. At 4 V peak the VDC detector ties VCTL to VDC, so the bridge rows are judged with the active diodes on the rail as at high input (Bridge power stage and storage capacitor, Performance).

The control rail's figures for the brown-out rule (Rules for the blocks not yet built, POR and brown-out) are these. At 4 V peak VCTL equals VDC less the drop across mv. C_ctl is 21.9 pF nominal. I_ctl is the active diodes' current and the rail's own, 509, 579 and 484 uA at 3.3 V at tt, ss_cold and ff_hot with one comparator on (the hand analysis's operating point of the issue 16 landing). The detector and the PGOOD logic are not built, so their minimum supply is not known yet. With that I_ctl, C_ctl alone would droop 2.4 V in about 100 ns, so the brown-out detector will need its own supply or a much smaller load.

## What is not met

At 1.5 V peak the pump does not hold VCTL at 2.4 V with the active diodes running: 2.332 V at tt and 2.215 V at ff_hot after extraction (sign-off run of the issue 25 landing), against 2.489 and 2.450 V on the schematics. The pump is not what is short. Once the diodes run, VDC falls from about 1.30 V to 1.06 V at tt and 1.02 V at ff_hot, because the comparators, biased from VDC, are slow there, and the pump's ceiling, VDC plus the swing of an AC node, falls with VDC. At ss_cold the comparators cannot run at the passive VDC (about 1.3 V against a PMOS threshold of 1.20 V), so RDY waits for VDC and the bridge stays passive. Then rail_enable, rail_rdy and the hand-over case are not reached, and VDC holds at the passive bridge's level. rail_vctl, rail_enable, rail_rdy and handover_hold are listed with the figures above.

Attempts in this landing, each run with `signoff sim --schematic` at the three corners on netlists edited outside the repository (not kept):

| Attempt | Result |
|---|---|
| PMOS pump switches with boosted gates: a 3.6 pF MIM capacitor from the other AC node, reset to VCTL through a PMOS, and held at VCTL while the pump is stopped; an NMOS beside ms | lowest VCTL 2.30, 2.31 and 2.19 V with mv still leaking, no better than the plain pump; with the leak mended the plain pump reached as much, so the boost was dropped |
| Flying capacitors of 24 units with the boosted gates, mv still leaking | lowest VCTL 2.31, 2.36 and 2.20 V |
| Pump switches twice and three times as wide (80 and 160 um, 120 and 240 um), leak mended | lowest VCTL 2.47 and 2.45 V at tt, 2.41 and 2.38 V at ff_hot, against 2.48 and 2.44 V as drawn; the pump draws more from VDC, and at ss_cold VDC then stayed under RDY's condition |
| Flying capacitors of 32 units, leak mended | lowest VCTL 2.49, 2.49 and 2.47 V, against 2.49, 2.49 and 2.45 V with 16 units: the pump sits at its ceiling |
| Two cascaded stages, 8 units a capacitor, leak mended; the second stage's plates on the other AC node, tied while stopped | lowest VCTL 3.18, 2.81 and 3.18 V, but at 2.5 V peak into 1 kOhm PCE fell to 68.4, 57.7 and 68.4 %; a pump of two stages draws twice its output current from VDC, and there VDC lies below the VDC trip at ss_cold, so the pump runs (midrange_pce, at least 65 %, is met as drawn); highest pump terminal voltage at 5 V peak 5.27, 5.14 and 5.36 V on the first stage's plates. Not drawn |
| mv's gate on VS (drawn) | lowest VCTL 2.49, 2.49 and 2.45 V on the schematics, 2.33, 2.74 (not enabled) and 2.22 V after extraction |

The hand-over case was tried three times without RDY's wait for VDC:

| Attempt | Lowest VDC after the hand-over at ss_cold, 10 kOhm |
|---|---|
| Ready level as drawn (2.13 V on the schematics) | 0.828 V |
| Ready level raised to 2.34 V (dn 4.16 um long), so that the logic has headroom | 0.828 V |
| Boosted pump gates of the table above, leak mended, VCTL 2.52 V mean | 0.821 V |

In the one run whose inner nodes were saved (the boosted pump before the leak was mended), VDC fell once the delayed enable released the passive drive, stayed near 0.83 V for about 20 cycles with P1's gate near VDC, and then settled at 1.20 V. The comparators at VDC near 1.3 V and ss_cold hold the switches off, so only the body diodes conduct. A bias that does not starve at low VDC is the lever for both this and midrange_toff. A second pump stage that runs only at low input, for example only while VDC lies below a level under the VDC trip, might lift the ceiling without the loss at 2.5 V peak; it was not tried. A bias from VCTL through a 450 kOhm resistor (an ideal resistor, `doc/studies/forced.sp` on the schematics with VCTL held at 2.4 V) gave VDC 1.16, 1.22 and 1.09 V at 10 kOhm against 1.17, 1.21 and 1.33 V with the drawn bias, no better: at VDC near a PMOS threshold the input pair has no headroom whatever its bias.

Earlier attempts, from the control rail's first landing (decks outside the repository, not kept), all with mv leaking:

| Version | Result at 1.5 V peak |
|---|---|
| Pump switches 40 um, flying capacitors 16 units | 2.4 V (tt) and 2.55 V (ss_cold) unloaded, 1.3 to 1.7 V at tt and ff_hot with the diodes running, never enabled at ss_cold |
| Pump switches 120 um and 60 um | 2.05 to 2.44 V unloaded, lower than at 40 um |
| Output PMOS gates on the other AC node | 1.8 to 2.1 V mean, lower than with cross-coupled gates |
| Two cascaded stages, 8 units each | 2.43 V (tt) and 2.77 V (ss_cold) at most, because the first stage's top plates did not reach VDC |
| Drivers' pull-up on VDC, which takes the gate charge off VCTL | VDC fell to 1.15 to 1.20 V |
| Pump regulated to VDC plus a PMOS threshold | VCTL 1.3 to 2.0 V mean, turn-off delay 2.7 to 8.8 ns |

`make injection-study` was run again on the rectifier of the issue 16 landing (Bridge power stage and storage capacitor, Injection). P2's body-diode pulse at the enable fell from 14 to 29 mA to at most 12.9 mA, but the study does not say when in its window each peak falls, so the pulse was not traced at ff_hot.
