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
.save v(vdc) v(dac1) v(dg1) i(vctl)

* Turn-off delay of P1 in the second-last cycle, as the bridge bench's turnoff.inc takes it
Vthr thr 0 5
Ithr gthr 0 1u
Xthr gthr gthr thr thr sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
Bac1 dac1 0 V=v(ac1)-v(vdc)
Bgate1 dg1 0 V=v(g1)-v(vdc)+v(thr)-v(gthr)
.meas tran toff1 TRIG v(dac1) VAL=0 FALL=1 TD={tstop-2/freq} TARG v(dg1) VAL=0 RISE=1 TD={tstop-2/freq}
.meas tran toff1_ns param='1e9*toff1'
.param twin={20/freq}
.meas tran vdc_mean avg v(vdc) from={tstop-twin} to={tstop}
.meas tran ictl_ua avg par('-1e6*i(vctl)') from={tstop-twin} to={tstop}
.control
run
quit
.endc
.end
