Switch bench: on-resistance of each power switch against a bare kit device of its size
.param vdd=3.3 vds=50m

* NMOS cell and bare device
Vgn gn 0 {vdd}
Vdn_cell dn_cell 0 {vds}
Xn_cell dn_cell gn 0 0 switch_n_w200_l0p5_f20_i25_s
Vdn_bare dn_bare 0 {vds}
Xn_bare dn_bare gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=20

* PMOS cell and bare device
Vsp sp 0 {vdd}
Vdp_cell dp_cell 0 {vdd-vds}
Xp_cell dp_cell 0 sp sp switch_p_w400_l0p5_f40_i25_d
Vdp_bare dp_bare 0 {vdd-vds}
Xp_bare dp_bare 0 sp sp sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=40

.save v(dn_cell) v(dn_bare) v(sp) v(dp_cell) v(dp_bare) i(vdn_cell) i(vdn_bare) i(vdp_cell) i(vdp_bare)

* ngspice's i(source) flows into the + terminal, so the NMOS drain sources read negative.
.control
set num_threads=1
op
let rcell_n_ohm = v(dn_cell) / (-i(vdn_cell))
let rbare_n_ohm = v(dn_bare) / (-i(vdn_bare))
let metal_share_pct = 100 * (rcell_n_ohm - rbare_n_ohm) / rbare_n_ohm
print rcell_n_ohm
print rbare_n_ohm
print metal_share_pct
let rcell_p_ohm = (v(sp) - v(dp_cell)) / i(vdp_cell)
let rbare_p_ohm = (v(sp) - v(dp_bare)) / i(vdp_bare)
let metal_share_pct = 100 * (rcell_p_ohm - rbare_p_ohm) / rbare_p_ohm
print rcell_p_ohm
print rbare_p_ohm
print metal_share_pct
quit
.endc
.end
