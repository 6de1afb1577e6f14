Midrange bench: 2.5 to 3.5 V peak at 13.56 MHz into 1 kOhm, bridge mode from a zero state
.param peak=3 rload=1k ten=0 ncyc=55
.include bridge_body.inc
.include turnoff.inc

* Later of the two turn-off delays, and RDY with VCTL for its rises
.meas tran toff_ns param='max(toff1_ns, toff2_ns)'
.save v(rdy) v(vctl)
.end
