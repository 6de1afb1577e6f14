Drivers' operating point: P1's comparator on, P2's off
.param vdc=3.3 vctl=3.3 above=0.3

Vqv qv 0 {vdc}
Vqc qc 0 {vctl}
Vqe qe 0 {vctl}
Vq1 q1 0 {vdc+above}
Vq2 q2 0 0
Xq q1 q2 qv qc 0 qe qg1 qg2 drivers

.control
set num_threads=1
op
let i_vdc_ua = -1e6*i(vqv)
let i_vctl_ua = -1e6*i(vqc)
let i_ac1_ua = -1e6*i(vq1)
let i_ac2_ua = -1e6*i(vq2)
print i_vdc_ua i_vctl_ua i_ac1_ua i_ac2_ua
let a1_vbn = v(xq.xa1.vbn)
let a1_vbp = v(xq.xa1.vbp)
let a1_nb = v(xq.xa1.nb)
let a1_md = v(xq.xa1.md)
let a1_out = v(xq.xa1.out)
let a1_x0 = v(xq.xa1.x0)
let a1_edb = v(xq.xa1.edb)
let g1 = v(qg1)
let a2_md = v(xq.xa2.md)
let a2_out = v(xq.xa2.out)
let g2 = v(qg2)
quit
.endc
.end
