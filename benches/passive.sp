Passive bench: unloaded VDC at 1.5 V peak against the POR's rising threshold
* The PMOS gates stay cross-coupled, as before release, and nothing loads VDC
* but the 1 TOhm stand-in for an open load. The POR's nominal rising threshold
* is held here until the POR bench exists.
.param peak=1.5 rload=1e12 por_nominal=1.3
.include bridge_body.inc

* Margin of the ripple valley over the top of the POR's 10 % band
.meas tran por_margin_mv param='1000*(vdc_min_v-1.1*por_nominal)'
.end
