Doubler input step with ideal overvoltage detector
* Run with run_study.sh. The doubler is the behavioural one of ideal_doubler.sp
* with the bridge's AC2 legs added, so the deck is a study only.
* td runs from VDC crossing vov to the switch gates at half swing. phase=0 steps
* at the start of a positive half cycle, phase=0.5 at the start of a negative one.
.param vlow=2.1 vhigh=4 rl=1e12 td=5n phase=0 vov=4.4
.param freq=13.56e6 tstep={(80+phase)/freq} tstop={tstep+20/freq}
.include corner.inc
.option method=gear

* Drive the coil at 1.5 V, raise it slowly to vlow, then step it at a zero crossing
* The envelope ends on a flat point because pwl() carries its last slope on.
Bs s1 ac2 V = pwl(time, 0,1.5, 1.5u,1.5, 4u,{vlow}, {tstep},{vlow}, {tstep+1p},{vhigh}, {2*tstop},{vhigh}) * sin(2*pi*{freq}*time)
Rs s1 ac1 1
Rdc1 ac1 0 10meg
Rdc2 ac2 0 10meg

* Place the bridge switches
XN1 ac1 gn1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=20
XP1 ac1 gp1 vdc vdc sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=40
XN2 ac2 gn2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=20
XP2 ac2 gp2 vdc vdc sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=40

* Drive the gates from ideal comparators of 1 ns
* The AC2 legs are held off in doubler mode.
Bcp1 gp1d 0 V = v(vdc)*(0.5-0.5*tanh((v(ac1)-v(vdc))*50))
Bcn1 gn1d 0 V = v(vdc)*(0.5-0.5*tanh(v(ac1)*50))
Bcp2 gp2d 0 V = v(vdc)*(1-v(bridge)*(0.5+0.5*tanh((v(ac2)-v(vdc))*50)))
Bcn2 gn2d 0 V = v(vdc)*v(bridge)*(0.5-0.5*tanh(v(ac2)*50))
Rdp1 gp1d gp1 1k
Cdp1 gp1 0 1p
Rdn1 gn1d gn1 1k
Cdn1 gn1 0 1p
Rdp2 gp2d gp2 1k
Cdp2 gp2 0 1p
Rdn2 gn2d gn2 1k
Cdn2 gn2 0 1p

* Split the storage
Ctop vdc vmid 200p
Cbot vmid 0 50p
Rload vdc 0 {rl}

* Switch VMID to AC2 or to VSS through 5 Ohm
Bmid ac2 vmid I = v(ac2,vmid)*(1-v(bridge))/5
Bgnd vmid 0 I = v(vmid)*v(bridge)/5
Rmidoff ac2 vmid 1g

* Detect and latch the overvoltage, then delay the latched edge
* The latch starts in doubler mode and only the detector sets it. Equal input
* levels keep the detector from ever reporting an unknown state, which the
* latch would otherwise hold. The delay follows the latch because a pulse
* shorter than the delay stalls the event queue of d_buffer.
Aover [vdc] [over] detect
.model detect adc_bridge(in_low={vov} in_high={vov} rise_delay=1p fall_delay=1p)
Alatch over low high low low latched latchedb latch
.model latch d_srlatch(sr_delay=1p enable_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
Adelay latched late delay
.model delay d_buffer(rise_delay={max(td-0.1n,1p)} fall_delay=1p)
Alow low lowdrive
.model lowdrive d_pulldown
Ahigh high highdrive
.model highdrive d_pullup
Adac [late] [bridge] mode
.model mode dac_bridge(out_low=0 out_high=1 t_rise=0.2n t_fall=0.2n)

.tran 0.02n {tstop} 0 0.02n uic
.save v(vdc) v(vmid) v(bridge)

* Measure the state before the step and the peak after it
.meas tran vdc_before avg v(vdc) from={tstep-20/freq} to={tstep}
.meas tran vmid_before avg v(vmid) from={tstep-20/freq} to={tstep}
.meas tran vdc_peak_v max v(vdc) from={tstep} to={tstop}
.meas tran t_over when v(vdc)={vov} rise=1 from={tstep}
.meas tran t_switch when v(bridge)=0.5 rise=1
.meas tran delay_ns param='(t_switch-t_over)*1e9'
.meas tran vdc_end avg v(vdc) from={tstop-5/freq} to={tstop}
.meas tran bridge_end find v(bridge) at={tstop-1n}

.control
set num_threads=1
run
quit
.endc
.end
