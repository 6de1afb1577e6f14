v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Control rail devices: the charge pump over VDC, the OR device, the regulation, VDC and drivers-ready detectors, and the RDY latch} 40 -680 0 0 0.4 0.4 {}
C {devices/iopin.sym} 80 -600 0 0 {name=p1 lab=VDC}
C {devices/iopin.sym} 80 -570 0 0 {name=p2 lab=VCTL}
C {devices/iopin.sym} 80 -540 0 0 {name=p3 lab=VSS}
C {devices/ipin.sym} 80 -510 0 0 {name=p4 lab=EN}
C {devices/opin.sym} 80 -480 0 0 {name=p5 lab=RDY}
C {devices/iopin.sym} 80 -450 0 0 {name=p6 lab=x1}
C {devices/iopin.sym} 80 -420 0 0 {name=p7 lab=x2}
C {devices/iopin.sym} 240 -600 0 0 {name=p8 lab=AC1}
C {devices/iopin.sym} 240 -570 0 0 {name=p9 lab=AC2}
C {devices/ipin.sym} 240 -540 0 0 {name=p10 lab=MODE}
T {Devices written by xschem/from_tables.py from the table in pewter; edit the table, not them.} 40 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 -340 0 0 {name=MMN1
L=0.5
W=40
nf=8
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -370 0 1 {name=l1 lab=x1}
C {devices/lab_pin.sym} 340 -340 0 0 {name=l2 lab=x2}
C {devices/lab_pin.sym} 380 -310 0 1 {name=l3 lab=pb}
C {devices/lab_pin.sym} 380 -340 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 -340 0 0 {name=MMN2
L=0.5
W=40
nf=8
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -370 0 1 {name=l5 lab=x2}
C {devices/lab_pin.sym} 540 -340 0 0 {name=l6 lab=x1}
C {devices/lab_pin.sym} 580 -310 0 1 {name=l7 lab=pb2}
C {devices/lab_pin.sym} 580 -340 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 760 -340 0 0 {name=MMP1
L=0.5
W=40
nf=8
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -370 0 1 {name=l9 lab=po}
C {devices/lab_pin.sym} 740 -340 0 0 {name=l10 lab=x2}
C {devices/lab_pin.sym} 780 -310 0 1 {name=l11 lab=x1}
C {devices/lab_pin.sym} 780 -340 0 1 {name=l12 lab=VCTL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 -340 0 0 {name=MMP2
L=0.5
W=40
nf=8
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -370 0 1 {name=l13 lab=po2}
C {devices/lab_pin.sym} 940 -340 0 0 {name=l14 lab=x1}
C {devices/lab_pin.sym} 980 -310 0 1 {name=l15 lab=x2}
C {devices/lab_pin.sym} 980 -340 0 1 {name=l16 lab=VCTL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 -340 0 0 {name=MMS
L=0.5
W=80
nf=8
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -370 0 1 {name=l17 lab=VDC}
C {devices/lab_pin.sym} 1140 -340 0 0 {name=l18 lab=off}
C {devices/lab_pin.sym} 1180 -310 0 1 {name=l19 lab=pb}
C {devices/lab_pin.sym} 1180 -340 0 1 {name=l20 lab=VDC}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1360 -340 0 0 {name=MMQ
L=0.5
W=80
nf=8
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -370 0 1 {name=l21 lab=po}
C {devices/lab_pin.sym} 1340 -340 0 0 {name=l22 lab=off}
C {devices/lab_pin.sym} 1380 -310 0 1 {name=l23 lab=VCTL}
C {devices/lab_pin.sym} 1380 -340 0 1 {name=l24 lab=VCTL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 -340 0 0 {name=MMS2
L=0.5
W=80
nf=8
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -370 0 1 {name=l25 lab=VDC}
C {devices/lab_pin.sym} 1540 -340 0 0 {name=l26 lab=off2}
C {devices/lab_pin.sym} 1580 -310 0 1 {name=l27 lab=pb2}
C {devices/lab_pin.sym} 1580 -340 0 1 {name=l28 lab=VDC}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 -340 0 0 {name=MMQ2
L=0.5
W=80
nf=8
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -370 0 1 {name=l29 lab=po2}
C {devices/lab_pin.sym} 1740 -340 0 0 {name=l30 lab=off2}
C {devices/lab_pin.sym} 1780 -310 0 1 {name=l31 lab=VCTL}
C {devices/lab_pin.sym} 1780 -340 0 1 {name=l32 lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 -140 0 0 {name=MTA1
L=1
W=4.16
nf=4
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -170 0 1 {name=l33 lab=x1}
C {devices/lab_pin.sym} 340 -140 0 0 {name=l34 lab=off}
C {devices/lab_pin.sym} 380 -110 0 1 {name=l35 lab=AC1}
C {devices/lab_pin.sym} 380 -140 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 -140 0 0 {name=MTA2
L=1
W=4.16
nf=4
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -170 0 1 {name=l37 lab=x2}
C {devices/lab_pin.sym} 540 -140 0 0 {name=l38 lab=off}
C {devices/lab_pin.sym} 580 -110 0 1 {name=l39 lab=AC2}
C {devices/lab_pin.sym} 580 -140 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 760 -140 0 0 {name=MYP1
L=0.52
W=4.16
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -170 0 1 {name=l41 lab=VCTL}
C {devices/lab_pin.sym} 740 -140 0 0 {name=l42 lab=off}
C {devices/lab_pin.sym} 780 -110 0 1 {name=l43 lab=ym}
C {devices/lab_pin.sym} 780 -140 0 1 {name=l44 lab=VCTL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 -140 0 0 {name=MYP2
L=0.52
W=4.16
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -170 0 1 {name=l45 lab=ym}
C {devices/lab_pin.sym} 940 -140 0 0 {name=l46 lab=MODE}
C {devices/lab_pin.sym} 980 -110 0 1 {name=l47 lab=om}
C {devices/lab_pin.sym} 980 -140 0 1 {name=l48 lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 -140 0 0 {name=MYN1
L=0.52
W=4.16
nf=4
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -170 0 1 {name=l49 lab=om}
C {devices/lab_pin.sym} 1140 -140 0 0 {name=l50 lab=off}
C {devices/lab_pin.sym} 1180 -110 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1180 -140 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 -140 0 0 {name=MYN2
L=0.52
W=4.16
nf=4
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -170 0 1 {name=l53 lab=om}
C {devices/lab_pin.sym} 1340 -140 0 0 {name=l54 lab=MODE}
C {devices/lab_pin.sym} 1380 -110 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1380 -140 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 -140 0 0 {name=MZP
L=0.52
W=4.16
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 -170 0 1 {name=l57 lab=VCTL}
C {devices/lab_pin.sym} 1540 -140 0 0 {name=l58 lab=om}
C {devices/lab_pin.sym} 1580 -110 0 1 {name=l59 lab=off2}
C {devices/lab_pin.sym} 1580 -140 0 1 {name=l60 lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 -140 0 0 {name=MZN
L=0.52
W=4.16
nf=4
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 -170 0 1 {name=l61 lab=off2}
C {devices/lab_pin.sym} 1740 -140 0 0 {name=l62 lab=om}
C {devices/lab_pin.sym} 1780 -110 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1780 -140 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 60 0 0 {name=MZK
L=16.64
W=1.04
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 380 30 0 1 {name=l65 lab=off2}
C {devices/lab_pin.sym} 340 60 0 0 {name=l66 lab=VDC}
C {devices/lab_pin.sym} 380 90 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 380 60 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 60 0 0 {name=MMO
L=0.5
W=20
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 580 30 0 1 {name=l69 lab=VDC}
C {devices/lab_pin.sym} 540 60 0 0 {name=l70 lab=VCTL}
C {devices/lab_pin.sym} 580 90 0 1 {name=l71 lab=VCTL}
C {devices/lab_pin.sym} 580 60 0 1 {name=l72 lab=VCTL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 760 60 0 0 {name=MR1
L=2.05
W=2.05
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 780 30 0 1 {name=l73 lab=VCTL}
C {devices/lab_pin.sym} 740 60 0 0 {name=l74 lab=r1}
C {devices/lab_pin.sym} 780 90 0 1 {name=l75 lab=r1}
C {devices/lab_pin.sym} 780 60 0 1 {name=l76 lab=VCTL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 60 0 0 {name=MR2
L=2.05
W=2.05
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 980 30 0 1 {name=l77 lab=r1}
C {devices/lab_pin.sym} 940 60 0 0 {name=l78 lab=r2}
C {devices/lab_pin.sym} 980 90 0 1 {name=l79 lab=r2}
C {devices/lab_pin.sym} 980 60 0 1 {name=l80 lab=r1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 60 0 0 {name=MR3
L=2.05
W=2.05
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 30 0 1 {name=l81 lab=r2}
C {devices/lab_pin.sym} 1140 60 0 0 {name=l82 lab=rd}
C {devices/lab_pin.sym} 1180 90 0 1 {name=l83 lab=rd}
C {devices/lab_pin.sym} 1180 60 0 1 {name=l84 lab=r2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 60 0 0 {name=MRL
L=4.16
W=1.04
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 30 0 1 {name=l85 lab=rd}
C {devices/lab_pin.sym} 1340 60 0 0 {name=l86 lab=rd}
C {devices/lab_pin.sym} 1380 90 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1380 60 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 60 0 0 {name=MRN
L=1.04
W=8.32
nf=8
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l89 lab=rs}
C {devices/lab_pin.sym} 1540 60 0 0 {name=l90 lab=rd}
C {devices/lab_pin.sym} 1580 90 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1580 60 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 60 0 0 {name=MRP
L=20
W=1.04
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 30 0 1 {name=l93 lab=VCTL}
C {devices/lab_pin.sym} 1740 60 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 1780 90 0 1 {name=l95 lab=rs}
C {devices/lab_pin.sym} 1780 60 0 1 {name=l96 lab=VCTL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 260 0 0 {name=MRC
L=4
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 380 230 0 1 {name=l97 lab=VCTL}
C {devices/lab_pin.sym} 340 260 0 0 {name=l98 lab=rs}
C {devices/lab_pin.sym} 380 290 0 1 {name=l99 lab=VCTL}
C {devices/lab_pin.sym} 380 260 0 1 {name=l100 lab=VCTL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 260 0 0 {name=MRIP
L=1.04
W=2.08
nf=2
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 580 230 0 1 {name=l101 lab=VCTL}
C {devices/lab_pin.sym} 540 260 0 0 {name=l102 lab=rs}
C {devices/lab_pin.sym} 580 290 0 1 {name=l103 lab=off}
C {devices/lab_pin.sym} 580 260 0 1 {name=l104 lab=VCTL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 760 260 0 0 {name=MRIQ
L=1.04
W=2.08
nf=2
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 780 230 0 1 {name=l105 lab=VCTL}
C {devices/lab_pin.sym} 740 260 0 0 {name=l106 lab=vs}
C {devices/lab_pin.sym} 780 290 0 1 {name=l107 lab=off}
C {devices/lab_pin.sym} 780 260 0 1 {name=l108 lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 260 0 0 {name=MRIN
L=0.78
W=3.12
nf=3
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 980 230 0 1 {name=l109 lab=off}
C {devices/lab_pin.sym} 940 260 0 0 {name=l110 lab=rs}
C {devices/lab_pin.sym} 980 290 0 1 {name=l111 lab=ny}
C {devices/lab_pin.sym} 980 260 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 260 0 0 {name=MRIM
L=0.78
W=3.12
nf=3
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 230 0 1 {name=l113 lab=ny}
C {devices/lab_pin.sym} 1140 260 0 0 {name=l114 lab=vs}
C {devices/lab_pin.sym} 1180 290 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1180 260 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 260 0 0 {name=MRK
L=16.64
W=1.04
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 230 0 1 {name=l117 lab=off}
C {devices/lab_pin.sym} 1340 260 0 0 {name=l118 lab=VDC}
C {devices/lab_pin.sym} 1380 290 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1380 260 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 260 0 0 {name=MV1
L=2.05
W=2.05
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 230 0 1 {name=l121 lab=VDC}
C {devices/lab_pin.sym} 1540 260 0 0 {name=l122 lab=vd}
C {devices/lab_pin.sym} 1580 290 0 1 {name=l123 lab=vd}
C {devices/lab_pin.sym} 1580 260 0 1 {name=l124 lab=VDC}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 260 0 0 {name=MVL
L=20
W=1.04
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 230 0 1 {name=l125 lab=vd}
C {devices/lab_pin.sym} 1740 260 0 0 {name=l126 lab=vd}
C {devices/lab_pin.sym} 1780 290 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 1780 260 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 460 0 0 {name=MVN
L=3
W=2.08
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 380 430 0 1 {name=l129 lab=vq}
C {devices/lab_pin.sym} 340 460 0 0 {name=l130 lab=vd}
C {devices/lab_pin.sym} 380 490 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 380 460 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 460 0 0 {name=MVP
L=20
W=1.04
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 580 430 0 1 {name=l133 lab=VDC}
C {devices/lab_pin.sym} 540 460 0 0 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 580 490 0 1 {name=l135 lab=vq}
C {devices/lab_pin.sym} 580 460 0 1 {name=l136 lab=VDC}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 760 460 0 0 {name=MVH
L=20
W=1.04
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 780 430 0 1 {name=l137 lab=VDC}
C {devices/lab_pin.sym} 740 460 0 0 {name=l138 lab=vqb}
C {devices/lab_pin.sym} 780 490 0 1 {name=l139 lab=vq}
C {devices/lab_pin.sym} 780 460 0 1 {name=l140 lab=VDC}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 460 0 0 {name=MVC
L=4
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 980 430 0 1 {name=l141 lab=VDC}
C {devices/lab_pin.sym} 940 460 0 0 {name=l142 lab=vq}
C {devices/lab_pin.sym} 980 490 0 1 {name=l143 lab=VDC}
C {devices/lab_pin.sym} 980 460 0 1 {name=l144 lab=VDC}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 460 0 0 {name=MVIP
L=1.04
W=2.08
nf=2
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 430 0 1 {name=l145 lab=VDC}
C {devices/lab_pin.sym} 1140 460 0 0 {name=l146 lab=vq}
C {devices/lab_pin.sym} 1180 490 0 1 {name=l147 lab=vqn}
C {devices/lab_pin.sym} 1180 460 0 1 {name=l148 lab=VDC}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 460 0 0 {name=MVIN
L=1.04
W=2.08
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 430 0 1 {name=l149 lab=vqn}
C {devices/lab_pin.sym} 1340 460 0 0 {name=l150 lab=vq}
C {devices/lab_pin.sym} 1380 490 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 1380 460 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 460 0 0 {name=MVX
L=1.04
W=2.08
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 430 0 1 {name=l153 lab=vqb}
C {devices/lab_pin.sym} 1540 460 0 0 {name=l154 lab=vq}
C {devices/lab_pin.sym} 1580 490 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 1580 460 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 460 0 0 {name=MVZ
L=1.04
W=2.08
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 430 0 1 {name=l157 lab=vs}
C {devices/lab_pin.sym} 1740 460 0 0 {name=l158 lab=vqn}
C {devices/lab_pin.sym} 1780 490 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 1780 460 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 660 0 0 {name=MVY
L=4
W=1.04
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 380 630 0 1 {name=l161 lab=VCTL}
C {devices/lab_pin.sym} 340 660 0 0 {name=l162 lab=vs}
C {devices/lab_pin.sym} 380 690 0 1 {name=l163 lab=vqb}
C {devices/lab_pin.sym} 380 660 0 1 {name=l164 lab=VCTL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 660 0 0 {name=MVW
L=4
W=1.04
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 580 630 0 1 {name=l165 lab=VCTL}
C {devices/lab_pin.sym} 540 660 0 0 {name=l166 lab=vqb}
C {devices/lab_pin.sym} 580 690 0 1 {name=l167 lab=vs}
C {devices/lab_pin.sym} 580 660 0 1 {name=l168 lab=VCTL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 760 660 0 0 {name=MVT
L=4
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 780 630 0 1 {name=l169 lab=VCTL}
C {devices/lab_pin.sym} 740 660 0 0 {name=l170 lab=vs}
C {devices/lab_pin.sym} 780 690 0 1 {name=l171 lab=VCTL}
C {devices/lab_pin.sym} 780 660 0 1 {name=l172 lab=VCTL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 660 0 0 {name=MMV
L=0.5
W=40
nf=8
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 980 630 0 1 {name=l173 lab=VDC}
C {devices/lab_pin.sym} 940 660 0 0 {name=l174 lab=vs}
C {devices/lab_pin.sym} 980 690 0 1 {name=l175 lab=VCTL}
C {devices/lab_pin.sym} 980 660 0 1 {name=l176 lab=VCTL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 660 0 0 {name=MD1
L=2.05
W=2.05
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 630 0 1 {name=l177 lab=VCTL}
C {devices/lab_pin.sym} 1140 660 0 0 {name=l178 lab=dd}
C {devices/lab_pin.sym} 1180 690 0 1 {name=l179 lab=dd}
C {devices/lab_pin.sym} 1180 660 0 1 {name=l180 lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 660 0 0 {name=MDL
L=20
W=1.04
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 630 0 1 {name=l181 lab=dd}
C {devices/lab_pin.sym} 1340 660 0 0 {name=l182 lab=dd}
C {devices/lab_pin.sym} 1380 690 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 1380 660 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 660 0 0 {name=MDN
L=1.04
W=2.08
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 630 0 1 {name=l185 lab=ds}
C {devices/lab_pin.sym} 1540 660 0 0 {name=l186 lab=dd}
C {devices/lab_pin.sym} 1580 690 0 1 {name=l187 lab=dv}
C {devices/lab_pin.sym} 1580 660 0 1 {name=l188 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 660 0 0 {name=MUM
L=1.04
W=3.12
nf=3
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 630 0 1 {name=l189 lab=VDC}
C {devices/lab_pin.sym} 1740 660 0 0 {name=l190 lab=VSS}
C {devices/lab_pin.sym} 1780 690 0 1 {name=l191 lab=vm}
C {devices/lab_pin.sym} 1780 660 0 1 {name=l192 lab=VDC}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 860 0 0 {name=MUN
L=20
W=1.04
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 380 830 0 1 {name=l193 lab=vm}
C {devices/lab_pin.sym} 340 860 0 0 {name=l194 lab=VCTL}
C {devices/lab_pin.sym} 380 890 0 1 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 380 860 0 1 {name=l196 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 860 0 0 {name=MDM
L=1.04
W=2.08
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 580 830 0 1 {name=l197 lab=dv}
C {devices/lab_pin.sym} 540 860 0 0 {name=l198 lab=vm}
C {devices/lab_pin.sym} 580 890 0 1 {name=l199 lab=VSS}
C {devices/lab_pin.sym} 580 860 0 1 {name=l200 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 760 860 0 0 {name=MDP
L=20
W=1.04
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 780 830 0 1 {name=l201 lab=VCTL}
C {devices/lab_pin.sym} 740 860 0 0 {name=l202 lab=VSS}
C {devices/lab_pin.sym} 780 890 0 1 {name=l203 lab=ds}
C {devices/lab_pin.sym} 780 860 0 1 {name=l204 lab=VCTL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 860 0 0 {name=MDC
L=4
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 980 830 0 1 {name=l205 lab=VCTL}
C {devices/lab_pin.sym} 940 860 0 0 {name=l206 lab=ds}
C {devices/lab_pin.sym} 980 890 0 1 {name=l207 lab=VCTL}
C {devices/lab_pin.sym} 980 860 0 1 {name=l208 lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 860 0 0 {name=MGK
L=16.64
W=1.04
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 830 0 1 {name=l209 lab=dsb}
C {devices/lab_pin.sym} 1140 860 0 0 {name=l210 lab=VCTL}
C {devices/lab_pin.sym} 1180 890 0 1 {name=l211 lab=VSS}
C {devices/lab_pin.sym} 1180 860 0 1 {name=l212 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1360 860 0 0 {name=MGIP
L=0.78
W=3.12
nf=3
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 830 0 1 {name=l213 lab=VCTL}
C {devices/lab_pin.sym} 1340 860 0 0 {name=l214 lab=ds}
C {devices/lab_pin.sym} 1380 890 0 1 {name=l215 lab=dsb}
C {devices/lab_pin.sym} 1380 860 0 1 {name=l216 lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 860 0 0 {name=MGIN
L=0.78
W=3.12
nf=3
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 830 0 1 {name=l217 lab=dsb}
C {devices/lab_pin.sym} 1540 860 0 0 {name=l218 lab=ds}
C {devices/lab_pin.sym} 1580 890 0 1 {name=l219 lab=VSS}
C {devices/lab_pin.sym} 1580 860 0 1 {name=l220 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 860 0 0 {name=MGP1
L=0.78
W=3.12
nf=3
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 830 0 1 {name=l221 lab=VCTL}
C {devices/lab_pin.sym} 1740 860 0 0 {name=l222 lab=dsb}
C {devices/lab_pin.sym} 1780 890 0 1 {name=l223 lab=nq}
C {devices/lab_pin.sym} 1780 860 0 1 {name=l224 lab=VCTL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 1060 0 0 {name=MGP3
L=0.78
W=3.12
nf=3
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 380 1030 0 1 {name=l225 lab=nq}
C {devices/lab_pin.sym} 340 1060 0 0 {name=l226 lab=RDY}
C {devices/lab_pin.sym} 380 1090 0 1 {name=l227 lab=nr}
C {devices/lab_pin.sym} 380 1060 0 1 {name=l228 lab=VCTL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 1060 0 0 {name=MGP2
L=0.78
W=3.12
nf=3
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1030 0 1 {name=l229 lab=VCTL}
C {devices/lab_pin.sym} 540 1060 0 0 {name=l230 lab=EN}
C {devices/lab_pin.sym} 580 1090 0 1 {name=l231 lab=nr}
C {devices/lab_pin.sym} 580 1060 0 1 {name=l232 lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 1060 0 0 {name=MGN1
L=0.78
W=3.12
nf=3
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 780 1030 0 1 {name=l233 lab=nr}
C {devices/lab_pin.sym} 740 1060 0 0 {name=l234 lab=dsb}
C {devices/lab_pin.sym} 780 1090 0 1 {name=l235 lab=nx}
C {devices/lab_pin.sym} 780 1060 0 1 {name=l236 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 1060 0 0 {name=MGN3
L=0.78
W=3.12
nf=3
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 980 1030 0 1 {name=l237 lab=nr}
C {devices/lab_pin.sym} 940 1060 0 0 {name=l238 lab=RDY}
C {devices/lab_pin.sym} 980 1090 0 1 {name=l239 lab=nx}
C {devices/lab_pin.sym} 980 1060 0 1 {name=l240 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 1060 0 0 {name=MGN2
L=0.78
W=3.12
nf=3
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 1030 0 1 {name=l241 lab=nx}
C {devices/lab_pin.sym} 1140 1060 0 0 {name=l242 lab=EN}
C {devices/lab_pin.sym} 1180 1090 0 1 {name=l243 lab=VSS}
C {devices/lab_pin.sym} 1180 1060 0 1 {name=l244 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1360 1060 0 0 {name=MGC
L=4
W=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 1030 0 1 {name=l245 lab=VCTL}
C {devices/lab_pin.sym} 1340 1060 0 0 {name=l246 lab=nr}
C {devices/lab_pin.sym} 1380 1090 0 1 {name=l247 lab=VCTL}
C {devices/lab_pin.sym} 1380 1060 0 1 {name=l248 lab=VCTL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1560 1060 0 0 {name=MOP
L=0.5
W=8
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1030 0 1 {name=l249 lab=VCTL}
C {devices/lab_pin.sym} 1540 1060 0 0 {name=l250 lab=nr}
C {devices/lab_pin.sym} 1580 1090 0 1 {name=l251 lab=RDY}
C {devices/lab_pin.sym} 1580 1060 0 1 {name=l252 lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 1060 0 0 {name=MON
L=0.52
W=4.16
nf=4
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 1030 0 1 {name=l253 lab=RDY}
C {devices/lab_pin.sym} 1740 1060 0 0 {name=l254 lab=nr}
C {devices/lab_pin.sym} 1780 1090 0 1 {name=l255 lab=VSS}
C {devices/lab_pin.sym} 1780 1060 0 1 {name=l256 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 1260 0 0 {name=MOK
L=16.64
W=1.04
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 380 1230 0 1 {name=l257 lab=RDY}
C {devices/lab_pin.sym} 340 1260 0 0 {name=l258 lab=VDC}
C {devices/lab_pin.sym} 380 1290 0 1 {name=l259 lab=VSS}
C {devices/lab_pin.sym} 380 1260 0 1 {name=l260 lab=VSS}
