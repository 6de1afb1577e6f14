# Reference and bias cell

The cell `reference` gives the front end its reference voltage VREF, five constant bias currents and the ready flag REFOK. It runs from VCTL and uses only the 5 V MOS devices and res_xhigh_po, with no capacitor other than MOS gates. The device table is `REFERENCE` and the resistor table `RESISTORS` in `pewter/reference.py`. The wired schematic `xschem/reference.sch` is written from those tables by `xschem/reference_sheet.py`, so after a change to a table you run that script, and `tests/test_xschem.py` fails until you do.

| Pin | Direction | Function |
|---|---|---|
| VCTL | supply in | Control rail, from its minimum supply VMIN (1.8 V) to 5 V |
| VSS | ground | Substrate and return |
| VREF | analog out | Reference voltage, nominal 0.825 V, for the POR, the mode comparator and the overvoltage detector. Its source resistance is about 490 kOhm, so it may drive gates only |
| REFOK | digital out | In the VCTL domain, high once VREF and the bias currents have settled, low while VCTL is below its falling level, except on a slow rise of VCTL, where REFOK also rises below VMIN while vh settles, stays high for several microseconds and falls again; that case fails |
| IBA1, IBA2 | bias out | Current from VCTL into each active diode's comparator, nominal 1.25 uA, for an NMOS diode at about 0.9 V |
| IBSPARE | bias out | The same, spare |
| IBPOR | bias out | Current to VSS from the POR's comparator, nominal 1.08 uA, for a PMOS diode about 1.2 V below VCTL |
| IBMODE | bias out | The same, for the mode comparator |

The nominal values and VMIN are named in `pewter/rules.py` (`REFERENCE_VREF_V`, `REFERENCE_SOURCE_UA`, `REFERENCE_SINK_UA`, `REFERENCE_VMIN_V`). A bias output holds its current within the row's 20 % only while its pin sits near the voltage given above. The outputs from VCTL need about 0.4 V across their devices, and those to VSS about 0.4 V above VSS.

## Operation

### PTAT core

n1 and n2 (eight times n1's width) run in weak inversion at the same current, set by the PMOS mirror p1, p2. The difference of their gate-source voltages falls across r0, so the core current is I_P = (n/m) VT ln 8 / R0, proportional to absolute temperature over a resistor. Here n is the NMOS gate slope factor and m the body factor of n2, whose body sits at VSS and not on its source (`pewter/analysis/reference.py`). n2c cascodes n2, and its gate nc comes from the diode nc fed by a copy of the core current.

Every PMOS copy in the cell is a self-cascode pair: a long device at VCTL under a wide short one on the same gate. The pair keeps its ratio from VMIN to 5 V without a separate cascode bias, which would need its own start-up.

### Bias loop

The loop makes a current whose temperature coefficient matches the resistor's. ps copies 2.4 times the core current into node d. na takes part of it, nd the rest, and nb mirrors nd's share into the diode px. py copies px's current into rb, whose top is na's gate g. The loop settles where g is na's gate-source voltage at its share of the current, so the bias current is I_B = V(g) / R_B. V(g) falls with temperature at about the rate at which res_xhigh_po's resistance falls, so I_B is nearly flat. rz in series with cg puts a zero near the loop's crossover, and gk1, gk2 stop g at two thresholds while the loop starts.

Every bias output and VREF's CTAT part are copies on px, and VREF's PTAT part is a copy on p.

### Reference voltage

v1 copies I_B and v2 copies five eighths of I_P into rv:

VREF = (R_V / R_B) V(g) + (5/8) (R_V / R0) (n/m) VT ln 8

Both terms are resistor ratios times a voltage, so the resistors' sheet value and temperature coefficient cancel. The CTAT term (about 0.57 V) and the PTAT term (about 0.26 V) have opposite slopes, and their widths are chosen so that VREF is flat over the three corners. The hand analysis gives 0.847 V and +0.13 mV/K at tt against 0.825 V and +0.21 mV/K from the cell's schematic (`tests/test_reference_hand.py`, which records both). What is left of VREF's spread over the corners is the threshold voltage's spread through V(g).

### Start-up

The zero-current state is stable, so ms pulls p down while st is high. cs couples st up with VCTL, and mt pulls it down as soon as n1 rises, so the start-up draws no current once the core runs. cs is sized so that st passes an NMOS threshold before VCTL reaches VMIN on a slow ramp, with the wiring that the layout adds to st.

### REFOK

The divider rt, rm, rd gives the tap t, 17/33 of VCTL while REFOK is low and 17/30 once mh shorts rt. The comparator ka, kr (tail ct, load la, lb) compares t with vh, a quarter-scale copy of VREF (h1, h2 into rh) that ch filters. So REFOK falls below about 2.1 V of VCTL and rises at a higher level, which the Results table gives with the timer's delay. The copy keeps VREF's own node free of the filter, and ch holds vh while VCTL collapses. ce speeds the tap on fast edges, and kq holds ko high until the tail runs, so that the comparator starts in its low state.

Once the comparator finds VCTL above its level, tc charges the timer node tm, and REFOK rises when tm passes the first inverter's threshold, about 2 us later. td empties tm as soon as the comparator finds VCTL below its level, and tr holds it empty while st is high. REFOK counts as high when it is above half of VCTL and above 1.0 V (`REFOK_FLOOR_V`), below which no gate in the VCTL domain reads it.

## Benches

| Bench | Deck | Stimulus | Figures |
|---|---|---|---|
| reference | `benches/reference.sp` | VCTL rises to VMIN in 20 us, holds 10 us, then 10 us each at 3.3 V and 5 V. Outputs from VCTL held at 0.9 V, outputs to VSS at VCTL less 1.2 V | `ref_error_pct`, `ref_bias_spread_pct`, `ref_current_ua`, and VREF at each level |
| reference_start | `benches/reference_start.sp` | VCTL from zero to 5 V in `ramp_us` (1 and 20 us), held 10 us, back to zero at the same rate | `ref_start_us`, `refok_settled_pct`, `refok_drop_v`, and VCTL at REFOK's rise and fall |

`benches/reference_figures.py` computes every figure from the raw waveforms. Each level of the reference bench is read as the mean over the last 0.5 us of its hold. ref_start_us runs from VCTL's rising crossing of VMIN to VREF's last entry into 1 % of its value at the end of the hold. refok_settled_pct is VREF's error against that value when REFOK first rises, and refok_drop_v the highest VCTL below VMIN at which REFOK still counts as high on the way down.

`make mc RUNS=N SEED=S` runs N mismatch samples of the reference bench at tt with a fixed seed draw, outside CI, and `benches/mc_summary.py` prints the worst VREF error with its sample, and the mean and spread of VREF at 3.3 V.

## Results

All figures below come from the extracted cell in the sign-off run of the issue 26 landing (`signoff run signoff/frontend.toml`, run table, Whole runs), unless a line names another run.

| Figure | tt | ss_cold | ff_hot | Row |
|---|---|---|---|---|
| VREF at VMIN (1.8 V) | 0.8158 V | 0.8012 V | 0.8148 V | |
| VREF at 3.3 V | 0.8198 V | 0.8078 V | 0.8183 V | |
| VREF at 5 V | 0.8246 V | 0.8148 V | 0.8226 V | |
| ref_error | 1.11 % | 2.89 % | 1.24 % | at most 4 %, met |
| ref_bias_spread | 2.57 % | 6.87 % | 4.47 % | at most 20 %, met |
| ref_current at 3.3 V | 10.60 uA | 8.86 uA | 12.95 uA | at most 15 uA, met |
| ref_start, 1 us ramp | 2.32 us | 3.00 us | 2.02 us | at most 2 us, missed |
| ref_start, 20 us ramp | 12.93 us | 13.01 us | 12.90 us | at most 2 us, missed |
| refok_settled, 1 us ramp | 0.02 % | 0.07 % | 0.03 % | at most 1 % |
| refok_settled, 20 us ramp | 1.49 % | 2.45 % | 1.06 % | at most 1 %, missed |
| refok_drop, 1 us fall | 1.8 V | 1.8 V | 1.8 V | 0, missed |
| refok_drop, 20 us fall | 0 | 0 | 0 | 0, met |
| VCTL at REFOK's rise, 20 us ramp | 2.81 V | 2.98 V | 2.54 V | |
| VCTL at REFOK's fall, 20 us fall | 2.04 V | 2.02 V | 2.04 V | |

Over the 40 mismatch samples at tt, ref_error ranges from 0.55 to 3.47 % with a mean of 1.30 %, so the worst sample keeps 0.5 points of the 4 % row. VREF's spread over the corners is the NMOS threshold's spread through V(g); between 1.8 and 5 V VREF moves by 1.0 to 1.7 %.

VREF's nominal, 0.825 V, lies at the middle of the three corners and the samples. The outputs from VCTL read 1.22 to 1.33 uA and those to VSS 1.05 to 1.10 uA over the corners and levels (reference bench, same run).

At the crossings of the corners VREF moves with the threshold voltage, which the locked corners pair with temperature so that the two partly cancel. The crossing figures are in the run table (Crossings of the corners).

## What is not met

Three rows miss on the extracted cell, and `signoff/pending` lists them.

On the 20 us ramp VREF reads 1.1 to 2.4 % above its final value for as long as VCTL rises, so ref_start ends only with the ramp (12.9 to 13.0 us after VMIN), and REFOK rises with VREF 1.1 to 2.4 % off. The row places the cell's 64 devices and eight resistor strings in one row 1.06 mm long, and the tracks of the mirrors' gates p and px run along it. Their wiring to VSS-side nets (85 and 117 fF in the extracted netlist) must be charged with VCTL through the mirrors' diodes, which adds C times 0.25 V/us, about 4 % of the core's 0.9 uA, to every copy while VCTL ramps. The schematic alone settles within 1.2 us on the same ramp.

On the 1 us fall the same wiring takes the diodes' current to about zero, the core's copies collapse, and with them the comparator's tail and load, so REFOK stays high until VCTL is near 1 V. The schematic falls at 2.3 V, and the extracted cell falls at 2.0 V on the 20 us fall.

These attempts were made, each on the schematic and then on the extracted cell with `signoff sim`:

1. VREF filtered for the comparator by a resistor and a MOS capacitor. The filter loaded VREF's own node, and ref_start on the 1 us ramp grew to 5 to 7 us.
2. A quarter-scale copy of VREF for the comparator with its own resistor and a 1.8 pF filter, the tap sped up on fast edges by ce, and the comparison moved to 1.2 V so that the pair's tail keeps its headroom. The schematic then meets all three rows. On the extracted cell vh holds at 1.0 V through the fall, but ko does not rise.
3. The devices reordered so that the gates' tracks are short (p's wiring fell from 153 to 85 fF), and the comparator's load doubled. The 1 us settling improved from 3.3 to 2.0 to 3.0 us and refok_settled from 7.7 to 2.4 %; refok_drop did not move.

The next step is a layout in more than one row, which shortens the gate tracks, together with a higher core current within the 15 uA budget.

On a slow rise of VCTL REFOK pulses high below VMIN before vh has settled (failing).
