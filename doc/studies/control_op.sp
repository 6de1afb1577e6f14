Control rail's own current: operating point with the coil idle
.param vdc=1.3 vctl=2.3
Vdc vdc 0 {vdc}
Vctl vctl 0 {vctl}
Xctl 0 0 vdc vctl 0 0 rdy 0 control
.control
set num_threads=1
op
let ictl_ua = -1e6*i(vctl)
let idc_ua = -1e6*i(vdc)
print ictl_ua idc_ua
quit
.endc
.end
