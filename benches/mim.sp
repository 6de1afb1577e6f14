MIM bench: capacitance of the unit array against its unit count times one kit unit
.param unit=30
.csparam count=110

* Drive the array and one bare unit
Vtop top 0 dc 0 ac 1
Xarray top 0 mim_u30_r10_c11_ring_m5
Vunit tu 0 dc 0 ac 1
Xunit tu 0 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}

.save i(vtop) i(vunit)

* ngspice's i(source) flows into the + terminal, so each capacitor takes -i(source).
.control
set num_threads=1
ac lin 1 1meg 1meg
let carray_pf = 1e12 * real(imag(-i(vtop)) / (2 * pi * frequency))
let cunit_pf = 1e12 * real(imag(-i(vunit)) / (2 * pi * frequency))
let cap_error_pct = 100 * abs(carray_pf - count * cunit_pf) / (count * cunit_pf)
print carray_pf
print cunit_pf
print cap_error_pct
quit
.endc
.end
