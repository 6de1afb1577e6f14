Midrange bench: 2.5 to 3.5 V peak at 13.56 MHz into 1 kOhm, bridge mode from a zero state
* At 0.5 ns PCE moves by up to 0.42 points and the turn-off by 0.26 ns against a
* 0.1 ns run, so this bench runs at 0.25 ns.
.param peak=3 rload=1k ten=0 ncyc=55 tmax=0.25n
.include bridge_body.inc
.include turnoff.inc

* Later of the two turn-off delays, and RDY with VCTL for its rises
.meas tran toff_ns param='max(toff1_ns, toff2_ns)'
.save v(rdy) v(vctl)
.end
