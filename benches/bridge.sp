Bridge bench: 4 V peak at 13.56 MHz into 1 kOhm, bridge mode
.param peak=4 rload=1k ten=1u ncyc=55 tmax=0.5n
.include bridge_body.inc
.include turnoff.inc

* Bench conditions for the hand analysis
.meas tran hand_peak_v param='peak'
.meas tran hand_load_ohm param='rload'
.meas tran hand_freq_hz param='freq'
.meas tran hand_source_ohm param='rsrc'
.end
