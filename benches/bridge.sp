Bridge bench: 4 V peak at 13.56 MHz into 1 kOhm, bridge mode
* Figures: pce_pct, vce_pct, drift_pct, vdc_peak_v (see bridge_body.inc).
* The raw file pce.raw is for the post script benches/pce_from_load.py.
.param peak=4 rload=1k
.include bridge_body.inc
.end
