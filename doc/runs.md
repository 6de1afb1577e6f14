# Sign-off runs and their cost

The front-end sign-off must end within 40 minutes on a 2-core machine, faults included, and the primitives' within 8. The whole `.ci/run` must end within 60 minutes. This note records what each bench costs on the extracted netlists and projects the whole plan against that budget. Update it whenever a bench, a corner, a sample or a fault is added.

## Measured rate

Every transient bench holds the extracted `rectifier` and `control` cells (capacitance only). The times below are the wall time of each ngspice run, from the writing of its deck to the end of its log, in the sign-off run of the issue 25 landing (`signoff run signoff/frontend.toml -j 7` on an 8-core machine with nothing else running, 11 min 30 s in all). The same decks ran about a quarter slower here than in the issue 17 landing's run on the same kind of machine (bridge 74 to 86 s a run against 59 to 64 s), so the rates below err high.

| Bench | Maximum step | Simulated time | Wall time per run | Rate |
|---|---|---|---|---|
| bridge (4 V peak, 1 kOhm) | 0.5 ns | 55 cycles, 4.06 us | 74 to 86 s | 18 to 21 s per us |
| heavy (4 V peak, 0.3 kOhm) | 0.5 ns | 55 cycles, 4.06 us | 67 to 137 s | 16 to 34 s per us |
| midrange (2.5, 3 and 3.5 V peak, 1 kOhm) | 0.25 ns | 55 cycles, 4.06 us | 105 to 130 s | 26 to 32 s per us |
| passive | 0.5 ns | 60 cycles, 4.42 us | 65 to 68 s | 15 s per us |
| handover (1.5 V peak, 10 kOhm, ss_cold) | 0.5 ns | 95 cycles, 7.01 us | 193 s | 28 s per us |
| rail at 1.5 V peak | 0.25 ns | 75 cycles, 5.53 us | 151 to 188 s | 27 to 34 s per us |
| rail at 5 V peak | 0.2 ns | 50 cycles, 3.69 us | 153 to 214 s | 41 to 58 s per us |
| mode_hold (control cell alone) | 0.5 ns | 30 cycles, 2.21 us | 8 s | |
| levels (slow ramps, 10 ns step) | 10 ns | 122 us | 10 to 11 s | |
| esr (one AC point) | | | 2 to 63 s | |

The rail bench's six runs took 1054 CPU seconds here, against 1364 in the issue 17 landing's run at 0.1 ns and the longer decks, and midrange's nine runs 1040 against 421, because midrange now runs at 0.25 ns. The bridge bench's post scripts, with the operating point and its DC sweep of the supply table, take 2 to 3 s.

## Maximum step

A transient bench runs at the coarsest maximum step at which its figures agree with a 0.1 ns run at every corner: PCE and VCE within 0.2 points, voltages within 5 mV, times within 0.2 ns, and counts such as RDY's rises equal. Each deck sets its step as its parameter `tmax`, so a run with `signoff sim ... --at tmax=0.1n` gives the fine figures. `benches/compare_step.py` compares two such output folders. It compares every figure that either run prints, fails on a figure that is missing, failed or printed twice at either step, and lists the figures that the rule does not cover (currents, resistances and figures without a unit) with both values.

| Bench | Runs compared | Largest difference at the step chosen | Step chosen |
|---|---|---|---|
| bridge | 0.1 and 0.5 ns, issue 15 landing | PCE 0.16 points lower (ff_hot), VCE 0.013 points, model_error_pct 0.16 points, lowest VDC 0.8 mV, turn-off 0.08 ns | 0.5 ns |
| heavy | same | PCE 0.054 points, VCE 0.015 points, lowest VDC 1.9 mV, turn-off 0.045 ns | 0.5 ns |
| passive | same | margin 0.19 mV, lowest VDC 0.19 mV | 0.5 ns |
| handover | same | lowest VCTL 0.0015 mV | 0.5 ns |
| rail at 1.5 V peak | 0.1 ns for 95 cycles against 0.25 ns for 75 cycles, issue 25 landing | lowest VCTL 1.8 mV, mean VCTL 1.7 mV, lowest VDC after the enable 1.5 mV, pump stress 2.1 mV, enable 0.13 ns, drift 0.08 points | 0.25 ns |
| rail at 5 V peak | 0.1 ns for 60 cycles against 0.2 ns for 50 cycles, issue 25 landing | lowest VCTL 3.5 mV (ss_cold), lowest VDC after the enable 1.7 mV, highest VCTL 0.2 mV, pump stress 0.8 mV, enable 0.003 ns | 0.2 ns |
| midrange | 0.1, 0.25 and 0.5 ns, issue 25 landing | PCE 0.14 points (ss_cold, 2.5 V peak), VCE 0.05 points, lowest VDC 1.4 mV, turn-off 0.04 ns | 0.25 ns |
| mode_hold | 0.1 and 0.5 ns, issue 25 landing | RMS current through AC2 0.035 uA (0.5 %, tt), VCTL's current 0.24 uA (ff_hot); the rule covers no current, and the row's limit is 20 uA against 6.1 to 7.0 uA | 0.5 ns |

The rail bench was also run at 0.2 and 0.25 ns for its full 95 and 60 cycles (`--at tmax=0.2n` and `0.25n`). At 0.25 ns the lowest VCTL and the lowest VDC after the enable at 5 V peak and ss_cold each differ by 5.4 mV, and at 0.2 ns the enable at 1.5 V peak and tt differs by 0.23 ns, so each peak takes the step at which all its figures agree. All 54 figures of the bench as it now stands agree with the 0.1 ns run. At 0.5 ns midrange's PCE differs by up to 0.42 points (ss_cold, 2.5 V peak) and its later turn-off by 0.26 ns (tt, 3.5 V peak), so it runs at 0.25 ns. mode_hold prints only currents, which the rule does not cover, and keeps 0.5 ns with the differences above. These runs were made on an 8-core machine beside other simulations, and their folders are not kept.

## Bench lengths

Each bench runs only the cycles that its figures need. Every figure window is the last 20 cycles, and a drift figure compares it with the 20 cycles before. The settled times below were read from the raw waveforms of a 0.5 ns run of the earlier, longer decks, as the change of mean VDC or VCTL between two 20-cycle windows ending at each cycle.

| Bench | Cycles | Settled from | Drift at the end (row) |
|---|---|---|---|
| bridge, heavy | 55 (was 60) | about 35 cycles, 15 cycles after the enable at 1 us | 0.003 to 0.007 % and 0.0004 to 0.03 % (bridge_settled, at most 0.5 %) |
| passive | 60 | 50 cycles at tt and ff_hot; at ss_cold VDC still rises | 0.01, 0.58 and 0.0003 % at tt, ss_cold and ff_hot (no row) |
| rail at 1.5 V peak | 75 (was 95) | 70 cycles at ss_cold, 60 at tt and ff_hot | 0.013, 0.076 and 0.0002 % at tt, ss_cold and ff_hot (rail_settled, at most 0.5 %) |
| rail at 5 V peak | 50 (was 60) | 45 cycles | 0.0003 to 0.0006 % (rail_settled) |
| handover | 95 (was 108) | 85 cycles | 0.001 % (handover_settled) |

The rail's settled times come from the 0.1 ns runs of the 95- and 60-cycle decks of the issue 25 landing (Maximum step), read in the same way, and its drift at the end from the sign-off run of that landing. At 75 and 50 cycles the lowest and mean VCTL lie within 0.2 mV of their values at 95 and 60 cycles. The passive bench's valley at ss_cold is still rising, so its margin there errs low. That corner has the largest margin (272 mV), and ff_hot, which sets the row, is settled.

## Crossings of the corners

The locked corners pair a slow process with the cold end and a fast process with the hot end. `make crossings` runs the shortest benches once, outside CI, at the four crossings of them: ss at 85 C with low R and C (ss_hot), ff at -40 C with high R and C (ff_cold), and fs and sf at 27 C. The corners are those of `doc/studies/crossings.toml`, which `make study-config` adds to the study copy of `signoff/frontend.toml`. The bridge bench's hand analysis takes the temperature and resistor corner that signoff sets for the run, so it works at a corner that the locked file does not name. The target records every figure below in `tests/cases/crossings.json`, and `tests/test_crossings.py` holds each against its row. The figures below come from its run on commit 82a3ff2873 of the issue 26 landing, four runs at a time, with the reference bench run without mismatch samples (row ref_error_nominal of `doc/studies/crossings.toml`).

| Row | ss_hot | ff_cold | fs | sf | Limit |
|---|---|---|---|---|---|
| pce_bridge (4 V peak, 1 kOhm) | 73.50 % | 71.72 % | 73.20 % | 73.42 % | at least 65 % |
| vce_bridge | 82.65 % | 86.07 % | 84.44 % | 84.51 % | at least 80 % |
| bridge_settled | 0.306 % | 0.014 % | 0.059 % | 0.051 % | at most 0.5 % |
| pce_hand_model | 1.51 | 0.79 | 0.29 | 0.51 | at most 5 points |
| pce_load_energy | 0.018 | 0.007 | 0.016 | 0.021 | at most 1 point |
| levels_order | 0.260 V | 0.283 V | 0.234 V | 0.290 V | at least 0.1 V |
| reg_trip | 3.785 V | 4.332 V | 3.927 V | 4.122 V | at most 5.0 V |
| midrange_pce (2.5 V peak) | 62.45 %, missed | 67.15 % | 71.58 % | 69.27 % | at least 65 % |
| midrange_toff (2.5 V peak) | 4.95 ns, missed | 1.40 ns | 2.76 ns, missed | 3.79 ns, missed | at most 2 ns |
| midrange_rdy (2.5 V peak) | 1 | 1 | 1 | 1 | exactly 1 |
| ref_error, no samples | 4.05 %, missed | 6.18 %, missed | 5.02 %, missed | 6.15 %, missed | at most 4 % |
| ref_bias_spread | 8.68 % | 7.29 % | 7.05 % | 10.55 % | at most 20 % |
| ref_current | 13.18 uA | 8.61 uA | 11.01 uA | 10.20 uA | at most 15 uA |
| ref_start, 1 us ramp | 2.07 us, missed | 2.90 us, missed | 2.39 us, missed | 2.29 us, missed | at most 2 us |
| ref_start, 20 us ramp | 12.89 us, missed | 12.99 us, missed | 12.93 us, missed | 12.94 us, missed | at most 2 us |
| refok_settled, 1 us ramp | 0.06 % | 0.07 % | 0.06 % | 0.06 % | at most 1 % |
| refok_settled, 20 us ramp | 1.08 %, missed | 2.25 %, missed | 1.43 %, missed | 1.54 %, missed | at most 1 % |
| refok_drop, 1 us fall | 1.8 V, missed | 1.8 V, missed | 1.8 V, missed | 1.8 V, missed | 0 |
| refok_drop, 20 us fall | 0 | 0 | 0 | 0 | 0 |

The bridge and the detectors' levels hold at every crossing. Midrange at 2.5 V peak misses at three of them. The comparators take their bias from VDC, which is small near VDC 2 V, and at ss_hot VDC (1.76 V) also lies below the VDC trip (1.95 V), so the pump runs. These cases are listed as `misses:crossing_midrange_pce` and `misses:crossing_midrange_toff` until the comparators move onto the reference's bias.

The reference's error reaches 4.05 to 6.18 % at the crossings, against 1.1 to 2.9 % at the locked corners. VREF's CTAT part follows the NMOS threshold, whose process shift the locked corners partly cancel with temperature, and the crossings add. The start and REFOK rows miss at the crossings as at the locked corners (Reference and bias cell, What is not met). These cases are listed as `misses:crossing_ref_error`, `misses:crossing_ref_start`, `misses:crossing_refok_settled` and `misses:crossing_refok_drop`.

## Wire resistance in the benches

The bridge and heavy benches are run at tt on the rectifier and control rail extracted with wire resistance once for each change of the power path, outside CI, with `make wire-study`. It writes a copy of `signoff/frontend.toml` in `build/study/` in which the rectifier has `parasitics = "rc"` and runs `signoff sim` on it for both benches. The runs are not a sign-off.

| Power path | Bench | Extraction | PCE | VCE | Mean VDC | Wall time |
|---|---|---|---|---|---|---|
| bridge over the array, metal5 feed (bridge note, Layout) | bridge | capacitance only | 36.33 % | 71.50 % | 2.860 V | 13.7 s |
| same | bridge | wire resistance, 7428 resistors | 36.23 % | 70.88 % | 2.835 V | 289 s |
| same | heavy | capacitance only | 60.02 % | 65.63 % | 2.625 V | |
| same | heavy | wire resistance | 59.09 % | 64.42 % | 2.577 V | 295 s |
| earlier rectifier, 2 um metal4 run to the array | bridge | capacitance only | 36.35 % | | | |
| same | bridge | wire resistance | 37.20 % | | | |

The rows above predate the active diodes. With them, the bridge bench on the rectifier extracted with wire resistance did not finish within its 10 minutes at tt, so `make wire-study` now gives each bench 60 minutes. The bridge bench then took about 15 minutes at tt on an 8-core machine beside a CI run.

| Rectifier | Bench | Extraction | PCE | VCE | Mean VDC | model_error_pct |
|---|---|---|---|---|---|---|
| active diodes | bridge | capacitance only (sign-off run) | 80.97 % | 85.60 % | 3.424 V | 4.38 |
| active diodes | bridge | wire resistance | 80.00 % | 84.33 % | 3.373 V | 5.35 |
| control rail | bridge | capacitance only (0.1 ns run of Maximum step) | 79.68 % | 85.37 % | 3.415 V | 4.49 |
| control rail | bridge | wire resistance, 13978 resistors | 78.62 % | 84.02 % | 3.361 V | 5.55 |
| control rail | heavy | capacitance only (same) | 75.05 % | 71.88 % | 2.875 V | |
| control rail | heavy | wire resistance | 72.80 % | 69.71 % | 2.789 V | |
| active diodes over the input range (issue 16) | bridge | capacitance only (sign-off run) | 73.64 % | 84.53 % | 3.381 V | 0.36 |
| active diodes over the input range (issue 16) | bridge | wire resistance | 72.68 % | 83.18 % | 3.327 V | 1.31 |

The control-rail rows come from `signoff sim` on the wire-study copy of `signoff/frontend.toml` at tt, 0.1 ns and 60 cycles, with the operating point still in the transient's deck. The bridge run took 1480 s and the heavy run 1324 s, both at once beside other runs on an 8-core machine. The bridge run's post script failed there, because `benches/pce_hand.py` had just gained its `--op` argument, so model_error_pct was worked out from its log by `tests/test_pce_hand.py`, whose case holds it The wiring costs 1.1 points of PCE at 1 kOhm and 2.3 points at 0.3 kOhm. The hand analysis then had no wiring in its path and read 5.55 points high. With the wiring and the supply table of the issue 16 landing it reads 4.68 points high on that case. The issue 16 rows come from `make wire-study WIRE_BENCHES=bridge` on the rectifier of that landing, at 0.5 ns and 55 cycles, beside `make characterise` on an 8-core machine. The target exits non-zero there, because the bench prints no in_bridge yet (row bridge_mode, listed), and every other row of the bench was met. The wiring costs 0.96 points of PCE at 1 kOhm, and the hand analysis, which now holds the wiring, reads 1.31 points off.

The earlier rectifier's wire resistance raised its PCE, because the 6.8 Ohm in series with C_top throttled the reverse current of the passive bridge. With the series resistance at 0.064 Ohm the wiring now lowers VDC by 25 mV (0.9 %) at 1 kOhm and by 48 mV (1.8 %) at 0.3 kOhm, and PCE by 0.1 and 0.9 points. Most of that is the wiring of the switches themselves (1.66 Ohm for each NMOS and 2.37 Ohm for each PMOS at tt).

## Whole runs

| Run | Machine | Wall time | Largest steps |
|---|---|---|---|
| `.ci/run` on a clean clone with an empty HOME, both sign-off runs, issue 26 landing (commit 24859f9) | 2 cores (taskset), the other six idle | 40 min 19 s | frontend spec 1808 s, frontend faults 338 s, frontend drc 221 s, pytest 177 s |
| `signoff run signoff/frontend.toml`, issue 26 landing (reference cell and its two benches) | 8 cores | 12 min 13 s | spec 556 s (the reference bench's 43 runs 15 to 18 s each, reference_start 14 to 24 s a run), drc 232 s, faults 175 s |
| `.ci/run` on a clean clone with an empty HOME, both sign-off runs, issue 25 landing (commit 134ae20) | 2 cores (taskset), beside `make crossings` on four others for its first 5 minutes | 30 min 16 s | frontend spec 1280 s (rail 108 to 143 s a run, midrange 86 to 111 s), frontend faults 269 s, frontend drc 212 s, pytest 166 s |
| `signoff run signoff/frontend.toml -j 7`, issue 25 landing (rail at 0.25 and 0.2 ns and shorter, midrange at 0.25 ns) | 8 cores | 11 min 30 s | spec 522 s (rail 151 to 214 s a run, midrange 105 to 130 s), drc 256 s, faults 167 s |
| `signoff run signoff/primitives.toml -j 7`, issue 25 landing | 8 cores | 1 min 13 s | drc, lvs, pex and spec |
| `make crossings`, issue 25 landing (commit 134ae20) | 8 cores, four runs at a time beside the CI run above | 4 min 42 s | 12 bench runs and 4 levels runs |
| `make characterise`, issue 25 landing (commit 9f761a0) | 8 cores, three runs at a time beside the step comparisons | about 7 min | 12 runs |
| `.ci/run` on a clean clone with an empty HOME, both sign-off runs, issue 17 landing (commit 97d9230) | 2 cores (taskset), beside schematic studies on three others | 36 min 1 s | frontend spec 1730 s, frontend faults 235 s, frontend drc 225 s, pytest 114 s |
| `signoff run signoff/frontend.toml -j 7`, issue 17 landing (pump ties, MODE, mv on VS, mode_hold bench) | 8 cores | 10 min 57 s | spec 490 s (rail 221 to 363 s a run), drc 203 s, faults 165 s |
| `.ci/run` on a clean clone with an empty HOME, both sign-off runs, issue 16 landing (commit 0e287f1) | 2 cores (taskset), beside `make injection-study` on three others | 28 min 2 s | frontend spec 1284 s, frontend drc 216 s, frontend faults 208 s, pytest 103 s |
| `make injection-study`, issue 16 landing | 8 cores, beside the CI run above | 6 min 25 s | 12 runs, three at a time |
| `signoff run signoff/frontend.toml -j 7`, issue 16 landing (levels and midrange benches, the fold and the latched RDY) | 8 cores | 8 min 19 s | rail 178 to 266 s a run, faults 122 s, drc 184 s |
| `make characterise` through `signoff sim`, issue 16 landing | 8 cores, beside the wire study | 3 min 27 s | about 50 s a run |
| `signoff sim signoff/frontend.toml bridge --at peak=5`, issue 16 landing, outside CI | 8 cores | about 1 min | PCE 70.70, 69.73 and 70.51 % at tt, ss_cold and ff_hot |
| `.ci/run` on a clean clone with an empty HOME, both sign-off runs, issue 15 landing (operating point after the transient, 0.5 ns, shorter benches) | 2 cores (taskset), the other six idle | 17 min 33 s | frontend spec 745 s (rail 119 to 182 s a run, bridge 48 to 81 s, heavy 32 to 67 s, passive 26 s), frontend drc 204 s, frontend faults 157 s, pytest 74 s, primitives 107 s |
| `make characterise` through `signoff sim`, 12 runs at tt, three at a time, issue 15 landing | 8 cores, beside a CI run on two others | 2 min 33 s | 0.5 ns, about 35 s a run |
| `signoff run signoff/frontend.toml -j 6`, issue 15 landing | 8 cores | 6 min 25 s | spec 297 s, drc 181 s, faults 87 s, pex 26 s, lvs 19 s |
| `.ci/run` on a clean clone of the control rail's landing, run by the review of issue 15 | 2 cores (taskset), the other six busy with simulations | 47 min 54 s | frontend spec 31.5 min (bridge 379 to 607 s a corner, rail 210 to 231 s a run, passive 107 s a run) |
| `signoff run signoff/frontend.toml -j 6`, with the control rail (final layout of the Control rail note), rail and handover benches, three bridge faults | 8 cores, beside a pytest run | 9 min 16 s | spec 314 s, faults 241 s, drc 128 s; a rail run of 8 us took 117 s at tt with six runs at once |
| `signoff run signoff/frontend.toml`, with the active diodes and the three bridge faults | 8 cores | not timed | faults 131 s (bridge_tenth_width and cross_gates_pce at three corners, cross_gates_lvs), spec 119 s, drc 111 s |
| `signoff run signoff/frontend.toml`, with the guard rings of the bridge note | 8 cores, beside the primitives run | not timed | drc 108 s, spec 49 s, pex 25 s, lvs 14 s |
| `signoff run signoff/primitives.toml`, same | 8 cores, beside the frontend run | not timed | drc 44 s, spec 6 s |
| `make injection-study` (6 runs of 4.4 us, three at a time) | 8 cores | 39 s | 15 to 18 s a run |
| `signoff run signoff/frontend.toml`, power path over the array, before the guard rings | 8 cores | 1 min 29 s | drc 88 s, spec 38 s (bridge, heavy and passive at three corners, esr at three corners) |
| `signoff run signoff/primitives.toml`, same | 8 cores | 40 s | drc 39 s, spec 4 s |
| `signoff run signoff/frontend.toml`, earlier rectifier | 8 cores | 6 min 14 s | drc 371 s, spec 185 s (bridge and heavy at three corners, six runs at once) |
| `signoff run signoff/primitives.toml`, earlier rectifier | 8 cores | 1 min 34 s | drc 93 s, spec 12 s |
| `.ci/run` on a clean clone with an empty HOME, both sign-off runs, hand analysis in the bridge bench | 2 cores (taskset) | 12 min 2 s | frontend spec 315 s, frontend faults 268 s, frontend drc 100 s, pytest 83 s |
| `.ci/run` on a clean clone with an empty HOME, both sign-off runs, control rail with the rail and hand-over benches and the three bridge faults | 2 cores (taskset) | 23 min 31 s | frontend spec 874 s, frontend faults 397 s, frontend drc 127 s, pytest 91 s |
| `make characterise` (12 runs of the bridge bench at tt, three at a time) | 8 cores, beside a sign-off run | 5 min 13 s | about 75 s a run |
| `.ci/run` on a clean clone with an empty HOME, both sign-off runs, active diodes and the three bridge faults | 2 cores (taskset) | 9 min 41 s | frontend spec 304 s, frontend faults 176 s, frontend drc 154 s, pytest 50 s |
| `.ci/run` on a clean clone with an empty HOME, both sign-off runs, guard rings, passive PMOS gates | 2 cores (taskset) | 4 min 4 s | |
| `.ci/run` on a clean clone with an empty HOME, both sign-off runs, power path over the array, before the guard rings | 2 cores (taskset) | 3 min 42 s | frontend drc 115 s, frontend spec 138 s, pytest 29 s |
| `.ci/run` on a clean clone, both sign-off runs, before the passive bench was added | 2 cores (taskset) | 6 min 17 s | frontend drc 221 s, frontend spec 225 s |

Most of the DRC time is the MIM array, which is checked twice (inside `power_path` and inside `rectifier`). The `storage` cell is no longer signed off on its own, because `power_path` holds it whole.

## Projection of the plan on 2 cores

The table lists every bench of the plan and of the reviews with its runs, as cut now, at the rates of the clean-clone CI run of the issue 25 landing on 2 cores (Whole runs), except the two reference benches, which are new in the issue 26 landing. A bench that exists is counted at its measured CPU time in that run. A transient bench that is not built yet costs 3 s of loading and 13 s per simulated us, the middle of the bridge, heavy and passive benches there (11 to 17 s per us at 0.5 ns, two runs at once on two cores). The finished front end (doubler switches, reference, mode comparator and divider, POR and load switch beside the rectifier) has more devices and more edges, so the second column takes every transient at 1.5 times the first, 20 s per us for a bench not built yet. The DC benches cost 4 s a run. DRC, LVS and PEX are counted at twice the 226 s of the issue 17 landing's 8-core sign-off run, with half as much again for the top cell.

These cuts are chosen:

- The 5 V start-up of startup_high is the rail bench's 5 V run, so its rows move to that bench once the rail bench holds the top cell.
- The loaded start-up of startup_load is the lead-in of the brownout bench, and the five field gaps run one after another in one run a corner, each followed by its restart. The brownout rows then read one figure for each gap.
- The mode benches end two strobes after the first mode decision (the strobe is the input frequency divided by 32, 2.36 us), and their windows are the last 40 cycles.
- The quiescent bench is an operating point, and the levels bench a set of slow ramps.
- The POR and reference benches hold their cells with the coil idle and their supplies forced, in DC steps or at a coarse step.
- The bridge bench's operating point runs after the transient, and every bench runs at the coarsest step at which its figures agree with a 0.1 ns run (Maximum step).

No corner, sample or fault is dropped.

| Bench or fault | Runs | Simulated time per run | CPU minutes at the measured rate | CPU minutes with the finished front end |
|---|---|---|---|---|
| bridge, 0.5 ns (measured) | 3 corners | 4.06 us | 3.8 | 5.8 |
| heavy, 0.5 ns (measured) | 3 corners | 4.06 us | 3.1 | 4.7 |
| passive, 0.5 ns (measured) | 3 corners | 4.42 us | 2.5 | 3.8 |
| esr (measured) | 3 corners | - | 0.1 | 0.1 |
| rail at 1.5 V peak, 0.25 ns (measured) | 3 corners | 5.53 us | 6.1 | 9.1 |
| rail at 5 V peak, 0.2 ns (measured), which also gives startup_high's rows | 3 corners | 3.69 us | 6.0 | 9.0 |
| handover, 0.5 ns (measured) | ss_cold | 7.01 us | 1.3 | 2.0 |
| midrange at 2.5, 3 and 3.5 V peak, 0.25 ns (measured) | 3 corners x 3 | 4.06 us | 14.9 | 22.4 |
| mode_hold (measured) | 3 corners | 2.21 us | 0.3 | 0.3 |
| levels (measured) | 3 corners | 122 us of slow ramps | 0.4 | 0.4 |
| reference, settled steps (measured, 15 to 18 s a run) | 3 corners and 40 samples | 50 us | 11.2 | 11.2 |
| reference_start, 1 and 20 us ramps (measured, 14 to 24 s a run) | 3 corners x 2 | 14 and 52 us | 1.9 | 1.9 |
| drivers_power | 3 corners | 4.06 us | 2.8 | 4.2 |
| doubler (release, first decision, two strobes, two windows) | 3 corners | 11 us | 7.3 | 11.2 |
| doubler_por_high | 3 corners | 11 us | 7.3 | 11.2 |
| quiescent, as an operating point | 3 corners | - | 0.2 | 0.2 |
| startup (release, first decision, load on) | 3 corners | 5 us | 3.4 | 5.2 |
| step, on either half cycle | 3 corners x 2 | 7 us | 9.4 | 14.3 |
| step_high, on either half cycle | 3 corners x 2 | 10.2 us | 13.6 | 20.7 |
| brownout, the five gaps in one run a corner, whose lead-in gives startup_load's rows | 3 corners | 32.8 us | 21.5 | 33.0 |
| por, on the POR and reference cells with VDC forced, at the reference bench's rate | 3 corners and 40 samples | - | 11.2 | 11.2 |
| model, five peaks | tt | 25 us | 5.5 | 8.4 |
| faults bridge_tenth_width, cross_gates_pce and cross_gates_lvs (measured: 269 s on 2 cores) | 2 builds, 6 runs, 1 LVS | 4.06 us | 9.0 | 11.7 |
| fault por_hysteresis_lvs | LVS | - | 1.0 | 1.0 |
| fault por_hysteresis_threshold | 3 corners and 40 samples | - | 3.9 | 3.9 |
| fault model_mode_swap (build, then the model bench) | tt | 25 us | 6.5 | 9.4 |
| drc, lvs and pex of every cell | | - | 11.3 | 11.3 |
| Total | | | 166 | 227 |

The plan then projects to about 166 CPU minutes, or 83 minutes on 2 cores, at the measured rate, and to about 227 CPU minutes, or 114 minutes, with the margin for the finished front end. The reference benches are counted at their CPU time in the 8-core sign-off run of the issue 26 landing, where each run had a core of its own, and the POR bench, which carries the same 40 samples, at the reference bench's rate. Both are far over the 40 minutes of the frontend sign-off. The projection of the issue 17 landing (51 and 66 minutes) took 8 s per us from an 8-core run, where each run had a core of its own. On the 2-core CI run two simulations share the cores, and the same 0.5 ns benches cost 11 to 17 s per us.

The rail bench, which was a sixth of the total at 0.1 ns, now costs 12 CPU minutes against 28 in the CI run of the issue 17 landing (1663 s). midrange doubled, because its figures do not agree at 0.5 ns. The benches that are over are brownout (22 to 33 CPU minutes), midrange (15 to 22), step_high (14 to 21), step (9 to 14) and the two doubler benches (15 to 22 together). These remain to be done:

- Shorten the doubler, step and brownout benches to their figures once the mode logic exists, and hold each with a drift figure. The brownout bench's five gaps are its largest part, and its lead-in and each restart can be cut to the cycles that their rows read.
- Measure the rate on the first extracted doubler, which replaces the factor of 1.5 of the second column.
- Run midrange at 0.5 ns again once the comparators on the reference's bias turn off within 2 ns at 2.5 V peak, where the coarse step moves the turn-off most, and check it against 0.1 ns.
- The two faults that rebuild the layout and rerun pce_bridge each spend about a minute on their build, which is the part that a lighter build target could save.

The present frontend sign-off, with the benches that exist, took 1808 s of spec, 338 s of faults and 221 s of DRC in the CI run of the issue 26 landing on 2 cores, and the whole `.ci/run` 40 min 19 s, within its 60 minutes. The reference bench's 43 runs account for most of the 528 s more spec than in the issue 25 landing. pytest took 177 s there, over the 2 minutes that the plan gives it. In a run of the whole folder on 8 cores, `tests/test_pce_hand.py` took 81 s of 140, because each case that runs the post script spends about 2 s in the hand model's search for its operating point and one case 19 s, and `tests/test_esr.py` and `tests/test_wiring.py` took 25 s together for their extraction and simulation. A faster model search is the lever.
