Pump study: the control rail's output current with VCTL held by a source
.param vctl=2.4 peak=1.5 rload=1e12 freq=13.56e6 ncyc=50 tstop={ncyc/freq} twin={20/freq} tmax=0.5n
.param ton=1u

* Drive the floating coil
Vsrc nsrc ac2 dc 0 sin(0 {peak} {freq})
Rsrc nsrc ac1 1
Rdc1 ac1 0 10meg
Rdc2 ac2 0 10meg

* VCTL after a ramp; the rectifier's and the rail's currents from it apart
Vctl vctl 0 pwl(0 0 0.5u {vctl})
Vir vctl vr 0
Vic vctl vc 0
Ben en 0 V=v(vctl)*(time > {ton} ? 1 : 0)
Xdut ac1 ac2 vdc vr 0 en g1 g2 rectifier
Xctl ac1 ac2 vdc vc 0 en rdy 0 control
Rload vdc 0 {rload}

* Bare copies of the pump's switches with 50 mV across, gate drives at the
* stroke's peak with the AC node's swing taken as the input peak: ms and mn1
* charge the flying capacitor from VDC, mp1 and mq pass its charge to VCTL.
* mp1's body is its source here.
.param drop=0.05
Bsc sc 0 V=v(vdc)
Bdc dc 0 V=v(vdc)-{drop}
Bgn gn 0 V=v(vdc)+{peak}
Bsp sp 0 V=v(vdc)+{peak}
Bdp dp 0 V=v(vdc)+{peak}-{drop}
Vdq dq 0 {vctl-drop}
Vms dc dms 0
Vmn sc dnn 0
Vmp dp dmp 0
Vmq dq dmq 0
XBS dms 0 sc sc sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=80 nf=8
XBN dnn gn dc 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=40 nf=8
XBP dmp sc sp sp sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=40 nf=8
XBQ dmq 0 vctl vctl sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=80 nf=8

.tran {tmax} {tstop} 0 {tmax} uic
.save v(vdc) v(ac1) v(ac2) i(vir) i(vic) v(rdy) i(vms) i(vmn) i(vmp) i(vmq)
.meas tran vdc_mean avg v(vdc) from={tstop-twin} to={tstop}
.meas tran idrv avg i(vir) from={tstop-twin} to={tstop}
.meas tran irail avg i(vic) from={tstop-twin} to={tstop}
.meas tran idrv_ua param='1e6*idrv'
.meas tran ac1_hi max v(ac1) from={tstop-twin} to={tstop}
.meas tran ac1_lo min v(ac1) from={tstop-twin} to={tstop}
.meas tran swing_v param='ac1_hi-ac1_lo'
.meas tran ipump_ua param='-1e6*irail'
.meas tran ims avg i(vms) from={tstop-twin} to={tstop}
.meas tran imn avg i(vmn) from={tstop-twin} to={tstop}
.meas tran imp avg i(vmp) from={tstop-twin} to={tstop}
.meas tran imq avg i(vmq) from={tstop-twin} to={tstop}
.meas tran charge_ohm param='drop/abs(ims)+drop/abs(imn)'
.meas tran deliver_ohm param='drop/abs(imp)+drop/abs(imq)'
.control
set num_threads=1
run
quit
.endc
.end
