# Bridge power stage and storage capacitor

The bridge is a gate cross-coupled full-wave rectifier. N1 and N2 connect AC1 and AC2 to VSS, and each NMOS gate is tied to the opposite AC node. P1 and P2 connect AC1 and AC2 to VDC, and their gates come out on their own pins (G1, G2) so that the active-diode drivers can take them over. Until the drivers exist, every bench ties G1 to AC2 and G2 to AC1, which makes the bridge fully cross-coupled. C_top stores the charge from VDC to VMID, and the cell `rectifier` joins the two with VMID tied to VSS, as in bridge mode.

| Cell | Pins | Contents |
|---|---|---|
| `bridge` | AC1 AC2 VDC VSS G1 G2 | N1, N2 (`switch_n_w200_f20`) and P1, P2 (`switch_p_w400_f40`) |
| `storage` | VDC VMID | C_top (`mim_u30_r10_c11`) |
| `rectifier` | AC1 AC2 VDC VSS G1 G2 | `bridge` and `storage`, VMID on VSS |

## Sizing

The switches keep the sizes of the feasibility studies: 200 um of nfet_g5v0d10v5 and 400 um of pfet_g5v0d10v5, both at the least length of 0.5 um. With ideal comparators of 1 ns delay these sizes give about 89 % PCE at 4 V peak into 1 kOhm (study `ideal_comparator.sp`), so conduction loss is not what limits the block. Wider switches would lower the on-resistance further, but the gate charge that the drivers of the next stage must switch at 13.56 MHz grows with the width. Keeping the studies' sizes also keeps the studies valid as the upper bound against which the drivers are judged.

The on-resistance of each switch, from the primitives' switch bench (`signoff run signoff/primitives.toml`, fully on at 3.3 V with 50 mV across):

| Corner | N, bare device | N, extracted cell | P, bare device | P, extracted cell |
|---|---|---|---|---|
| tt | 10.8 Ohm | 12.5 Ohm | 17.2 Ohm | 19.6 Ohm |
| ss_cold | 9.0 Ohm | 10.7 Ohm | 14.7 Ohm | 17.1 Ohm |
| ff_hot | 12.3 Ohm | 14.0 Ohm | 18.8 Ohm | 21.2 Ohm |

The wiring adds 15.5 %, 18.6 % and 13.5 % to the NMOS switch and 13.8 %, 16.1 % and 12.5 % to the PMOS switch (row switch_metal_share, at most 20 %). Note that the NMOS switch at ss_cold is within 1.4 points of the limit. Shorter fingers or a second metal on the strips will be needed before the switch is made narrower.

## Layout

Each switch is one row of 10 um fingers drawn by `pewter.primitives.PowerSwitch`. The source and drain strips run along the fingers on metal1, and two metal2 bars cross the row, one taking every source strip and one every drain strip. The gates form a poly comb with a metal1 bar at each end, and a tap ring (p+ for the NMOS, n+ in its n-well for the PMOS) is the body terminal. Metal widths and via counts follow the current-density table in `pewter/rules.py` for a design current of 20 mA RMS a switch.

| Switch | Fingers | Metal1 strip | Metal2 bar (need) | Via1 cuts a strip (need) |
|---|---|---|---|---|
| `switch_n_w200_f20` | 20 x 10 um | 0.33 um | 4.8 um (3.28 um) | 15 (7) |
| `switch_p_w400_f40` | 40 x 10 um | 0.32 um | 4.8 um (3.28 um) | 15 (4) |

In `bridge` the NMOS pair sits below the PMOS pair, one column for each AC node. VDC and VSS run on metal3 along the top and bottom edges, each AC node joins its two drain bars with metal4 straps across the gap between the rows, and the cross-coupled NMOS gates cross to the other column on metal3 in that gap.

C_top is 10 rows by 11 columns of 30 um by 30 um cap_mim_m3_1 units (200.5 pF nominal from the kit's area and perimeter terms) on one metal3 bottom plate, with a ring of dummy units whose top plates are tied to the bottom plate. The top plates are joined on metal4 and fed from both sides through a row gap. The extracted array measures 4.0 % to 5.1 % above 110 kit units over the corners (row mim_capacitance, at most 10 %), mostly from the metal4 grid over the bottom plate.

| Cell | Area |
|---|---|
| `bridge` | 2220 um2 |
| `storage` | 154829 um2 |
| `rectifier` | 184486 um2 |

## Performance

The figures below come from `signoff run signoff/frontend.toml` on the extracted rectifier, with the PMOS gates passive and the load on VDC.

| Bench | Corner | PCE | VCE | Mean VDC | Peak VDC | Drift |
|---|---|---|---|---|---|---|
| bridge (4 V peak, 1 kOhm) | tt | 36.4 % | 71.5 % | 2.86 V | 3.60 V | 0.0007 % |
| bridge | ss_cold | 36.7 % | 72.7 % | 2.91 V | 3.63 V | 0.0007 % |
| bridge | ff_hot | 36.1 % | 70.3 % | 2.81 V | 3.59 V | 0.0008 % |
| heavy (4 V peak, 0.3 kOhm) | tt | 60.0 % | 65.6 % | 2.62 V | 3.40 V | 0.0009 % |
| heavy | ss_cold | 60.9 % | 67.3 % | 2.69 V | 3.45 V | 0.0008 % |
| heavy | ff_hot | 59.5 % | 64.1 % | 2.57 V | 3.37 V | 0.0010 % |

These match the study of the fully cross-coupled bridge (`cross_coupled.sp`, 36.7 % at tt), and they fail pce_bridge and vce_bridge as expected: while VDC is above an AC node, the passive PMOS gate stays on and current flows back from the storage capacitor into the coil. The active-diode drivers remove that reverse current. At 0.3 kOhm the load power is larger against the reverse-current loss, so the PCE is higher.

The PCE is computed twice. The deck measures it from behavioural power nodes, and `benches/pce_from_load.py` recomputes it with NumPy from the load energy and the source energy in the raw waveforms of the same run. The two agree within 0.003 points at every corner (row pce_load_energy, at most 1 point).
