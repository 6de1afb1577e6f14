# Sign-off runs and their cost

The front-end sign-off must end within 40 minutes on a 2-core machine, faults included, and the primitives' within 8. This table records what each bench costs on the extracted netlist, and projects the whole plan against that budget. Update it whenever a bench, a corner, a sample or a fault is added.

## Measured rate

The bridge bench holds the extracted `rectifier` (capacitance only, see below) and simulates 60 cycles (4.42 us) at a maximum step of 0.1 ns on one ngspice thread. With the active diodes the rectifier holds 452 transistor fingers. Its bench was run by itself at tt with `benches/standalone.py` on the netlist of `signoff extract signoff/frontend.toml rectifier`, on an 8-core machine with nothing else running: 49.0 s, or about 11 s per simulated us. That is 3.8 times the rate of the passive rectifier below, and about half the 20 s per us that the projection assumes for the finished front end.

The passive rectifier (before the active diodes) was run for each corner again from the deck that `signoff run signoff/frontend.toml` wrote for the power path of `doc/bridge.md`, on an 8-core machine on which one other ngspice job was running. Loading the kit's models and the netlist takes about 1 s (the esr deck, which runs one AC point, takes 1.1 s in all).

| Corner | Wall time | Rate after loading |
|---|---|---|
| tt | 13.7 s | 2.9 s per simulated us |
| ss_cold | 15.5 s | 3.3 s per simulated us |
| ff_hot | 15.0 s | 3.2 s per simulated us |

The same corners took 33 to 37 s with the earlier rectifier, on the same kind of machine while the other five bench runs of a sign-off run shared it. Two probes of 2 us at tt with the earlier rectifier set the extraction and the step:

| Netlist | Maximum step | Rate | Mean VDC over the last 0.5 us |
|---|---|---|---|
| rectifier, capacitance only | 0.1 ns | 10 s per us | 2.8524 V |
| rectifier, capacitance only | 0.5 ns | 2.4 s per us | 2.8523 V |
| rectifier, wire resistance too (6401 resistors) | 0.5 ns | 47 s per us | 2.8243 V |

Wire resistance costs about 20 times the simulation time. The transient benches therefore hold the rectifier extracted with capacitance only. The wiring is held by two rows that are extracted with wire resistance: vdc_esr on the power path and switch_metal_share on each switch. The step can be raised to 0.5 ns with no visible change in VDC, which is the first lever if the budget is exceeded.

## Wire resistance in the benches

The bridge and heavy benches are run at tt on the rectifier extracted with wire resistance once for each change of the power path, outside CI, with `make wire-study`. It writes a copy of `signoff/frontend.toml` in `build/study/` in which the rectifier has `parasitics = "rc"` and runs `signoff sim` on it for both benches. The runs are not a sign-off.

| Power path | Bench | Extraction | PCE | VCE | Mean VDC | Wall time |
|---|---|---|---|---|---|---|
| bridge over the array, metal5 feed (`doc/bridge.md`) | bridge | capacitance only | 36.33 % | 71.50 % | 2.860 V | 13.7 s |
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

The wiring costs 1 point of PCE and 1.3 points of VCE, and the hand analysis, which has no wiring in its path, misses its 5-point band there. The heavy bench with wire resistance was not run, because the first `make wire-study` stopped after the bridge bench's missed row.

The earlier rectifier's wire resistance raised its PCE, because the 6.8 Ohm in series with C_top throttled the reverse current of the passive bridge. With the series resistance at 0.064 Ohm the wiring now lowers VDC by 25 mV (0.9 %) at 1 kOhm and by 48 mV (1.8 %) at 0.3 kOhm, and PCE by 0.1 and 0.9 points. Most of that is the wiring of the switches themselves (1.66 Ohm for each NMOS and 2.37 Ohm for each PMOS at tt).

## Whole runs

| Run | Machine | Wall time | Largest steps |
|---|---|---|---|
| `signoff run signoff/frontend.toml -j 6`, with the control rail (final layout of `doc/control.md`), rail and handover benches, three bridge faults | 8 cores, beside a pytest run | 9 min 16 s | spec 314 s, faults 241 s, drc 128 s; a rail run of 8 us took 117 s at tt with six runs at once |
| `signoff run signoff/frontend.toml`, with the active diodes and the three bridge faults | 8 cores | not timed | faults 131 s (bridge_tenth_width and cross_gates_pce at three corners, cross_gates_lvs), spec 119 s, drc 111 s |
| `signoff run signoff/frontend.toml`, with the guard rings of `doc/bridge.md` | 8 cores, beside the primitives run | not timed | drc 108 s, spec 49 s, pex 25 s, lvs 14 s |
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

The projection assumes that the finished front end (comparators, control rail, reference, POR, mode logic and load switch added to the bridge) simulates at 20 s per us, with 7.5 s of library loading per run. The rectifier with its active diodes runs at about 11 s per us, so the projection is kept as a margin and is not lowered. The bridge bench's operating point for the hand analysis and the second copy of the drivers that it measures, which stays in the transient with its supplies at zero, make a bridge run take 73.8 s at tt by itself instead of 49.0 s. The simulated times are the shortest that each bench's figures need, as planned now.

| Bench or fault | Runs | Simulated time per run | Projected CPU time |
|---|---|---|---|
| bridge | 3 corners | 4.4 us | 5 min |
| heavy | 3 corners | 4.4 us | 5 min |
| passive | 3 corners | 4.4 us | 5 min |
| doubler | 3 corners | 15 us (release, two strobes, settling) | 15 min |
| quiescent | 3 corners | 1 us | 1 min |
| startup | 3 corners | 20 us | 20 min |
| step | 3 corners | 15 us | 15 min |
| por | 3 corners and 40 samples | 10 us of forced ramps at about 2 s per us | 20 min |
| model | 5 input peaks at tt | 5 us | 9 min |
| rail (control rail at 1.5 V and 5 V peak) | 3 corners, 2 peaks | 8 us | 16 min |
| handover (1.5 V peak, 10 kOhm) | ss_cold | 8 us | 3 min |
| faults bridge_tenth_width, cross_gates_pce | 3 corners each | 4.4 us | 10 min |
| fault por_hysteresis_threshold | 3 corners and 40 samples | 10 us | 20 min |
| faults cross_gates_lvs, por_hysteresis_lvs, model_mode_swap | LVS twice, model once | | 10 min |
| drc, lvs, pex of every cell | | | 10 min |

The total is about 164 CPU minutes, or 82 minutes on 2 cores, which is over the 40-minute budget. At a maximum step of 0.5 ns the simulation rate improves by about four times (measured on the rectifier above). Library loading, DRC and LVS do not improve, so the projection falls to about 57 CPU minutes, or 29 minutes on 2 cores. The step will be raised, bench by bench, once each bench's figures are shown to agree with the 0.1 ns run. No corner, sample or fault is dropped.
