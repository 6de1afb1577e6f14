VDC detector study: the trip rising and falling, VCTL 0.3 V above VDC
Vsw sw 0 0
Bvdc vdc 0 V=v(sw)
Bvctl vctl 0 V=v(sw)+0.3
Ben en 0 V=v(vctl)
Xctl 0 0 vdc vctl 0 en rdy 0 control
.control
set num_threads=1
dc Vsw 0 3.2 0.02
wrdata up.txt v(xctl.xr.vq) v(xctl.xr.vqb) v(xctl.xr.vd)
reset
dc Vsw 3.2 0 -0.02
wrdata down.txt v(xctl.xr.vq) v(xctl.xr.vqb) v(xctl.xr.vd)
quit
.endc
.end
