Reference bench: VREF, bias currents and own current at VCTL held at VMIN, 3.3 V and 5 V
.param vmin=1.8 vmid=3.3 vtop=5 tramp=20u thold=10u
.param t1={tramp+thold} t2={t1+thold} t3={t2+thold}

* Rise slowly to VMIN, as from an empty rail, then step up and settle at each level
Vsup vctl 0 pwl(0 0 {tramp} {vmin} {t1} {vmin} {t1+0.5u} {vmid} {t2} {vmid} {t2+0.5u} {vtop} {t3} {vtop})
Vmeter vctl vctl_cell 0
Xref vctl_cell 0 vref refok iba1 iba2 ibpor ibmode ibspare reference

* Hold the outputs from VCTL where an NMOS diode holds them, and those to VSS
* where a PMOS diode below VCTL holds them
.param vsource=0.9 vsink=1.2
Va1 iba1 0 {vsource}
Va2 iba2 0 {vsource}
Vsp ibspare 0 {vsource}
Bsink lsink 0 V=max(v(vctl)-{vsink}, 0)
Vpo lsink ibpor 0
Vmo lsink ibmode 0

.tran 20n {t3} 0 20n uic
.save v(vctl) v(vref) v(refok) i(vmeter) i(va1) i(va2) i(vsp) i(vpo) i(vmo)

* Quit at the end, or batch ngspice runs the analysis a second time.
.control
set num_threads=1
set filetype=binary
run
write reference.raw
quit
.endc
.end
