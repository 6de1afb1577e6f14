Hand-analysis operating point: device figures of the bridge at the corner

* Bare switches of the drawn sizes, on with 50 mV across and off
Vhn hn 0 0.05
Vhng hng 0 {vdd}
Xhn hn hng 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=20
Xhno 0 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=20
Vhps hps 0 {vdd}
Vhp hp 0 {vdd-0.05}
Xhp hp 0 hps hps sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=40
Xhpo hps hps hps hps sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=40

* Thresholds at 1 uA through W/L = 10/1, as thresholds.sp of the studies defines them
Vhth hth 0 {vdd}
Ihtn htn_s 0 -1u
Xhtn htn_s htn_s 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
Ihtp htp_g 0 1u
Xhtp htp_g htp_g hth hth sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1

* The active diodes at VDC = VCTL = vdd and EN high, AC1 above VDC and AC2 at VSS
Vqv qv 0 {vdd}
Vqc qc 0 {vdd}
Vqe qe 0 {vdd}
Vq1 q1 0 {vdd+0.3}
Vq2 q2 0 0
Xq q1 q2 qv qc 0 qe qg1 qg2 drivers

* The control rail with VDC = vdd and the coil idle
Vqr qr 0 {vdd}
Xqr 0 0 qr qrc 0 qe qrr control

.save i(vhn) i(vhp) i(vqv) i(vqc) i(vqr) i(vq1) v(htn_s) v(hth) v(htp_g)
.save @m.xhn.msky130_fd_pr__nfet_g5v0d10v5[cgg] @m.xhno.msky130_fd_pr__nfet_g5v0d10v5[cgg]
.save @m.xhp.msky130_fd_pr__pfet_g5v0d10v5[cgg] @m.xhpo.msky130_fd_pr__pfet_g5v0d10v5[cgg]

.control
set num_threads=1
op
let hand_ron_n_ohm = 0.05 / (-i(vhn))
let hand_ron_p_ohm = 0.05 / i(vhp)
let hand_cgg_n_on_pf = 1e12 * @m.xhn.msky130_fd_pr__nfet_g5v0d10v5[cgg]
let hand_cgg_n_off_pf = 1e12 * @m.xhno.msky130_fd_pr__nfet_g5v0d10v5[cgg]
let hand_cgg_p_on_pf = 1e12 * @m.xhp.msky130_fd_pr__pfet_g5v0d10v5[cgg]
let hand_cgg_p_off_pf = 1e12 * @m.xhpo.msky130_fd_pr__pfet_g5v0d10v5[cgg]
let hand_vth_n_v = v(htn_s)
let hand_vth_p_v = v(hth) - v(htp_g)
let hand_quiescent_ua = -1e6 * (i(vqv) + i(vqc) + i(vqr))
let hand_sink_ua = -1e6 * i(vq1)
let hand_rail_ua = -1e6 * i(vqr)
print hand_ron_n_ohm hand_ron_p_ohm hand_cgg_n_on_pf hand_cgg_n_off_pf hand_cgg_p_on_pf hand_cgg_p_off_pf
print hand_vth_n_v hand_vth_p_v hand_quiescent_ua hand_sink_ua hand_rail_ua
quit
.endc
.end
