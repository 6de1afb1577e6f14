* Shared body of the bridge-mode benches (bridge, heavy and passive), included
* after .param peak (input peak, V) and rload (load, Ohm).

* The coil: a floating sine source between AC1 and AC2 with 1 Ohm in series,
* and 10 MOhm from each AC pin to VSS (node 0) for a DC path.
Vsrc nsrc ac2 dc 0 sin(0 {peak} {freq})
Rsrc nsrc ac1 1
Rdc1 ac1 0 10meg
Rdc2 ac2 0 10meg

* Until the active-diode drivers and the load switch exist, G1 is tied to AC2
* and G2 to AC1 (passive cross-coupled PMOS), and the load sits on VDC, not on
* VLOAD, so the load switch is not yet part of the efficiency figures.
Xdut ac1 ac2 vdc 0 ac2 ac1 rectifier
Rload vdc 0 {rload}

* Power delivered by the ideal source (the 1 Ohm counts as loss) and taken by
* the load. ngspice's i(vsrc) flows into the + terminal, hence the minus sign.
Bpsrc psrc 0 V=-(v(nsrc)-v(ac2))*i(vsrc)
Bpload pload 0 V=v(vdc)*v(vdc)/{rload}

* 60 cycles from a zero state. The storage capacitor charges through the 1 Ohm
* and the switches within a few cycles; the first 20 cycles (1.47 us, over 7
* load time constants of 200 pF x 1 kOhm) are left out, and the last two
* 20-cycle windows give the figures and the drift.
.param freq=13.56e6 ncyc=60 twin={20/freq} tstop={ncyc/freq}
.tran 0.1n {tstop} 0 0.1n uic

* What the measures and benches/pce_from_load.py read
.save v(vdc) v(psrc) v(pload) v(nsrc) v(ac2) i(vsrc) @rload[i]

.meas tran vdc_mean avg v(vdc) from={tstop-twin} to={tstop}
.meas tran vdc_before avg v(vdc) from={tstop-2*twin} to={tstop-twin}
.meas tran psrc_mean avg v(psrc) from={tstop-twin} to={tstop}
.meas tran pload_mean avg v(pload) from={tstop-twin} to={tstop}
.meas tran vdc_peak_v max v(vdc)
.meas tran vdc_min_v min v(vdc) from={tstop-twin} to={tstop}
.meas tran pce_pct param='100*pload_mean/psrc_mean'
.meas tran vce_pct param='100*vdc_mean/peak'
.meas tran drift_pct param='100*abs(vdc_mean-vdc_before)/vdc_mean'

* In batch mode ngspice runs the analysis once more after the control block
* unless the block quits.
.control
set num_threads=1
set filetype=binary
run
write pce.raw
quit
.endc
