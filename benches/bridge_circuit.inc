* Bridge-mode bench circuit

* Drive the coil
.param rsrc=1
Vsrc nsrc ac2 dc 0 sin(0 {peak} {freq})
Rsrc nsrc ac1 {rsrc}
Rdc1 ac1 0 10meg
Rdc2 ac2 0 10meg

* The control rail enables the active diodes once VCTL is above the
* drivers-ready level and the sequence input EN has risen at ten. The load sits
* on VDC, because the load switch does not exist yet, so the efficiency figures
* leave it out.
Xdut ac1 ac2 vdc vctl 0 rdy g1 g2 rectifier
Xctl ac1 ac2 vdc vctl 0 en rdy 0 control
Ben en 0 V=v(vctl)*(time > {ten} ? 1 : 0)
Rload vdc 0 {rload}
