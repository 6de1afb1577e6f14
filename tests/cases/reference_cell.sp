* Reference cell at VCTL 3.3 V, held at one temperature
* The runner writes corner.inc (the kit's tt with .temp) and cell.inc (the cell's study netlist).
.include "corner.inc"
.option scale=1e-6
.include "cell.inc"

* Rise to VMIN as from an empty rail, then step to 3.3 V as the reference bench does
Vsup vctl 0 pwl(0 0 20u 1.8 30u 1.8 30.5u 3.3 40u 3.3)
Xref vctl 0 vref refok iba1 iba2 ibpor ibmode ibspare reference

* Load the bias outputs as the reference bench does
Va1 iba1 0 0.9
Va2 iba2 0 0.9
Vsp ibspare 0 0.9
Bsink lsink 0 V=v(vctl)-1.2
Vpo lsink ibpor 0
Vmo lsink ibmode 0

.save v(vref) v(xref.s2) v(xref.g)
+ @m.xref.xn2.xm1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xref.xna.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xref.xps.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xref.xpy.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]
.tran 20n 40u 0 20n uic

* Measure the loop's nodes and currents at the end of the 3.3 V step
.meas tran vref_v find v(vref) at=39.9u
.meas tran s2_v find v(xref.s2) at=39.9u
.meas tran g_v find v(xref.g) at=39.9u
.meas tran n2_a find @m.xref.xn2.xm1.msky130_fd_pr__nfet_g5v0d10v5[id] at=39.9u
.meas tran na_a find @m.xref.xna.xm1.msky130_fd_pr__nfet_g5v0d10v5[id] at=39.9u
.meas tran ps_a find @m.xref.xps.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] at=39.9u
.meas tran py_a find @m.xref.xpy.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] at=39.9u
.end
