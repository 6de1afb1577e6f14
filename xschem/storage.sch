v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Storage capacitor, top plate on VDC} 40 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} 80 -320 0 0 {name=p1 lab=VDC}
C {devices/iopin.sym} 80 -290 0 0 {name=p2 lab=VMID}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -220 0 0 {name=C1
model=cap_mim_m3_1
W=30
L=30
MF=110
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -250 0 1 {name=l1 lab=VDC}
C {devices/lab_pin.sym} 360 -190 0 1 {name=l2 lab=VMID}
