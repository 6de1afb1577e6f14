v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Control rail: the row of devices, the flying capacitors CF1 and CF2, and the storage capacitor CC} 40 -480 0 0 0.4 0.4 {}
C {devices/iopin.sym} 80 -400 0 0 {name=p1 lab=AC1}
C {devices/iopin.sym} 80 -370 0 0 {name=p2 lab=AC2}
C {devices/iopin.sym} 80 -340 0 0 {name=p3 lab=VDC}
C {devices/iopin.sym} 80 -310 0 0 {name=p4 lab=VCTL}
C {devices/iopin.sym} 80 -280 0 0 {name=p5 lab=VSS}
C {devices/ipin.sym} 80 -250 0 0 {name=p6 lab=EN}
C {devices/opin.sym} 80 -220 0 0 {name=p7 lab=RDY}
C {devices/ipin.sym} 80 -190 0 0 {name=p8 lab=MODE}
C {control_row.sym} 400 -200 0 0 {name=XR}
C {devices/lab_pin.sym} 310 -320 0 0 {name=l1 lab=AC1}
C {devices/lab_pin.sym} 310 -300 0 0 {name=l2 lab=AC2}
C {devices/lab_pin.sym} 310 -280 0 0 {name=l3 lab=EN}
C {devices/lab_pin.sym} 310 -260 0 0 {name=l14 lab=MODE}
C {devices/lab_pin.sym} 310 -240 0 0 {name=l15 lab=x1}
C {devices/lab_pin.sym} 310 -220 0 0 {name=l16 lab=x2}
C {devices/lab_pin.sym} 490 -320 0 1 {name=l4 lab=VDC}
C {devices/lab_pin.sym} 490 -300 0 1 {name=l5 lab=VCTL}
C {devices/lab_pin.sym} 490 -280 0 1 {name=l6 lab=RDY}
C {devices/lab_pin.sym} 490 -260 0 1 {name=l7 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -210 0 0 {name=CF1
model=cap_mim_m3_1
W=30
L=30
MF=16
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -240 0 1 {name=l8 lab=x1}
C {devices/lab_pin.sym} 640 -180 0 1 {name=l9 lab=AC1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -210 0 0 {name=CF2
model=cap_mim_m3_1
W=30
L=30
MF=16
spiceprefix=X
}
C {devices/lab_pin.sym} 760 -240 0 1 {name=l10 lab=x2}
C {devices/lab_pin.sym} 760 -180 0 1 {name=l11 lab=AC2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 -210 0 0 {name=CC
model=cap_mim_m3_1
W=30
L=30
MF=12
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -240 0 1 {name=l12 lab=VCTL}
C {devices/lab_pin.sym} 880 -180 0 1 {name=l13 lab=VSS}
