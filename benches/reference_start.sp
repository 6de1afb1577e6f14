Reference start bench: VCTL ramped from zero to 5 V and back, VREF settling and REFOK
.param ramp_us=1 vtop=5 thold=10u tend=2u
.param tramp={ramp_us*1u} t1={tramp+thold} t2={t1+tramp}

* Ramp up, hold, ramp down at the same rate, then stay at zero
Vsup vctl 0 pwl(0 0 {tramp} {vtop} {t1} {vtop} {t2} 0 {t2+tend} 0)
Xref vctl 0 vref refok iba1 iba2 ibpor ibmode ibspare reference

* Bias outputs held as in the reference bench
.param vsource=0.9 vsink=1.2
Va1 iba1 0 {vsource}
Va2 iba2 0 {vsource}
Vsp ibspare 0 {vsource}
Bsink lsink 0 V=max(v(vctl)-{vsink}, 0)
Vpo lsink ibpor 0
Vmo lsink ibmode 0

.tran 5n {t2+tend} 0 10n uic
.save v(vctl) v(vref) v(refok)

.control
set num_threads=1
set filetype=binary
run
write reference_start.raw
quit
.endc
.end
