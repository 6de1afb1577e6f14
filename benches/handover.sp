Hand-over bench: the doubler point in bridge mode, comparators enabled by the drivers-ready level
.param peak=1.5 rload=10k ten=0 freq=13.56e6 tstop=8u
.include bridge_circuit.inc

.tran 0.1n {tstop} 0 0.1n uic
.save v(vctl) v(rdy) v(vdc)

.control
set num_threads=1
set filetype=binary
run
write rail.raw
quit
.endc
.end
