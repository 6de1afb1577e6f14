Levels bench: drivers-ready level, VDC trip and regulation trip of the control rail
.param tr=20u

* Slow ramps with the coil idle, each from a zero state. First VCTL rises to
* 6 V with VDC at 1.6 V, above the ready level's own VDC condition and below
* the VDC trip. Then VDC steps to 1.3 V, rises to 4 V and falls to
* 1 V with VCTL 0.3 V above it. Last VDC rises again under a VCTL of 5 V.
.param t2={tr+1u} t3={3*tr+2u}
Vdc vdc 0 pwl(0 0 0.1u 1.6 {tr} 1.6 {tr+0.5u} 0 {t2} 0 {t2+0.1u} 1.3 {t2+tr} 4 {t2+2*tr} 1
+ {t2+2*tr+0.5u} 0 {t3} 0 {t3+0.1u} 1.3 {t3+tr} 4)
Vctl vctl 0 pwl(0 0 {tr} 6 {tr+0.5u} 0 {t2} 0 {t2+0.1u} 1.6 {t2+tr} 4.3 {t2+2*tr} 1.3
+ {t2+2*tr+0.5u} 0 {t3} 0 {t3+0.1u} 5)
Ben en 0 V=v(vctl)
Xctl 0 0 vdc vctl 0 en rdy 0 control

* Each detector's output against half of its own supply
Bds dsx 0 V=v(xctl.xr.ds)-v(vctl)/2
Boff offx 0 V=v(xctl.xr.off)-v(vctl)/2
Bvs vsx 0 V=v(xctl.xr.vs)-v(vctl)/2

.tran 10n {t3+tr} 0 10n uic
.save v(vdc) v(vctl) v(dsx) v(offx) v(vsx)

* Ready level and regulation trip. A ready detector that falls more than once
* is read at its last fall, above which it holds.
.meas tran ready_v find v(vctl) when v(dsx)=0 fall=last from=0.5u to={tr}
.meas tran reg_trip_v find v(vctl) when v(offx)=0 rise=1 from=0.5u to={tr}

* VDC trip rising and falling near VCTL, and rising under a VCTL of 5 V
.meas tran trip_low_v find v(vdc) when v(vsx)=0 fall=1 from={t2+1u} to={t2+tr}
.meas tran trip_fall_v find v(vdc) when v(vsx)=0 rise=1 from={t2+tr} to={t2+2*tr}
.meas tran trip_high_v find v(vdc) when v(vsx)=0 fall=1 from={t3+1u} to={t3+tr}
.meas tran vdc_trip_v param='min(trip_low_v, trip_high_v)'
.meas tran trip_margin_v param='vdc_trip_v-ready_v'
.meas tran vdc_hysteresis_v param='trip_low_v-trip_fall_v'

.control
set num_threads=1
run
quit
.endc
.end
