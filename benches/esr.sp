ESR bench: real part of the impedance from VDC to VSS at 13.56 MHz
.param vdd=3.3

* Hold every switch off
Vvdc vdc 0 dc {vdd} ac 1
Xdut ac1 ac2 vdc 0 vdc vdc 0 0 power_path
Rdc1 ac1 0 10meg
Rdc2 ac2 0 10meg

.save v(vdc) i(vvdc)

* ngspice's i(vvdc) flows into the + terminal, so the block takes -i(vvdc).
.control
set num_threads=1
ac lin 1 13.56meg 13.56meg
let impedance = v(vdc) / (-i(vvdc))
let vdc_esr_ohm = real(impedance)
let storage_pf = real(-1e12 / (2 * pi * frequency * imag(impedance)))
print vdc_esr_ohm
print storage_pf
quit
.endc
.end
