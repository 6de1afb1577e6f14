# Bridge power stage and storage capacitor

The bridge is a full-wave rectifier of four switches. N1 and N2 connect AC1 and AC2 to VSS, and P1 and P2 connect AC1 and AC2 to VDC. Every gate comes out on its own pin, so that the active-diode drivers can take over the PMOS gates and the doubler can hold N2's gate at VSS and give N1 its own comparator. C_top stores the charge from VDC to VMID. The power path joins the bridge and C_top with VMID tied to VSS, as in bridge mode. The rectifier cross-couples the NMOS gates and drives each PMOS gate from an active diode, which blocks the reverse current from C_top into the coil once EN is high. While EN is low the PMOS gates follow the opposite AC node, as in a fully cross-coupled bridge.

| Cell | Pins | Contents |
|---|---|---|
| `bridge` | AC1 AC2 VDC VSS G1 G2 GN1 GN2 | N1, N2 (`switch_n_w200_l0p5_f20_i25_s`) and P1, P2 (`switch_p_w400_l0p5_f40_i25_d`), with a collector ring round each row (`ring_n_w57p44_h14p7_t0p35`, `ring_p_w73p98_h15p44_t1`) |
| `storage` | VDC VMID | C_top (`mim_u30_r10_c11_ring_m5`) |
| `power_path` | AC1 AC2 VDC VSS G1 G2 GN1 GN2 | `bridge` over `storage`, VMID on VSS |
| `drivers` | AC1 AC2 VDC VCTL VSS EN G1 G2 | the active diodes of P1 (AC1 to G1) and P2 (AC2 to G2) in one routed row |
| `rectifier` | AC1 AC2 VDC VCTL VSS EN G1 G2 | `power_path` with GN1 on AC2 and GN2 on AC1, and `drivers` above the bridge |

The gates are G1 (P1), G2 (P2), GN1 (N1) and GN2 (N2). In `rectifier`, G1 and G2 are outputs of the drivers, brought out so that a bench can time them. VCTL is the control rail of the `control` cell (Control rail), which supplies the drivers' bias, gain stages and output stages.

## Sizing

The switches keep the sizes of the feasibility studies: 200 um of nfet_g5v0d10v5 and 400 um of pfet_g5v0d10v5, both at the least length of 0.5 um. With ideal comparators of 1 ns delay these sizes give about 89 % PCE at 4 V peak into 1 kOhm (study `ideal_comparator.sp`), so conduction loss is not what limits the block. Wider switches would lower the on-resistance further, but the gate charge that the drivers must switch at 13.56 MHz grows with the width.

The on-resistance of each switch comes from the primitives' switch bench (`signoff run signoff/primitives.toml`, fully on at 3.3 V with 50 mV across):

| Corner | N, bare device | N, extracted cell | P, bare device | P, extracted cell |
|---|---|---|---|---|
| tt | 10.78 Ohm | 12.44 Ohm | 17.20 Ohm | 19.57 Ohm |
| ss_cold | 8.99 Ohm | 10.65 Ohm | 14.73 Ohm | 17.10 Ohm |
| ff_hot | 12.33 Ohm | 13.99 Ohm | 18.83 Ohm | 21.19 Ohm |

The wiring adds 15.4 %, 18.5 % and 13.5 % to the NMOS switch and 13.8 %, 16.1 % and 12.5 % to the PMOS switch (row switch_metal_share, at most 20 %). The extraction gives each switch the same wiring resistance at every corner (1.66 Ohm for the NMOS, 2.37 Ohm for the PMOS), so these shares leave out the kit's resistor corners and the temperature coefficients of the metals and contacts. By hand both switches exceed 20 % at ss_cold (see [Wiring at the corners](#wiring-at-the-corners)).

## Design currents

Every power net is sized for its RMS current with `pewter.rules.width_for_current`, which applies the current-density table of `pewter/rules.py` (taken from the kit's technology LEF at a junction temperature of 90 C). The currents come from `doc/studies/power_currents.sp` at tt, run with `run_study.sh` for the three operating points below, with the PMOS gates either cross-coupled (as the rectifier runs today and as the block runs before the drivers are ready) or driven by ideal comparators of 1 ns. The study holds the bare kit devices and 200 pF, without wiring.

| Input | Load | PMOS gates | Mean VDC | Coil | N1 | P1 | C_top | Load |
|---|---|---|---|---|---|---|---|---|
| 4 V peak | 1 kOhm | cross-coupled | 2.85 V | 18.4 mA | 13.1 mA | 12.9 mA | 18.1 mA | 2.9 mA |
| 4 V peak | 0.3 kOhm | cross-coupled | 2.62 V | 21.2 mA | 15.0 mA | 14.9 mA | 19.0 mA | 8.7 mA |
| 5 V peak | 0.3 kOhm | cross-coupled | 3.25 V | 29.5 mA | 21.0 mA | 20.7 mA | 27.2 mA | 10.8 mA |
| 4 V peak | 1 kOhm | ideal comparators | 3.47 V | 7.2 mA | 5.1 mA | 5.0 mA | 6.2 mA | 3.5 mA |
| 4 V peak | 0.3 kOhm | ideal comparators | 2.90 V | 16.0 mA | 11.4 mA | 11.3 mA | 12.6 mA | 9.7 mA |
| 5 V peak | 0.3 kOhm | ideal comparators | 3.70 V | 20.9 mA | 14.8 mA | 14.6 mA | 16.6 mA | 12.3 mA |

The coil, switch and capacitor currents are RMS over the last 2 us of 12 us, and the load current is its mean. The cross-coupled bridge at 5 V peak into 0.3 kOhm is the worst case, because its reverse current adds to the charging pulses. The design currents are rounded up from it.

| Net | Carries | Design current | Drawn on | Width needed | Width drawn |
|---|---|---|---|---|---|
| Each switch's strips and bars | one switch | 25 mA (`SWITCH_CURRENT`) | metal1 strips, metal2 bars | see the switch table | see the switch table |
| AC1, AC2 | the coil current | 30 mA (`POWER_NET_CURRENT`) | metal4, between the rows to the outer edge | 2.015 um | 2.015 um |
| VDC | C_top's ripple and the load | 30 mA | metal3 bus, metal5 strip and feed | 2.015 um (metal3), 1.6 um (metal5) | 6.25 um bus, 3 um strip, 71.4 um feed |
| VSS | the same current back | 30 mA | metal3 bus and tie | 2.015 um | 6.25 um bus, 55.6 um tie |
| VMID | C_top's ripple | 30 mA | the metal3 bottom plate | 2.015 um | 409.6 um plate |

The VDC net's current is the RMS sum of C_top's ripple and the mean load current, 29.3 mA in the worst case, because the load switch will take its current from VDC on the far side of the array. The cells check their own wires. `Bridge` refuses a design current whose AC bus would not fit between the rows or whose buses are too narrow for it, and `PowerPath` refuses one that its VSS tie or VDC feed cannot carry.

| Switch | Fingers | Metal1 strip | Metal2 bar (need) | Via1 cuts a strip (need) |
|---|---|---|---|---|
| `switch_n_w200_l0p5_f20_i25_s` | 20 x 10 um | 0.41 um | 4.8 um (4.1 um) | 15 (9) |
| `switch_p_w400_l0p5_f40_i25_d` | 40 x 10 um | 0.32 um | 4.8 um (4.1 um) | 15 (5) |

## Layout

Each switch is one row of 10 um fingers drawn by `pewter.primitives.PowerSwitch`. The source and drain strips run along the fingers on metal1, and two metal2 bars cross the row, one taking every source strip and one every drain strip. The gates form a poly comb with a metal1 bar at each end, and a tap ring (p+ for the NMOS, n+ in its n-well for the PMOS) is the body terminal. A switch's name holds every parameter that changes its drawing: device, width, length, fingers, design current and which bar is the source (`s` or `d`).

In `bridge` the NMOS pair sits below the PMOS pair, one column for each AC node, with AC1 on the left.

- VSS runs on metal3 along the bottom edge, over the NMOS source bars and the lower sides of their rings.
- VDC runs on metal3 along the top edge, over the PMOS source bars and the upper sides of their rings. A 3 um strip above the rings takes it up through via3 and via4 to metal5.
- Each AC node joins its two drain bars with metal4 straps across the 5 um gap between the rows. A metal4 bus of 2.015 um leaves through that gap to the column's outer edge, where the AC pin sits.
- Each column's gates leave on metal2 at its outer edge, GN1 and G1 on the left and GN2 and G2 on the right. The NMOS gate leaves from its upper gate bar and the PMOS gate from its lower one, so no gate wire passes under VDC or VSS. Nothing else on metal2 lies along a gate wire, and no metal3 lies within 0.4 um of it, so a driver placed beside the bridge can reach each gate on metal2 or metal3 without crossing VDC. The drain stacks stop 0.2 um short of the gate side of each drain bar to keep that metal3 clearance.

C_top is 10 rows by 11 columns of 30 um by 30 um cap_mim_m3_1 units (200.5 pF nominal from the kit's area and perimeter terms) on one metal3 bottom plate, with a ring of dummy units whose top plates are tied to the bottom plate. The top plates are joined on a metal4 grid, and a metal5 plane over the active units takes that grid through 199 via4 cuts placed on the grid's straps in the gaps between units. Magic cannot stack a via4 on the MIM contact, which covers nearly all of each unit, so the cuts sit in the gaps. The array's name holds its unit, rows, columns, dummy ring (`ring` or `bare`) and top metal (`m4` or `m5`). The extracted array measures 4.1 % to 5.3 % above 110 kit units over the corners (row mim_capacitance, at most 10 %).

In `power_path` the bridge sits centred above the array, 2 um from the bottom plate. The VSS bus runs straight down into the bottom plate as a metal3 tie as wide as the bus (55.6 um). The VDC strip's metal5 runs as a 71.4 um feed over the whole bridge and the top row of dummy units onto the array's metal5 plane. The bridge's edges stay free, so every gate and AC pin can be reached from outside.

| Cell | Area |
|---|---|
| `bridge` | 2793 um2 |
| `power_path` | 170484 um2 |
| `rectifier` | 170484 um2 |

The areas are signoff's figures from `signoff run signoff/frontend.toml` with the guard rings drawn. The rings added 350 um2 to the bridge (it was 2443 um2) and 1250 um2 to the rectifier, because the row gap grew from 4 um to 5 um and the rings stand 0.9 um outside the rows.

## Active diodes

Each PMOS switch has its own active diode in `drivers`. It compares its AC node (IN) with VDC and pulls the switch's gate to VSS while the node is above VDC, so the switch conducts only forward. The comparator's input pair, its bias and the driver's pull-up work from VDC, and the fold, the gain stages and the gate logic from the control rail VCTL (Control rail). VCTL equals VDC above the VDC detector's trip and lies above VDC below it. Each active diode holds these parts, with the device sizes of `pewter/drivers.py`:

| Part | Devices | Purpose |
|---|---|---|
| Bias | mb1 (PMOS 2.4/9 um from VDC, gate ENB), mb2 (NMOS 2.2/3 um, diode), mb3 and mb4 (2.2/3 um) | on while EN is high. m3 takes three times mb1's current, and mb4 copies a third of it onto VCTL for the load |
| Comparator | m1, m2 (PMOS 17.6/0.5 um), m3 (NMOS 2.2/1 um) | common gate: m1's source is IN, m2 is a diode from VDC, and the two share a gate |
| Fold | md, mm (NMOS 2.2/1 um), mk (NMOS 13.2/1 um), ml (PMOS 8.8/1 um from VCTL) | md and mm mirror m1's current onto the output OUT against ml, four times the bias, so that OUT swings from near VSS to VCTL whatever VDC is. mk caps m1's current at about six times the bias |
| Hold | mc (NMOS 1.2/2.5 um), mh (PMOS 2.08/1 um) | keep the mirror off and OUT high while the bias is off |
| Gain | i0 (PMOS 2.08/1 um, NMOS 4.4/0.5 um), i1 (4.4 um) | two inverters from VCTL, the first skewed to switch low on OUT |
| Gate logic | a NAND (8 um) and a NOR (16 and 4.4 um) with the delayed enable ED | drive the driver's two devices apart, each held off until ED rises |
| Driver | dp (PMOS 40 um from VDC), dn (NMOS 10 um) | the gate of P1 or P2 |
| Passive drive | pa, pe (PMOS 20 um), na (NMOS 80 um), rr (PMOS 4.4 um), nc (NMOS 4.4 um) | ties the gate to the other AC node until ED rises |
| Enable | bp, bn (4.4 um), then sp, sn (NMOS 1.04/20 um), sc (PMOS capacitor 20/5 um), tp, tn, sk | ENB at once from EN, and ED after the bias has settled |

A common-gate comparator was chosen because its input is the AC node itself, which swings from below VSS to above VDC. The input stage needs no level shift and no input pair biased between the rails, and the offset is set by one current ratio. ml sources four times the bias, so m1 must carry four times m2's current before OUT falls and the switch turns on. IN must therefore exceed VDC by the comparator's offset, and the switch turns off while its current is still forward. That early turn-off pays for the delay of the fold, the inverters and the driver.

The comparator's output used to reach only the AC node, while the gain stages ran from VCTL. Once VCTL was more than a PMOS threshold above VDC, the first stage's PMOS never turned off, and the switch hardly turned on (third review T2). The fold moves the comparison onto a node that swings to VCTL. Three choices followed from runs of `doc/studies/forced.sp`, in which a source holds VCTL, on the schematics at the three corners. With the bias from VCTL, as before, the offset grew with VCTL: at 2.5 V peak into 1 kOhm the switch turned off 11 ns early with VCTL at 4 V, and VDC fell from 2.05 to 1.60 V. With the bias from VDC the turn-off delay at 2.5 V peak stayed within 0.8 to 1.3 ns for VCTL from 2.4 to 5 V. A wider input pair (17.6 um) keeps the pair near weak inversion, so the offset moves little with the bias. The driver's pull-up from VDC takes the gate charge off the pump, which at 2.5 V peak and ss_cold raised PCE from 64.9 to 66.0 % on the schematics. A switch gate at VDC is enough to block, because the switch's source is then VDC.

The bias comes from VDC, so its current rises with VDC as the square of VDC less a PMOS threshold, and so do the fold's and the load's. This is the trade that this design could not escape. After extraction the switch needs more current at VDC 2 V to turn off within 2 ns than it can afford at 3.4 V. With mb1 at 2.4/6 um the extracted turn-off at 2.5 V peak took 2.56, 1.48 and 2.23 ns at tt, ss_cold and ff_hot, and the drivers drew 643 uA at VDC 3.3 V, so that PCE at 4 V peak fell to 69.5 to 70.1 % (sign-off run before this landing's last one). With mb1 at 2.4/12 um the turn-off at 2.5 V peak took 3.1 to 4.0 ns. mb1 at 2.4/9 um is the point between. Tables of the supply current over VDC are in [Hand analysis](#hand-analysis).

While ED is low the driver is off (the NAND holds dp off and the NOR holds dn off). The gate then follows the other AC node (CROSS) through switches that IN itself turns on. pa, whose gate is IN, passes a high CROSS while IN is low. na passes a low CROSS while IN is high, its gate pg following IN through rr. When ED rises, pe and rr turn off and nc pulls pg to VSS. None of these switches needs VDC, so the cold start is that of the cross-coupled bridge. EN starts the bias at once through ENB, and ED follows after sn has discharged sc, so that the comparators are biased before the passive drive lets go (third review T3). sc is a PMOS capacitor to VCTL, so that ED starts low at power-up. With it to VSS instead, ED started high, the passive drive never ran, and VDC stayed at 0.9 V at 1.5 V peak and ss_cold (schematic run of the hand-over bench).

### Turn-off delay

The bridge, heavy and midrange benches measure each active diode's turn-off delay in the second-last cycle: from the AC node falling through VDC to the gate rising through VDC less the PMOS threshold (`benches/turnoff.inc`). The threshold is measured in the same deck at the corner, at 1 uA through a bare pfet_g5v0d10v5 of W/L = 10/1, as the feasibility study `thresholds.sp` defines it. A negative delay means that the switch is off before the AC node falls through VDC, which is the comparator's offset at work. The figures come from the sign-off run of the issue 16 landing (`signoff run signoff/frontend.toml`, 0.5 ns) on the extracted rectifier.

| Bench | Corner | PMOS threshold | P1 (AC1) | P2 (AC2) |
|---|---|---|---|---|
| bridge (4 V peak, 1 kOhm) | tt | 1.03 V | -0.57 ns | -0.40 ns |
| bridge | ss_cold | 1.20 V | -0.87 ns | -0.91 ns |
| bridge | ff_hot | 0.88 V | -0.33 ns | -0.29 ns |
| heavy (4 V peak, 0.3 kOhm) | tt | 1.03 V | 0.37 ns | 0.50 ns |
| heavy | ss_cold | 1.20 V | -0.08 ns | -0.06 ns |
| heavy | ff_hot | 0.88 V | 0.56 ns | 0.52 ns |

Before this landing the bridge bench gave 0.31 to 1.29 ns and the heavy bench 0.51 to 2.06 ns. The schematic runs of the same decks read 0.4 to 2 ns shorter than the extracted ones, most at low VDC, because the fold's nodes carry 20 to 40 fF of wiring each in the 720 um row. `tests/test_turnoff.py` runs the same measure on stand-in waveforms whose delays are known (1.5 ns and -0.8 ns, in both orders).

### Input range

The `midrange` bench (`benches/midrange.sp`) runs the extracted rectifier and control rail from a zero state at 2.5, 3 and 3.5 V peak into 1 kOhm on VDC, with EN high from the start, so that the control rail alone decides when the active diodes take over. It prints the bridge bench's figures, `toff_ns`, the later of the two turn-off delays, and `rdy_rises`, the number of RDY's rises (`benches/rdy_rises.py`, with a hysteresis of a fifth of VCTL). The rows are midrange_pce (at least 65 %), midrange_toff (at most 2 ns) and midrange_rdy (exactly 1). The figures come from the sign-off run of the issue 17 landing.

| Peak | Corner | Mean VDC | PCE | VCE | Turn-off, later diode | RDY rises | VCTL |
|---|---|---|---|---|---|---|---|
| 2.5 V | tt | 1.929 V | 70.71 % | 77.15 % | 3.24 ns | 1 | tied to VDC |
| 2.5 V | ss_cold | 2.046 V | 67.49 % | 81.82 % | 2.15 ns | 1 | pumped, VDC below the trip |
| 2.5 V | ff_hot | 1.931 V | 71.24 % | 77.23 % | 2.76 ns | 1 | tied to VDC |
| 3 V | tt | 2.459 V | 74.61 % | 81.97 % | 1.41 ns | 1 | tied |
| 3 V | ss_cold | 2.503 V | 75.43 % | 83.42 % | 1.20 ns | 1 | tied |
| 3 V | ff_hot | 2.433 V | 73.94 % | 81.09 % | 1.37 ns | 1 | tied |
| 3.5 V | tt | 2.930 V | 74.42 % | 83.73 % | 0.36 ns | 1 | tied |
| 3.5 V | ss_cold | 2.976 V | 74.58 % | 85.04 % | -0.08 ns | 1 | tied |
| 3.5 V | ff_hot | 2.896 V | 73.87 % | 82.74 % | 0.32 ns | 1 | tied |

The active diodes take over at every point, and RDY rises exactly once. Before the issue 16 landing the bridge ran passive at ss_cold from 3 V to between 3.5 and 3.75 V peak (third review T1). midrange_pce is met. midrange_toff is not, and it is listed with these figures.

- At 2.5 V peak the turn-off takes 2.15 to 3.24 ns. There VDC is near 2 V, so the comparators' bias, which comes from VDC, is about a fifth of its value at 4 V peak. Three sizings were signed off in turn: mb1 at 2.4/12 um gave 3.1 to 4.0 ns, 2.4/6 um gave 1.48 to 2.56 ns but 69.5 to 70.1 % PCE at 4 V peak, and the drawn 2.4/9 um gives the figures above. A load of six times the bias met the delay on the extracted cells but late turn-on cost PCE (56.5 % at tt).
- At 2.5 V peak and ss_cold, VDC lies below the VDC trip, so the pump feeds VCTL. In the issue 16 landing PCE there was 61.80 %, because mv let the pumped VCTL leak back into VDC; with mv's gate on the VCTL side it is 67.49 % (Control rail, OFF and the tie to VDC). VCTL cannot be tied to VDC there, because the trip must lie above the ready level at every corner and the spread of the thresholds from ss_cold to ff_hot is about 0.65 V (Control rail, Detector levels).

### Layout

`drivers` is one row of 60 devices, 720 um long, each a `PowerSwitch` with its own tap ring, 2 um apart, over a routing channel (`pewter.routing.RoutedRow`). Every terminal rises through a via stack at its lower edge and drops on metal4 to its net's metal3 track. The source or drain bar nearest the channel drops at the device's left end, the other bar beside it, the gate from the right end of its lower bar and the body from the lower left corner of its ring. Signal tracks are packed from the top of the channel, and VSS and VDC take 2 um tracks at its bottom.

In `rectifier` the drivers sit 1.5 um above the bridge's VDC strip, centred so that a gap between devices lies over the strip's middle. The VDC track drops onto the strip through 1 um metal4 wires in the gaps over the strip. Beside each outer edge of the bridge, G, AC and VSS come down on metal4 in the three nearest gaps, G nearest the bridge and VSS outermost, so that none of them crosses another on one layer. G lands on the bridge's metal2 gate pin, AC on its metal4 pin and VSS on metal3 into the VSS bus. EN has its pin at the left end of the drivers.

## Hand analysis

`pewter.analysis.pce` predicts the bridge's PCE with the efficiency product of the multi-mode rectifier paper (A Design of Wide Input Range, High Efficiency Rectifier for Mobile Wireless Charging Receiver, Section II.B, Eq. (1)): eta = Vout/(Vout + Vdo) x Iout/(Iout + Iloss).

The model treats the bridge in bridge mode as a full-wave rectifier that charges C_top through one fixed resistance, the coil's 1 Ohm source in series with one NMOS and one PMOS switch, whenever the rectified sine lies above VDC. It integrates C_top's voltage over a half cycle with SciPy and finds the settled state, where the voltage at the end of the half cycle equals the voltage at its start, with a root search. The conduction angle is where the source lies above VDC in that settled half cycle. Vdo is the path's conduction loss over the output current, and Vout the load power over the output current. Iloss is the sum of three currents:

- the supply current of the active diodes and the control rail at the model's own mean VDC, with EN high and one comparator's input 0.3 V above VDC
- the charge that swings each switch's gate and the gain stages' and drivers' gates through VDC once a cycle, with the off capacitance up to the threshold and the on capacitance above it
- each comparator's sink current from its AC node while its switch conducts

The path holds each switch's wiring as well as its channel. The wiring is the hand calculation of [Wiring at the corners](#wiring-at-the-corners) at the run's corner, from the parts recorded in `pewter/analysis/switch_wiring.json`. The bridge bench extracts the rectifier with capacitance only, so the model's path holds 4.1 Ohm at tt that the bench's does not. That lowers the prediction by about 0.7 points at tt. A layout whose switches the record does not hold, as under the fault bridge_tenth_width, leaves the model's figures out, so that pce_hand_model has no value there.

The inputs come from the layout library and from an operating point at the corner, never from the transient. The switch sizes, the gain stages' widths and the storage capacitance (200.5 pF nominal) come from `pewter.design` and `pewter.drivers`. After the bridge bench's transient, its post script `benches/hand_op.py` runs the operating point `benches/hand_op.sp` in the same run folder, with the models and corner that signoff wrote into the transient's deck. It holds bare switches of the drawn sizes (on-resistance with 3.3 V on the gate and 50 mV across, and the gate capacitance on and off), threshold devices of W/L = 10/1 at 1 uA, and the drivers and the control rail with VDC, VCTL and EN tied. The drivers and the rail are taken from their schematics, because at DC the extracted capacitances play no part. A DC sweep of the tied supplies from 1 to 5 V in 0.25 V steps gives the supply table, and `benches/pce_hand.py` takes the current at the settled half cycle's mean VDC by linear interpolation. The storage voltage is settled with the load alone, so it does not move with the supply current, and no iteration is needed. `pce_hand.py` prints `model_error_pct`, the distance from the bench's PCE in points, and the row pce_hand_model holds it at 5 points or less.

The supply current rises steeply with VDC. The comparators' bias comes from VDC through a long PMOS, so it rises as the square of VDC less a PMOS threshold, and the fold's load, the cap on the input current and the bias copy on VCTL all scale with it. The regulation detector's diodes and the ready detector draw more as VCTL rises. These currents come from the operating point of the sign-off run of the issue 16 landing, with P1's comparator on, VDC, VCTL and EN tied:

| VDC | Drivers, tt | Rail, tt | Drivers, ss_cold | Rail, ss_cold | Drivers, ff_hot | Rail, ff_hot |
|---|---|---|---|---|---|---|
| 2.0 V | 99 uA | 15 uA | 91 uA | 5 uA | 108 uA | 15 uA |
| 3.3 V | 441 uA | 68 uA | 495 uA | 84 uA | 423 uA | 61 uA |
| 4.5 V | 1058 uA | 155 uA | 1216 uA | 188 uA | 978 uA | 135 uA |

In a cycle each comparator is on for about a third of the time, so the table overstates the mean current, and by most where the fold's load dominates, at high VDC and ff_hot.

| Corner | PCE simulated | PCE predicted | model_error_pct | VDC simulated | VDC predicted | Conduction angle | Iloss |
|---|---|---|---|---|---|---|---|
| tt | 73.64 % | 73.99 % | 0.36 | 3.381 V | 3.441 V | 60.4 deg | 716 uA |
| ss_cold | 73.36 % | 72.76 % | 0.60 | 3.426 V | 3.465 V | 59.0 deg | 819 uA |
| ff_hot | 73.28 % | 74.20 % | 0.92 | 3.342 V | 3.424 V | 61.5 deg | 683 uA |

These come from the sign-off run of the issue 16 landing at a maximum step of 0.5 ns. Before this landing the model took the supply current at 3.3 V whatever the input and held no wiring, and it read 4.62 to 4.91 points high. On the log recorded from the wire-resistance run of the rectifier before this landing (tests/cases/pce_hand_wire_log.json, with its one current held over the whole table) the model now reads 4.68 points high, against 5.55 before. At 5 V peak into 1 kOhm (`signoff sim signoff/frontend.toml bridge --at peak=5`, outside CI) it reads 1.41 and 1.72 points off at tt and ss_cold and 10.70 points low at ff_hot, where the table's one comparator on all the time overstates the fold's load most.

`make characterise` runs the bridge bench with `signoff sim` at tt over load and input peak, at the bridge bench's 0.5 ns, and writes the characterisation table (`doc/characterisation.md`). In its run on commit 9f761a0c92 (about 7 minutes, three runs at a time beside other simulations on an 8-core machine) the model reads 0.18 to 9.22 points off over the whole sweep of 3 to 5 V peak and 0.3 to 1.3 kOhm. It stays within the 5-point band everywhere except at 3 V peak into 0.3 and 0.5 kOhm (9.22 and 5.91 points high), where VDC is near 2 V, the turn-off is slow and the drivers' switching losses, which the model leaves out, are large against the output. Those two points are a unit case with the inputs recorded from that run, listed as `misses:pce_hand_model_3v`.

The unit cases in `tests/test_pce_hand.py` compare the model with an operating point worked by hand in the test's comments (4 V peak, 29 Ohm, 1 kOhm and no ripple, 90.078 %), check the conduction angle either side of the load at which VDC falls through half the peak, swap unequal switches and gates, and feed the post script a recorded log of the ff_hot run with figures missing, garbled or repeated.

## Findings for later blocks

The work on the active diodes showed these points, which later blocks must respect.

| Finding | What it means for later blocks |
|---|---|
| A transmission gate whose gates come from EN and an inverter on VDC cannot hold the passive drive. At 1.5 V peak and ss_cold its switches had no gate drive, and the passive VDC fell to 0.53 V. | Any switch that must work before the control rail exists needs a gate that the coil itself drives. The passive drive now uses switches that the AC node turns on. |
| With the bias off, a comparator's output floated and its gain stages drew 89 uA from VDC. | Every block with a power-down needs its outputs held, not only its bias cut. |
| At the enable, P2's body diode carries one pulse of 14 to 29 mA for about 9 ns, because the passive drive lets go before the comparator's bias has settled. | The drivers-ready sequence of the control rail (R3) should start the bias first and release the passive drive a few nanoseconds later. |
| When they were built, the active diodes drew 116 uA from VDC at tt, 3.4 % of the load power at 1 kOhm, and VCE at ff_hot was 84.76 %, 0.24 points under the plan's aim of 85 %. | A lower bias is the lever if PCE is needed elsewhere, at the cost of comparator delay (the tuning table of [Active diodes](#active-diodes)). |
| A turn-off measure whose window opened at a cycle boundary paired an edge with the next cycle's, which its unit case on stand-in waveforms found. | Each timing measure needs a window that opens away from the edges it times. |

The hand-over pulse above is still open.

## Guard rings

Each row of the bridge sits inside two rings. The switches' own tap rings are their body terminals, and an outer collector ring of the opposite kind surrounds each row. Both collector rings are drawn by `pewter.primitives.GuardRing`, whose name holds its kind (`p` for a p+ ring in the substrate, `n` for an n+ tap in an n-well ring), the box that it leaves free and its tap width. It draws the tap, a contact ring, li and a closed metal1 ring (its pin B), and nothing inside the box. For the `n` kind the box is the hole of the n-well, which encloses the tap by 0.4 um on each side.

| Ring | Kind | Net | Tap width | Collects |
|---|---|---|---|---|
| NMOS body rings | p+ | VSS | 0.35 um | the substrate current of its own switch |
| NMOS collector (`ring_n_w57p44_h14p7_t0p35`) | n+ in a 1.15 um n-well | VDC | 0.35 um | electrons that N1 and N2 inject into the substrate when an AC node falls below VSS |
| PMOS body rings | n+ in the switch's n-well | VDC | 0.35 um | holds each PMOS well at VDC |
| PMOS collector (`ring_p_w73p98_h15p44_t1`) | p+ | VSS | 1.0 um | holes that P1 and P2 inject into their wells when an AC node rises above VDC and that cross into the substrate |

Without the NMOS collector, electrons from a forward-biased NMOS drain reach the PMOS wells and flow to VDC through the well resistance, which lowers the well under the PMOS sources. The n-well ring is a reverse-biased well of the same depth placed in their path, so it takes them to VDC first. The PMOS collector is the collector of the vertical PNP (PMOS drain, n-well, substrate) next to the wells, and it holds the substrate at VSS there, so that this hole current cannot lift the substrate under the NMOS sources.

The collecting part of the NMOS collector is its well, and its tap only holds the well at VDC, so the tap has the least width of a contacted ring (0.35 um, the contact with 0.06 um of tap on the inner side and 0.12 um on the outer, licon.1 and licon.7). The PMOS collector is a substrate contact, whose resistance to the substrate falls as it widens. It takes the widest tap that the row gap holds once both rings keep their clearances (1.12 um), rounded down to 1.0 um. Neither ring carries much current. The largest mean junction current over the first 20 cycles is 95 uA (table below), and the metal1 of the two rings carries 2.5 mA and 6.5 mA at the current-density rule.

### Spacing

The spacings come from the SkyWater SKY130 design rules (Periphery Rules). Each collector ring stands 0.9 um outside its row. Magic grows the thick-oxide marker (hvi) 0.185 um around every 5 V tap and over every n-well that holds one, and 0.9 um keeps neighbouring markers 0.7 um apart (hvi.2a) instead of merging them into notches that fail that rule. The same clearance exceeds the 0.43 um that the 5 V rules ask between an n-well and an n+ diffusion or a p+ tap (hvdifftap.18, hvdifftap.20, hvdifftap.24). Between the rows the NMOS collector's well and the PMOS collector's tap are 1.02 um apart, and the two rows' wells are 2.95 um apart, over the 2.0 um between 5 V wells (hvnwell.8). An NMOS drain lies 6.45 um from the nearest PMOS well, with both collector rings between them. The kit's latch-up rules (LU.2 and LU.3 in the DRC section of the kit's Magic technology file) ask that every n+ diffusion lie within 15 um of a p+ tap and every p+ diffusion within 15 um of an n+ tap. Each switch's own ring gives at most 6.2 um, from the middle of a 10 um finger to the contacts of the ring. `Bridge` refuses collector rings that would come closer than 0.9 um to each other in the row gap.

Two metal2 jumpers a column, 1 um wide, tie the collectors to the rails across the gap. A VSS jumper runs from each NMOS body ring across the n-well ring to the p+ ring, and a VDC jumper from each PMOS body ring across the p+ ring to the n-well ring. The gate wires, the AC buses and the rectifier's cross-coupling pass over the rings on metal2 to metal4.

DRC, LVS and extraction pass on `bridge`, `power_path` and `rectifier`, and DRC and extraction on both collector rings in `signoff run signoff/primitives.toml`. signoff's LVS refuses a cell whose schematic holds no device, which a ring's netlist never does, so `tests/test_rings.py` stands in for it. It extracts each ring with `signoff extract` and compares its ports and devices with the ring's netlist. That row is listed in `signoff/pending` with a reason that starts with 'tool:'.

### Injection

`make injection-study` extracts the rectifier (capacitance only) and runs `benches/injection.py`. The study drives the circuit of the bridge bench for 60 cycles from a zero state at every corner, at 4 V peak into 1 kOhm and into 0.3 kOhm, with the active diodes enabled at 1 us as in the bench, and saves each finger's junction current on its AC node. The steady-state window is the last 20 cycles and the cold-start window the first 20, which holds the enable. The study writes `doc/injection.md`, which gives every switch. The table below gives, for each case, the switch with the larger peak on each row, with the forward voltage at its terminals at that moment and its mean over the window (reverse current counted as zero).

| Case | Corner | NMOS peak | NMOS mean | PMOS peak | PMOS mean | P2 peak |
|---|---|---|---|---|---|---|
| 1 kOhm, steady state | tt | 36.6 pA (N2, 0.24 V) | 1.61 pA | 11.3 nA (P1, 0.58 V) | 70 pA | 9.39 nA |
| 1 kOhm, steady state | ss_cold | 4.24 pA (N2, 0.22 V) | 0.352 pA | 25.2 pA (P1, 0.54 V) | 1.7 pA | 24.6 pA |
| 1 kOhm, steady state | ff_hot | 20.1 nA (N2, 0.26 V) | 784 pA | 1.65 uA (P1, 0.61 V) | 11.6 nA | 1.23 uA |
| 1 kOhm, cold start | tt | 12.6 mA (N2, 0.82 V) | 32.5 uA | 21.2 mA (P1, 1.12 V) | 52.2 uA | 30.8 uA |
| 1 kOhm, cold start | ss_cold | 8.86 mA (N2, 0.90 V) | 21.1 uA | 26 mA (P1, 1.20 V) | 51.4 uA | 473 pA |
| 1 kOhm, cold start | ff_hot | 14.6 mA (N2, 0.74 V) | 44.1 uA | 20 mA (P1, 1.04 V) | 53.7 uA | 4.33 mA |
| 0.3 kOhm, steady state | tt | 10.6 nA (N2, 0.41 V) | 543 pA | 79.4 uA (P1, 0.89 V) | 394 nA | 52 uA |
| 0.3 kOhm, steady state | ss_cold | 7.37 pA (N2, 0.36 V) | 0.934 pA | 95.7 nA (P1, 0.82 V) | 365 pA | 59.9 nA |
| 0.3 kOhm, steady state | ff_hot | 3.83 uA (N2, 0.44 V) | 208 nA | 1.72 mA (P1, 0.91 V) | 12.3 uA | 1.26 mA |
| 0.3 kOhm, cold start | tt | 13.1 mA (N2, 0.82 V) | 35.4 uA | 21.3 mA (P1, 1.12 V) | 54.5 uA | 6.95 mA |
| 0.3 kOhm, cold start | ss_cold | 9.37 mA (N2, 0.91 V) | 23.1 uA | 26 mA (P1, 1.20 V) | 52.6 uA | 34.3 uA |
| 0.3 kOhm, cold start | ff_hot | 15 mA (N2, 0.74 V) | 49 uA | 20.2 mA (P1, 1.04 V) | 64 uA | 12.9 mA |

These come from the run of the issue 16 landing (6 min 25 s, three runs at a time on an 8-core machine beside a CI run on two others). In steady state the junctions conduct more than before this landing, because at 4 V peak the switches now turn off early (Turn-off delay) and the body diode carries the tail of each pulse. The worst case is ff_hot at 0.3 kOhm, with 1.72 mA peak and 12.3 uA mean in a PMOS drain, against 12.4 uA and 0.2 uA before.

In the first half cycle, while VDC is near zero, the body diodes of N2 and P1 are the rectifier (8.9 to 26 mA), and the active diodes cannot shrink that. Before this landing P2's body diode then carried a second pulse of 14 to 29 mA about 9 ns after the enable at 1 us, because the passive drive let go of the gate before the comparator's bias had settled. The enable now starts the bias first and releases the passive drive after a delay. P2's largest forward current in the cold-start window, which holds the enable, fell to between 0.5 nA and 12.9 mA. The study does not record when in the window each peak falls, so the 4.3 and 12.9 mA at ff_hot were not traced to the enable or to the start. The largest mean over the first 20 cycles is 64 uA, still far below what the rings' metal1 carries (2.5 mA and 6.5 mA at the current-density rule).

The study compares one figure with a hand calculation. At N1's steady-state peak at tt and 1 kOhm (3960.97 ns), the BSIM4 junction formula with the parameters that the same run printed (jsd, jswd, njd, xtid and tnom, with the gate edge left out of the sidewall, the temperature scaling of the saturation current from 30 C to 27 C and ngspice's gmin of 1 pS across each junction) gives 35.25 pA at each finger's own junction bias (0.2325 V on average), against 35.25 pA simulated, a ratio of 1.000 (issue 16 run). The study fails outside 0.8 to 1.25. At so small a current the gmin term is a fifth of the total. Before the active diodes the same point carried 2.1 nA at 0.350 V, and the formula without gmin agreed within 0.3 %. `tests/test_injection.py` checks the formula on one finger at 0.5 V forward against a value worked out by hand (22.62 nA) and against an ngspice run.

The extracted netlist has no bipolar devices and no substrate resistance, so how much of this current each ring collects appears in no simulated figure. The figures bound what the rings must carry, and they are what a latch-up review of the control circuits beside the bridge will start from.

## Rectifier straps

The rectifier adds only the two NMOS cross-coupling wires. Each runs on metal3 from its gate pin up into the gap between the rows and across to the nearest strap of the other AC node, where via3 lands it. They carry only the gate charge of one NMOS switch. By hand, with the kit's 0.047 Ohm per square for metal3:

| Wire | Pin pad | Riser | Run | Total |
|---|---|---|---|---|
| GN1 to AC2 | 1.0 x 0.41 um, 0.1 Ohm | 0.6 x 2.07 um, 0.16 Ohm | 49.3 x 0.6 um, 3.87 Ohm | 4.1 Ohm |
| GN2 to AC1 | 1.0 x 0.41 um, 0.1 Ohm | 0.6 x 4.87 um, 0.38 Ohm | 49.3 x 0.6 um, 3.87 Ohm | 4.4 Ohm |

With about 0.4 pF of NMOS gate capacitance, 4.4 Ohm adds a time constant of about 2 ps, which is negligible against the 74 ns input period. The VDC, VSS and AC pins of the rectifier are the power path's own, so the rectifier adds nothing in series with the storage capacitor.

## Series resistance of the storage path

The bench `esr` (`benches/esr.sp`) holds `power_path`, extracted with wire resistance, with every switch off and VDC at 3.3 V. It drives 13.56 MHz from the VDC pin to VSS and prints `vdc_esr_ohm`, the real part of the impedance, and `storage_pf`, the capacitance from its imaginary part. The VDC pin is labelled at the centre of the bridge's VDC bus and the VSS pin at the centre of its VSS bus, so the figure is the resistance that the switches see in series with C_top. The row vdc_esr holds it at 0.5 Ohm or less at every corner.

| Corner | vdc_esr_ohm | storage_pf |
|---|---|---|
| tt | 0.064 Ohm | 209.8 pF |
| ss_cold | 0.064 Ohm | 234.2 pF |
| ff_hot | 0.064 Ohm | 186.7 pF |

These come from `signoff run signoff/frontend.toml` after the guard rings were added, and they did not change from the run before the rings. The earlier rectifier had 6.8 Ohm, nearly all in a 2 um metal4 run and the array's 1 um metal4 feeds. The figure is the same at every corner because the extraction uses one set of sheet resistances (see below).

The unit case `tests/test_esr.py` compares the figure at tt with a hand calculation from squares and the sheet resistances of the kit's technology LEF (LAYER sections, RESISTANCE RPERSQ: 0.047 Ohm for metal3 and metal4, 0.0285 Ohm for metal5, 0.38 Ohm a via4 cut). A plate that is fed along one edge and drained evenly over its area counts a third of its squares.

| Part | Hand calculation |
|---|---|
| VDC feed, metal5, 71.4 um wide and 68.0 um long | 27.1 mOhm |
| Top plates, metal5 plane over the metal4 grid | 5.4 mOhm |
| 199 via4 cuts to the top plates | 1.9 mOhm |
| Bottom plate, metal3 | 14.5 mOhm |
| VSS pin to the bottom plate, metal3 | 4.5 mOhm |
| Total | 53 mOhm |

The extracted 64 mOhm is 20 % above the hand figure, because the hand calculation leaves out the spreading from the 71 um feed and the 56 um tie into the 410 um wide plates. The case accepts the extracted figure between 0.8 and 1.6 times the hand figure, which catches a factor of 2 either way, and its other cases run the bench on a stand-in of known series resistance.

## Wiring at the corners

The extraction gives each switch's wiring Magic's typical sheet and contact resistances at every corner, so the row switch_metal_share sees only the bare device change. The kit's resistor corners and temperature coefficients move the wiring as well. `pewter.analysis.wiring` scales each kind of wiring from its extracted value to a corner by the ratio of the kit's corner value to its typical value (rcn, rcp, rcl1, rcvia, rm1, rm2, rl1, rdn_hv and rdp_hv in the kit's resistor corner models) and by the temperature coefficients tc1 and tc2 of the kit's resistor models, taken about their 30 C characterisation temperature. ss_cold takes the high resistor corner at -40 C and ff_hot the low one at 85 C, as the specification's corners do.

The wiring at tt was split into its parts by hand from the drawn geometry: each strip's 29 licon, 27 mcon and 15 via1 cuts, its metal1 strip and the metal2 bars. The li and the 5 V diffusion between the cuts and the device were read from re-extractions of the switch, run once outside the repository, with one kind of resistance scaled at a time. The parts add up to 1.69 Ohm for the NMOS switch and 2.39 Ohm for the PMOS switch, against 1.66 and 2.37 Ohm extracted. The recorded parts are in `pewter/analysis/switch_wiring.json`, from which the hand analysis of PCE takes each switch's wiring at the corner.

| Part at tt | NMOS | PMOS | Factor at ss_cold | Factor at ff_hot |
|---|---|---|---|---|
| Diffusion contacts (licon) | 1.244 Ohm | 1.992 Ohm | 1.594 (N), 1.292 (P) | 0.575 (N), 0.713 (P) |
| mcon | 0.067 Ohm | 0.034 Ohm | 1.805 | 0.440 |
| via1 | 0.059 Ohm | 0.030 Ohm | 2.440 | 0.649 |
| Metal1 strips | 0.055 Ohm | 0.036 Ohm | 0.875 | 1.054 |
| Metal2 bars | 0.069 Ohm | 0.137 Ohm | 0.870 | 1.050 |
| li | 0.034 Ohm | 0.018 Ohm | 1.100 | 0.874 |
| 5 V diffusion | 0.164 Ohm | 0.138 Ohm | 0.974 (N), 1.019 (P) | 1.003 (N), 0.961 (P) |

| Switch | Corner | Bare device | Wiring by hand | Share by hand | Share signed off |
|---|---|---|---|---|---|
| NMOS | tt | 10.78 Ohm | 1.69 Ohm | 15.7 % | 15.4 % |
| NMOS | ss_cold | 8.99 Ohm | 2.55 Ohm | 28.4 % | 18.5 % |
| NMOS | ff_hot | 12.33 Ohm | 1.11 Ohm | 9.0 % | 13.5 % |
| PMOS | tt | 17.20 Ohm | 2.39 Ohm | 13.9 % | 13.8 % |
| PMOS | ss_cold | 14.73 Ohm | 3.02 Ohm | 20.5 % | 16.1 % |
| PMOS | ff_hot | 18.83 Ohm | 1.79 Ohm | 9.5 % | 12.5 % |

Both switches exceed the 20 % limit at ss_cold by hand, the NMOS switch by a wide margin, although the signed-off row passes. The diffusion contacts are three quarters of the NMOS wiring and their resistance rises by 59 % at the high resistor corner, while the bare device is at its lowest at -40 C. Both cases are listed as misses in `signoff/pending` and fail in `tests/test_wiring.py`. The kit has no contact parameter of its own for the 5 V diffusion, so rcn and rcp stand in for it, because their typical values (182 and 600 Ohm a cut) match Magic's (185 and 585 Ohm). Magic's own high-corner extraction style holds other contact values and would give 27.5 % and 22.4 %. The contact resistance falls with the number of licon cuts per unit of width, so a second column of cuts in each source and drain strip is the lever, at the cost of a wider finger pitch.

## Performance

The figures below come from the sign-off run of the issue 17 landing in the run table, on the extracted rectifier and control rail (capacitance only) at a maximum step of 0.5 ns, with the active diodes enabled by RDY once the bench's EN rises 1 us after the start, and the load on VDC. Each bench runs 55 cycles and takes its figures over the last 20. PCE counts the supply current of the active diodes and of the control rail as loss, because at 4 V peak both come from VDC. The 5 V rows are from the issue 16 landing.

| Bench | Corner | PCE | VCE | Mean VDC | Peak VDC | Drift |
|---|---|---|---|---|---|---|
| bridge (4 V peak, 1 kOhm) | tt | 73.29 % | 84.49 % | 3.380 V | 3.622 V | 0.061 % |
| bridge | ss_cold | 72.97 % | 85.60 % | 3.424 V | 3.654 V | 0.031 % |
| bridge | ff_hot | 72.98 % | 83.51 % | 3.340 V | 3.604 V | 0.17 % |
| heavy (4 V peak, 0.3 kOhm) | tt | 72.29 % | 71.22 % | 2.849 V | 3.345 V | 0.018 % |
| heavy | ss_cold | 73.75 % | 73.37 % | 2.935 V | 3.398 V | 0.019 % |
| heavy | ff_hot | 71.21 % | 69.64 % | 2.786 V | 3.324 V | 0.14 % |
| bridge at 5 V peak, 1 kOhm (outside CI) | tt | 70.70 % | 84.76 % | 4.238 V | 4.567 V | 0.013 % |
| same | ss_cold | 69.73 % | 85.56 % | 4.278 V | 4.592 V | 0.0012 % |
| same | ff_hot | 70.51 % | 83.78 % | 4.189 V | 4.547 V | 0.029 % |

The 5 V rows come from `signoff sim signoff/frontend.toml bridge --at peak=5` on the cells of the issue 16 landing. The issue 17 landing (the control rail's pump ties and the mended tie of VCTL to VDC) lowered PCE at 4 V peak by 0.3 to 0.4 points from 73.64, 73.36 and 73.28 %. Before the issue 16 landing the bridge bench gave 79.55, 79.47 and 78.96 % PCE and 85.37, 86.28 and 84.39 % VCE. PCE then fell by about 6 points, because the drivers' supply current rises with VDC (Hand analysis) and at 3.3 V is 441 to 495 uA with one comparator on, against 108 uA before. That current is what buys the turn-off at 2.5 V peak (Input range). At 5 V peak the supply current costs more still, and PCE there is 69.7 to 70.7 %.

pce_bridge (at least 65 %) and vce_bridge (at least 80 %) pass at every corner, and the stretch row pce_heavy (at least 65 %) is met too. The plan aims for 75 % PCE and 85 % VCE at 1 kOhm. PCE now falls 1.4 to 1.7 points short of that aim, and VCE at tt and ff_hot 0.5 and 1.5 points short. With ideal comparators of 1 ns delay the feasibility study `ideal_comparator.sp` gives 3.44 V at ff and 85 C (86 %) with the same switches, so the extracted rectifier loses about 80 mV to its active diodes and its wiring capacitance. A bias that does not rise with VDC, for which the front end's reference is the natural source, would win back most of the lost PCE. Before the active diodes the same rectifier gave 36.1 to 36.7 % PCE and 70.3 to 72.7 % VCE, because its passive PMOS gates let current flow back from C_top into the coil.

The PCE is computed twice. The deck measures it from behavioural power nodes, and `benches/pce_from_load.py` recomputes it with NumPy from the load energy and the source energy in the raw waveforms of the same run. The two agree within 0.020 points at every corner in the sign-off run of the issue 16 landing (row pce_load_energy, at most 1 point).

The faults of the plan that concern the bridge are patches in `tests/faults/`, run by every sign-off. `bridge_tenth_width` draws the switches at a tenth of their width in the layout and the schematic, and pce_bridge catches it (53.1 to 54.0 % in the sign-off run of the issue 16 landing; the hand analysis leaves its figures out there, because the wiring record holds no such switches). `cross_gates.patch` swaps the NMOS cross-coupling in the layout only, so that each NMOS gate meets its own drain. LVS catches it as `cross_gates_lvs`, and pce_bridge catches it as `cross_gates_pce` (5.9 to 6.1 % in the same run).
