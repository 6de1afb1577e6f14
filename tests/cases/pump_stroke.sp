* Pump stroke on ideal one-way paths
* The runner includes the point ahead of this deck as .param vdc low high vctl flying rcharge rdeliver freq

* Drive the two AC nodes in antiphase
Vac1 ac1 0 SIN({(high+low)/2} {(high-low)/2} {freq})
Vac2 ac2 0 SIN({(high+low)/2} {(high-low)/2} {freq} 0 0 180)

* Hold the rails
Vdc vdc 0 {vdc}
Vctl vctl 0 {vctl}

* Start the flying capacitors empty
C1 top1 ac1 {flying} IC=0
C2 top2 ac2 {flying} IC=0

* Charge each top plate from VDC while it lies below VDC
B1c vdc top1 I=max(v(vdc)-v(top1), 0)/{rcharge}
B2c vdc top2 I=max(v(vdc)-v(top2), 0)/{rcharge}

* Deliver to VCTL while the plate lies above VCTL
B1d top1 vctl I=max(v(top1)-v(vctl), 0)/{rdeliver}
B2d top2 vctl I=max(v(top2)-v(vctl), 0)/{rdeliver}

* Run 100 cycles at no more than 1/2000 of a cycle a step
.param period={1/freq} tstop={100*period} tmax={period/2000}
.tran {tmax} {tstop} 0 {tmax} uic

* Measure the mean currents over the last 10 cycles
* ngspice's i(vctl) flows into the + terminal, so the delivered current is positive.
.meas tran ivctl_ua avg par('1e6*i(vctl)') from={tstop-10*period} to={tstop}
.meas tran ivdc_ua avg par('-1e6*i(vdc)') from={tstop-10*period} to={tstop}

* Measure the first capacitor at the start of a cycle, 10 cycles apart
.meas tran across_v find par('v(top1)-v(ac1)') at={tstop-period}
.meas tran across_before_v find par('v(top1)-v(ac1)') at={tstop-11*period}

* Quit at the end, or batch ngspice runs the analysis a second time.
.control
set num_threads=1
run
quit
.endc
