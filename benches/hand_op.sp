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

* The active diodes at VDC = VCTL = EN, AC1 0.3 V above VDC and AC2 at VSS.
* Every supply hangs off qv through its own 0 V meter, so that the sweep of
* Vqv moves them together.
Vqv qv 0 {vdd}
Vqd qd qv 0
Vqc qc qv 0
Vq1 q1 qv 0.3
Vq2 q2 0 0
Xq q1 q2 qd qc 0 qv qg1 qg2 drivers

* The control rail at VDC = EN and the coil idle
Vqr qr qv 0
Xqr 0 0 qr qrc 0 qv qrr 0 control

.save i(vhn) i(vhp) i(vqd) i(vqc) i(vqr) i(vq1) v(qv) v(htn_s) v(hth) v(htp_g)
.save @m.xhn.msky130_fd_pr__nfet_g5v0d10v5[cgg] @m.xhno.msky130_fd_pr__nfet_g5v0d10v5[cgg]
.save @m.xhp.msky130_fd_pr__pfet_g5v0d10v5[cgg] @m.xhpo.msky130_fd_pr__pfet_g5v0d10v5[cgg]

.control
set num_threads=1
set numdgt=10
op
let hand_ron_n_ohm = 0.05 / (-i(vhn))
let hand_ron_p_ohm = 0.05 / i(vhp)
let hand_cgg_n_on_pf = 1e12 * @m.xhn.msky130_fd_pr__nfet_g5v0d10v5[cgg]
let hand_cgg_n_off_pf = 1e12 * @m.xhno.msky130_fd_pr__nfet_g5v0d10v5[cgg]
let hand_cgg_p_on_pf = 1e12 * @m.xhp.msky130_fd_pr__pfet_g5v0d10v5[cgg]
let hand_cgg_p_off_pf = 1e12 * @m.xhpo.msky130_fd_pr__pfet_g5v0d10v5[cgg]
let hand_vth_n_v = v(htn_s)
let hand_vth_p_v = v(hth) - v(htp_g)
let hand_drivers_ua = -1e6 * (i(vqd) + i(vqc))
let hand_rail_ua = -1e6 * i(vqr)
let hand_quiescent_ua = hand_drivers_ua + hand_rail_ua
let hand_sink_ua = -1e6 * i(vq1)
print hand_ron_n_ohm hand_ron_p_ohm hand_cgg_n_on_pf hand_cgg_n_off_pf hand_cgg_p_on_pf hand_cgg_p_off_pf
print hand_vth_n_v hand_vth_p_v hand_quiescent_ua hand_drivers_ua hand_rail_ua hand_sink_ua

* Sweep the supply current over VDC
* Each figure takes its name from its own swept voltage (hand_quiescent_ua_v2p25
* at 2.25 V), so that a changed sweep cannot mislabel a point. The drivers and
* the rail are also printed apart at 2 V and 4.5 V.
dc vqv 1 5 0.25
set point = p
set point_zero = p0
let count = length(v(qv))
let index = 0
while index < count
  let volt = v(qv)[index]
  let whole = floor(volt + 1e-6)
  let cents = floor(100 * (volt - whole) + 0.5)
  if cents < 10
    set suffix = v$&whole$point_zero$&cents
  else
    set suffix = v$&whole$point$&cents
  end
  let hand_quiescent_ua_$suffix = -1e6 * (i(vqd)[index] + i(vqc)[index] + i(vqr)[index])
  print hand_quiescent_ua_$suffix
  if (abs(volt - 2) < 1e-6) | (abs(volt - 4.5) < 1e-6)
    let hand_drivers_ua_$suffix = -1e6 * (i(vqd)[index] + i(vqc)[index])
    let hand_rail_ua_$suffix = -1e6 * i(vqr)[index]
    print hand_drivers_ua_$suffix hand_rail_ua_$suffix
  end
  let index = index + 1
end
quit
.endc
.end
