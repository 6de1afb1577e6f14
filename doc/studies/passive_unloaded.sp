Passive bridge at 1.5 V peak
* Run with run_study.sh, which supplies corner.inc and cell.inc. rl=1e12 stands for no load.
.param vp=1.5 rl=1e12 freq=13.56e6 tstop=4u
.include corner.inc
.include cell.inc

* Drive the floating coil
Vsrc nsrc ac2 dc 0 sin(0 {vp} {freq})
Rsrc nsrc ac1 1
Rdc1 ac1 0 10meg
Rdc2 ac2 0 10meg

* Hold EN low, so the PMOS gates follow the other AC node as at cold start.
* VCTL is tied to VDC, because the idle drivers draw nothing from it.
Xdut ac1 ac2 vdc vdc 0 0 g1 g2 rectifier
Rload vdc 0 {rl}

.tran 0.1n {tstop} 0 0.1n uic
.save v(vdc)

* Average three 20-cycle windows over the second half
.param twin={20/freq}
.meas tran vdc_1 avg v(vdc) from={tstop/2-twin} to={tstop/2}
.meas tran vdc_2 avg v(vdc) from={3*tstop/4-twin} to={3*tstop/4}
.meas tran vdc_end avg v(vdc) from={tstop-twin} to={tstop}
.meas tran vdc_min_end min v(vdc) from={tstop-twin} to={tstop}
.meas tran vdc_max_end max v(vdc) from={tstop-twin} to={tstop}

* Extrapolate the means geometrically
.meas tran vdc_settled param='vdc_end+(vdc_end-vdc_2)**2/((vdc_2-vdc_1)-(vdc_end-vdc_2))'

.control
set num_threads=1
run
quit
.endc
.end
