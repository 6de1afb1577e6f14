RMS currents of the bridge's power nets
* Run with run_study.sh, which supplies corner.inc and cell.inc. active=1 puts ideal comparators of 1 ns on the PMOS gates.
.param vp=5 rl=300 active=0 freq=13.56e6 tstop=12u
.include corner.inc
.include cell.inc
.option method=gear

* Drive the coil
Vs s1 ac2 sin(0 {vp} {freq})
Rs s1 ac1 1

* Bridge with ammeters in N1, P1 and C_top
XN1 n1 ac2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=20
Vn1 ac1 n1 0
XN2 ac2 ac1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=20
XP1 p1 g1 vdc vdc sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=40
Vp1 ac1 p1 0
XP2 ac2 g2 vdc vdc sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=40

* Gates cross-coupled, or driven by ideal comparators
Bc1 g1d 0 V = {active}*v(vdc)*(0.5-0.5*tanh((v(ac1)-v(vdc))*50)) + (1-{active})*v(ac2)
Bc2 g2d 0 V = {active}*v(vdc)*(0.5-0.5*tanh((v(ac2)-v(vdc))*50)) + (1-{active})*v(ac1)
Rd1 g1d g1 {1m + 1k*active}
Cd1 g1 0 1p
Rd2 g2d g2 {1m + 1k*active}
Cd2 g2 0 1p

* Storage and load
C1 vdc top 200p
Vcap top 0 0
Rload vdc 0 {rl}

.tran 0.1n {tstop} 0 0.1n uic
.save v(vdc) i(vs) i(vn1) i(vp1) i(vcap)

* Average over the last 2 us
.meas tran vdc_mean avg v(vdc) from={tstop-2u} to={tstop}
.meas tran coil_rms rms i(vs) from={tstop-2u} to={tstop}
.meas tran coil_rms_ma param='1000*coil_rms'
.meas tran nmos_rms rms i(vn1) from={tstop-2u} to={tstop}
.meas tran nmos_rms_ma param='1000*nmos_rms'
.meas tran pmos_rms rms i(vp1) from={tstop-2u} to={tstop}
.meas tran pmos_rms_ma param='1000*pmos_rms'
.meas tran ctop_rms rms i(vcap) from={tstop-2u} to={tstop}
.meas tran ctop_rms_ma param='1000*ctop_rms'
.meas tran load_ma param='1000*vdc_mean/rl'

.control
set num_threads=1
run
quit
.endc
.end
