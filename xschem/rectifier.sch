v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Rectifier, NMOS gates cross-coupled, PMOS gates on their active diodes} 40 -480 0 0 0.4 0.4 {}
C {devices/iopin.sym} 80 -400 0 0 {name=p1 lab=AC1}
C {devices/iopin.sym} 80 -370 0 0 {name=p2 lab=AC2}
C {devices/iopin.sym} 80 -340 0 0 {name=p3 lab=VDC}
C {devices/iopin.sym} 80 -310 0 0 {name=p4 lab=VSS}
C {devices/iopin.sym} 80 -190 0 0 {name=p8 lab=VCTL}
C {devices/ipin.sym} 80 -280 0 0 {name=p5 lab=EN}
C {devices/opin.sym} 80 -250 0 0 {name=p6 lab=G1}
C {devices/opin.sym} 80 -220 0 0 {name=p7 lab=G2}
C {power_path.sym} 400 -200 0 0 {name=XP}
C {devices/lab_pin.sym} 310 -240 0 0 {name=l1 lab=AC1}
C {devices/lab_pin.sym} 310 -220 0 0 {name=l2 lab=AC2}
C {devices/lab_pin.sym} 490 -240 0 1 {name=l3 lab=VDC}
C {devices/lab_pin.sym} 490 -120 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 310 -180 0 0 {name=l5 lab=G1}
C {devices/lab_pin.sym} 310 -160 0 0 {name=l6 lab=G2}
C {devices/lab_pin.sym} 310 -140 0 0 {name=l7 lab=AC2}
C {devices/lab_pin.sym} 310 -120 0 0 {name=l8 lab=AC1}
C {drivers.sym} 700 -200 0 0 {name=XD}
C {devices/lab_pin.sym} 610 -240 0 0 {name=l9 lab=AC1}
C {devices/lab_pin.sym} 610 -220 0 0 {name=l10 lab=AC2}
C {devices/lab_pin.sym} 610 -200 0 0 {name=l11 lab=EN}
C {devices/lab_pin.sym} 790 -240 0 1 {name=l12 lab=VDC}
C {devices/lab_pin.sym} 790 -220 0 1 {name=l13 lab=G1}
C {devices/lab_pin.sym} 790 -200 0 1 {name=l14 lab=G2}
C {devices/lab_pin.sym} 790 -180 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 610 -180 0 0 {name=l90 lab=VCTL}
