Heavy bench: 4 V peak at 13.56 MHz into 0.3 kOhm, bridge mode
.param peak=4 rload=300 ten=1u ncyc=55 tmax=0.5n
.include bridge_body.inc
.include turnoff.inc
.end
