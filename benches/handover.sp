Hand-over bench: the doubler point in bridge mode, comparators enabled by the drivers-ready level
.param peak=1.5 rload=10k ten=0 freq=13.56e6 ncyc=95 tstop={ncyc/freq} tmax=0.5n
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
