Passive bench: unloaded VDC at 1.5 V peak against the POR's rising threshold
* Open load (1 TOhm), POR nominal, active diodes never enabled
.param peak=1.5 rload=1e12 por_nominal=1.0 ten=1 ncyc=60 tmax=0.5n
.include bridge_body.inc

* Valley over the POR's upper band edge
.meas tran por_margin_mv param='1000*(vdc_min_v-1.1*por_nominal)'
.end
