Minimum supply of the active diodes
* Run with run_study.sh, which supplies corner.inc and cell.inc (the extracted rectifier).
.param vctl=2.4 vp=1.5 rl=10k freq=13.56e6 ncyc=60 tstop={ncyc/freq}
.include corner.inc
.include cell.inc

* Drive the floating coil
Vsrc nsrc ac2 dc 0 sin(0 {vp} {freq})
Rsrc nsrc ac1 1
Rdc1 ac1 0 10meg
Rdc2 ac2 0 10meg

* Force VCTL after a ramp, and enable the active diodes at 1 us
Vctl vctl 0 pwl(0 0 0.5u {vctl})
Ben en 0 V=v(vctl)*(time > 1u ? 1 : 0)
Xdut ac1 ac2 vdc vctl 0 en g1 g2 rectifier
Rload vdc 0 {rl}

.tran 0.1n {tstop} 0 0.1n uic
Bictl ictl 0 V=-1e6*i(vctl)
.save v(vdc) v(ictl)

* Turn-off delay of each active diode, as the bridge bench measures it
.param twin={20/freq}
.include turnoff.inc
.meas tran vdc_mean avg v(vdc) from={tstop-twin} to={tstop}
.meas tran ictl_ua avg v(ictl) from={tstop-twin} to={tstop}
.control
run
quit
.endc
.end
