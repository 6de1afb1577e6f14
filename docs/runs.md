# Sign-off runs and their cost

The front-end sign-off must end within 40 minutes on a 2-core machine, faults included, and the primitives' within 8. This table records what each bench costs on the extracted netlist, and projects the whole plan against that budget. Update it whenever a bench, a corner, a sample or a fault is added.

## Measured rate

The bridge bench holds the extracted `rectifier` (capacitance only, see below) and simulates 60 cycles (4.42 us) at a maximum step of 0.1 ns on one ngspice thread. Each corner was run alone, from the deck that `signoff run signoff/frontend.toml` wrote, on an 8-core machine on which other ngspice jobs were running at the time. About 7.5 s of every run is spent loading the kit's library.

| Corner | Wall time | Rate after loading |
|---|---|---|
| tt | 36.6 s | 6.6 s per simulated us |
| ss_cold | 35.2 s | 6.3 s per simulated us |
| ff_hot | 33.3 s | 5.8 s per simulated us |

Two probes of 2 us at tt on the same machine set the extraction and the step:

| Netlist | Maximum step | Rate | Mean VDC over the last 0.5 us |
|---|---|---|---|
| rectifier, capacitance only | 0.1 ns | 10 s per us | 2.8524 V |
| rectifier, capacitance only | 0.5 ns | 2.4 s per us | 2.8523 V |
| rectifier, wire resistance too (6401 resistors) | 0.5 ns | 47 s per us | 2.8243 V |

Wire resistance costs about 20 times the simulation time and lowers VDC by 1 %. The front-end benches therefore hold the rectifier extracted with capacitance only, and the wiring's share of each switch's on-resistance is held by the primitives' row switch_metal_share, which is extracted with wire resistance. The step can be raised to 0.5 ns with no visible change in VDC, which is the first lever if the budget is exceeded.

## Whole runs

| Run | Machine | Wall time | Largest steps |
|---|---|---|---|
| `signoff run signoff/frontend.toml` | 8 cores | 6 min 14 s | drc 371 s, spec 185 s (bridge and heavy at three corners, six runs at once) |
| `signoff run signoff/primitives.toml` | 8 cores | 1 min 34 s | drc 93 s, spec 12 s |
| `.ci/run` on a clean clone, both sign-off runs, before the passive bench was added | 2 cores (taskset) | 6 min 17 s | frontend drc 221 s, frontend spec 225 s |

Most of the DRC time is the MIM array, which is checked twice (as `storage` and inside `rectifier`).

## Projection of the plan on 2 cores

The projection assumes that the finished front end (comparators, control rail, reference, POR, mode logic and load switch added to the bridge) simulates at 20 s per us, three times the bridge's measured rate, with 7.5 s of library loading per run. The simulated times are the shortest that each bench's figures need, as planned now.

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
| faults bridge_tenth_width, cross_gates_pce | 3 corners each | 4.4 us | 10 min |
| fault por_hysteresis_threshold | 3 corners and 40 samples | 10 us | 20 min |
| faults cross_gates_lvs, por_hysteresis_lvs, model_mode_swap | LVS twice, model once | | 10 min |
| drc, lvs, pex of every cell | | | 10 min |

The total is about 145 CPU minutes, or 73 minutes on 2 cores, which is over the 40-minute budget. At a maximum step of 0.5 ns the simulation rate improves by about four times (measured on the rectifier above). Library loading, DRC and LVS do not improve, so the projection falls to about 50 CPU minutes, or 25 minutes on 2 cores. The step will be raised, bench by bench, once each bench's figures are shown to agree with the 0.1 ns run. No corner, sample or fault is dropped.
