v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bridge switches, every gate on its own pin} 40 -480 0 0 0.4 0.4 {}
C {devices/iopin.sym} 80 -400 0 0 {name=p1 lab=AC1}
C {devices/iopin.sym} 80 -370 0 0 {name=p2 lab=AC2}
C {devices/iopin.sym} 80 -340 0 0 {name=p3 lab=VDC}
C {devices/iopin.sym} 80 -310 0 0 {name=p4 lab=VSS}
C {devices/ipin.sym} 100 -260 0 0 {name=p5 lab=G1}
C {devices/ipin.sym} 100 -230 0 0 {name=p6 lab=G2}
C {devices/ipin.sym} 100 -200 0 0 {name=p7 lab=GN1}
C {devices/ipin.sym} 100 -170 0 0 {name=p8 lab=GN2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 -160 0 0 {name=N1
L=0.5
W=200
nf=20
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -190 0 1 {name=l1 lab=AC1}
C {devices/lab_pin.sym} 340 -160 0 0 {name=l2 lab=GN1}
C {devices/lab_pin.sym} 380 -130 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 380 -160 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 -160 0 0 {name=N2
L=0.5
W=200
nf=20
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -190 0 1 {name=l5 lab=AC2}
C {devices/lab_pin.sym} 540 -160 0 0 {name=l6 lab=GN2}
C {devices/lab_pin.sym} 580 -130 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 580 -160 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 -360 0 0 {name=P1
L=0.5
W=400
nf=40
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -390 0 1 {name=l9 lab=VDC}
C {devices/lab_pin.sym} 340 -360 0 0 {name=l10 lab=G1}
C {devices/lab_pin.sym} 380 -330 0 1 {name=l11 lab=AC1}
C {devices/lab_pin.sym} 380 -360 0 1 {name=l12 lab=VDC}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -360 0 0 {name=P2
L=0.5
W=400
nf=40
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -390 0 1 {name=l13 lab=VDC}
C {devices/lab_pin.sym} 540 -360 0 0 {name=l14 lab=G2}
C {devices/lab_pin.sym} 580 -330 0 1 {name=l15 lab=AC2}
C {devices/lab_pin.sym} 580 -360 0 1 {name=l16 lab=VDC}
