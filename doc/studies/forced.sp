Forced-rail study: the active diodes with VCTL held by a source
.param vctl=2.4 peak=1.5 rload=10k freq=13.56e6 ncyc=60 tstop={ncyc/freq} twin={20/freq} tmax=0.1n

* Drive the floating coil
Vsrc nsrc ac2 dc 0 sin(0 {peak} {freq})
Rsrc nsrc ac1 1
Rdc1 ac1 0 10meg
Rdc2 ac2 0 10meg

* VCTL after a ramp, active diodes enabled at 1 us
Vctl vctl 0 pwl(0 0 0.5u {vctl})
Ben en 0 V=v(vctl)*(time > 1u ? 1 : 0)
Xdut ac1 ac2 vdc vctl 0 en g1 g2 rectifier
Rload vdc 0 {rload}

.tran {tmax} {tstop} 0 {tmax} uic
Bictl ictl 0 V=-1e6*i(vctl)
.save all
.include ../../benches/turnoff.inc
.meas tran vdc_mean avg v(vdc) from={tstop-twin} to={tstop}
.meas tran ictl_ua avg v(ictl) from={tstop-twin} to={tstop}
.control
set num_threads=1
run
set filetype=binary
write forced.raw
quit
.endc
.end
