* Bridge-mode bench body

.include bridge_circuit.inc

* Source and load power
* ngspice's i(vsrc) flows into the + terminal, hence the minus sign.
Bpsrc psrc 0 V=-(v(nsrc)-v(ac2))*i(vsrc)
Bpload pload 0 V=v(vdc)*v(vdc)/{rload}

* Run from a zero state
.param freq=13.56e6 twin={20/freq} tstop={ncyc/freq}
.tran {tmax} {tstop} 0 {tmax} uic

* Keep the nets for the measures and the post script
.save v(vdc) v(psrc) v(pload) v(nsrc) v(ac2) i(vsrc) @rload[i]

* Measure figures and drift
.meas tran vdc_mean avg v(vdc) from={tstop-twin} to={tstop}
.meas tran vdc_before avg v(vdc) from={tstop-2*twin} to={tstop-twin}
.meas tran psrc_mean avg v(psrc) from={tstop-twin} to={tstop}
.meas tran pload_mean avg v(pload) from={tstop-twin} to={tstop}
.meas tran vdc_peak_v max v(vdc)
.meas tran vdc_min_v min v(vdc) from={tstop-twin} to={tstop}
.meas tran pce_pct param='100*pload_mean/psrc_mean'
.meas tran vce_pct param='100*vdc_mean/peak'
.meas tran drift_pct param='100*abs(vdc_mean-vdc_before)/vdc_mean'

* Quit at the end, or batch ngspice runs the analysis a second time.
.control
set num_threads=1
set filetype=binary
run
write pce.raw
quit
.endc
