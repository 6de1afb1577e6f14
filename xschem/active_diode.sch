v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Active diode, an offset common-gate comparator, a driver that floats while EN is low, and the passive drive} 40 -480 0 0 0.4 0.4 {}
C {devices/iopin.sym} 80 -400 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} 80 -370 0 0 {name=p2 lab=CROSS}
C {devices/iopin.sym} 80 -340 0 0 {name=p3 lab=VDC}
C {devices/iopin.sym} 80 -310 0 0 {name=p4 lab=VCTL}
C {devices/iopin.sym} 80 -280 0 0 {name=p5 lab=VSS}
C {devices/ipin.sym} 80 -250 0 0 {name=p6 lab=EN}
C {devices/opin.sym} 80 -220 0 0 {name=p7 lab=G}
T {Devices written by xschem/from_tables.py from the table in pewter; edit the table, not them.} 40 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 -160 0 0 {name=MMB1
L=6
W=2.4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -190 0 1 {name=l1 lab=VCTL}
C {devices/lab_pin.sym} 340 -160 0 0 {name=l2 lab=enb}
C {devices/lab_pin.sym} 380 -130 0 1 {name=l3 lab=vbn}
C {devices/lab_pin.sym} 380 -160 0 1 {name=l4 lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 -160 0 0 {name=MMB2
L=1
W=2.2
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -190 0 1 {name=l5 lab=vbn}
C {devices/lab_pin.sym} 540 -160 0 0 {name=l6 lab=vbn}
C {devices/lab_pin.sym} 580 -130 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 580 -160 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 760 -160 0 0 {name=MM2
L=0.5
W=4.4
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -190 0 1 {name=l9 lab=VDC}
C {devices/lab_pin.sym} 740 -160 0 0 {name=l10 lab=nb}
C {devices/lab_pin.sym} 780 -130 0 1 {name=l11 lab=nb}
C {devices/lab_pin.sym} 780 -160 0 1 {name=l12 lab=VDC}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 -160 0 0 {name=MM1
L=0.5
W=4.4
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -190 0 1 {name=l13 lab=IN}
C {devices/lab_pin.sym} 940 -160 0 0 {name=l14 lab=nb}
C {devices/lab_pin.sym} 980 -130 0 1 {name=l15 lab=cmp}
C {devices/lab_pin.sym} 980 -160 0 1 {name=l16 lab=VDC}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 -160 0 0 {name=MM3
L=1
W=2.2
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -190 0 1 {name=l17 lab=nb}
C {devices/lab_pin.sym} 1140 -160 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} 1180 -130 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1180 -160 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 -160 0 0 {name=MM4
L=1
W=6.6
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -190 0 1 {name=l21 lab=cmp}
C {devices/lab_pin.sym} 1340 -160 0 0 {name=l22 lab=vbn}
C {devices/lab_pin.sym} 1380 -130 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1380 -160 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 40 0 0 {name=MMC
L=2.5
W=1.2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 380 10 0 1 {name=l25 lab=cmp}
C {devices/lab_pin.sym} 340 40 0 0 {name=l26 lab=enb}
C {devices/lab_pin.sym} 380 70 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 380 40 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 40 0 0 {name=MI1P
L=0.5
W=4.4
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 580 10 0 1 {name=l29 lab=VCTL}
C {devices/lab_pin.sym} 540 40 0 0 {name=l30 lab=cmp}
C {devices/lab_pin.sym} 580 70 0 1 {name=l31 lab=x1}
C {devices/lab_pin.sym} 580 40 0 1 {name=l32 lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 40 0 0 {name=MI1N
L=0.5
W=4.4
nf=4
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 780 10 0 1 {name=l33 lab=x1}
C {devices/lab_pin.sym} 740 40 0 0 {name=l34 lab=cmp}
C {devices/lab_pin.sym} 780 70 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 780 40 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 40 0 0 {name=MI2P
L=0.5
W=16
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 980 10 0 1 {name=l37 lab=VCTL}
C {devices/lab_pin.sym} 940 40 0 0 {name=l38 lab=x1}
C {devices/lab_pin.sym} 980 70 0 1 {name=l39 lab=x2}
C {devices/lab_pin.sym} 980 40 0 1 {name=l40 lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 40 0 0 {name=MI2N
L=0.5
W=8
nf=4
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 10 0 1 {name=l41 lab=x2}
C {devices/lab_pin.sym} 1140 40 0 0 {name=l42 lab=x1}
C {devices/lab_pin.sym} 1180 70 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1180 40 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1360 40 0 0 {name=MDP
L=0.5
W=60
nf=8
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 10 0 1 {name=l45 lab=VCTL}
C {devices/lab_pin.sym} 1340 40 0 0 {name=l46 lab=x2}
C {devices/lab_pin.sym} 1380 70 0 1 {name=l47 lab=dp}
C {devices/lab_pin.sym} 1380 40 0 1 {name=l48 lab=VCTL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 240 0 0 {name=MEP
L=0.5
W=60
nf=8
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 380 210 0 1 {name=l49 lab=dp}
C {devices/lab_pin.sym} 340 240 0 0 {name=l50 lab=enb}
C {devices/lab_pin.sym} 380 270 0 1 {name=l51 lab=G}
C {devices/lab_pin.sym} 380 240 0 1 {name=l52 lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 240 0 0 {name=MDN
L=0.5
W=20
nf=4
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 580 210 0 1 {name=l53 lab=dn}
C {devices/lab_pin.sym} 540 240 0 0 {name=l54 lab=x2}
C {devices/lab_pin.sym} 580 270 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 580 240 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 240 0 0 {name=MEN
L=0.5
W=20
nf=4
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 780 210 0 1 {name=l57 lab=G}
C {devices/lab_pin.sym} 740 240 0 0 {name=l58 lab=EN}
C {devices/lab_pin.sym} 780 270 0 1 {name=l59 lab=dn}
C {devices/lab_pin.sym} 780 240 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 240 0 0 {name=MPA
L=0.5
W=20
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 980 210 0 1 {name=l61 lab=CROSS}
C {devices/lab_pin.sym} 940 240 0 0 {name=l62 lab=IN}
C {devices/lab_pin.sym} 980 270 0 1 {name=l63 lab=pm}
C {devices/lab_pin.sym} 980 240 0 1 {name=l64 lab=VDC}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 240 0 0 {name=MPE
L=0.5
W=20
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 210 0 1 {name=l65 lab=pm}
C {devices/lab_pin.sym} 1140 240 0 0 {name=l66 lab=EN}
C {devices/lab_pin.sym} 1180 270 0 1 {name=l67 lab=G}
C {devices/lab_pin.sym} 1180 240 0 1 {name=l68 lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 240 0 0 {name=MNA
L=0.5
W=80
nf=8
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 210 0 1 {name=l69 lab=G}
C {devices/lab_pin.sym} 1340 240 0 0 {name=l70 lab=pg}
C {devices/lab_pin.sym} 1380 270 0 1 {name=l71 lab=CROSS}
C {devices/lab_pin.sym} 1380 240 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 440 0 0 {name=MRR
L=0.5
W=4.4
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 380 410 0 1 {name=l73 lab=IN}
C {devices/lab_pin.sym} 340 440 0 0 {name=l74 lab=EN}
C {devices/lab_pin.sym} 380 470 0 1 {name=l75 lab=pg}
C {devices/lab_pin.sym} 380 440 0 1 {name=l76 lab=VDC}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 440 0 0 {name=MNC
L=0.5
W=4.4
nf=4
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 580 410 0 1 {name=l77 lab=pg}
C {devices/lab_pin.sym} 540 440 0 0 {name=l78 lab=EN}
C {devices/lab_pin.sym} 580 470 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 580 440 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 760 440 0 0 {name=MBP
L=0.5
W=4.4
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 780 410 0 1 {name=l81 lab=VCTL}
C {devices/lab_pin.sym} 740 440 0 0 {name=l82 lab=EN}
C {devices/lab_pin.sym} 780 470 0 1 {name=l83 lab=enb}
C {devices/lab_pin.sym} 780 440 0 1 {name=l84 lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 440 0 0 {name=MBN
L=0.5
W=4.4
nf=4
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 980 410 0 1 {name=l85 lab=enb}
C {devices/lab_pin.sym} 940 440 0 0 {name=l86 lab=EN}
C {devices/lab_pin.sym} 980 470 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 980 440 0 1 {name=l88 lab=VSS}
