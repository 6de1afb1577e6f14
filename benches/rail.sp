Control-rail bench: VCTL and the drivers-ready enable from a zero state, no load
.param peak=1.5 rload=1e12 ten=0 freq=13.56e6

* The pump settles within 55 to 70 cycles at 1.5 V peak and within 45 at 5 V
* peak. Each step is the coarsest whose figures agree with a 0.1 ns run.
.param ncyc={peak > 3 ? 50 : 75} tstop={ncyc/freq} tmax={peak > 3 ? 0.2e-9 : 0.25e-9}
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
