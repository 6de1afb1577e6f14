Hand-over probe: the hand-over bench with the rail's inner nodes saved
.param peak=1.5 rload=10k ten=0 freq=13.56e6 ncyc=95 tstop={ncyc/freq} tmax=0.5n
.include ../../benches/bridge_circuit.inc

.tran {tmax} {tstop} 0 {tmax} uic
.save v(vctl) v(rdy) v(vdc) v(xctl.xr.vq) v(xctl.xr.vqb) v(xctl.xr.vs) v(xctl.xr.off) v(xctl.xr.rs) v(xctl.xr.vd)

.control
set num_threads=1
set filetype=binary
run
write rail.raw
quit
.endc
.end
