Control-rail bench: VCTL and the drivers-ready enable from a zero state, no load
.param peak=1.5 rload=1e12 ten=0 freq=13.56e6 tmax=0.1n

* The pump settles within 85 cycles at 1.5 V peak and within 45 at 5 V peak
.param ncyc={peak > 3 ? 60 : 95} tstop={ncyc/freq}
.include bridge_circuit.inc

.tran {tmax} {tstop} 0 {tmax} uic
.save v(vctl) v(rdy) v(vdc) v(xctl.x1) v(xctl.x2)

.control
set num_threads=1
set filetype=binary
run
write rail.raw
quit
.endc
.end
