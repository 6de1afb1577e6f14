Mode-hold bench: the pump's second half held off by MODE, CF2's AC node held
.param mode=1 vdc=1.6 vctl=2.6 freq=13.56e6 ncyc=30 tstop={ncyc/freq} twin={10/freq} tmax=0.5n

* The doubler's AC1 swings from VSS to VDC, and AC2 sits on VMID. VDC and
* VCTL rise from zero below every corner's VDC and regulation trips, so
* the pump runs.
Vdc vdc 0 pwl(0 0 0.2u {vdc})
Vctl vctl 0 pwl(0 0 0.2u {vctl})
Vac1 ac1 0 sin({vdc/2} {vdc/2+0.1} {freq})
Vac2 ac2 0 1.2
Vmode mode 0 {vctl*mode}
Xctl ac1 ac2 vdc vctl 0 0 rdy mode control

.tran {tmax} {tstop} 0 {tmax} uic
* RMS current of CF2's AC node in uA, and VCTL's mean current
Bsq sq 0 V=1e12*i(vac2)*i(vac2)
.save v(sq) i(vctl)
.meas tran iac2_sq avg v(sq) from={tstop-twin} to={tstop}
.meas tran iac2_ua param='sqrt(iac2_sq)'
.meas tran ictl avg i(vctl) from={tstop-twin} to={tstop}
.meas tran ictl_ua param='-1e6*ictl'

.control
set num_threads=1
run
quit
.endc
.end
