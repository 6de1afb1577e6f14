v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Active diode, an offset common-gate comparator folded onto VCTL, a driver held off until the delayed enable, and the passive drive} 40 -480 0 0 0.4 0.4 {}
C {devices/iopin.sym} 80 -400 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} 80 -370 0 0 {name=p2 lab=CROSS}
C {devices/iopin.sym} 80 -340 0 0 {name=p3 lab=VDC}
C {devices/iopin.sym} 80 -310 0 0 {name=p4 lab=VCTL}
C {devices/iopin.sym} 80 -280 0 0 {name=p5 lab=VSS}
C {devices/ipin.sym} 80 -250 0 0 {name=p6 lab=EN}
C {devices/opin.sym} 80 -220 0 0 {name=p7 lab=G}
T {Devices written by xschem/from_tables.py from the table in pewter; edit the table, not them.} 40 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 -160 0 0 {name=MMB1
L=9
W=2.4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -190 0 1 {name=l1 lab=VDC}
C {devices/lab_pin.sym} 340 -160 0 0 {name=l2 lab=enb}
C {devices/lab_pin.sym} 380 -130 0 1 {name=l3 lab=vbn}
C {devices/lab_pin.sym} 380 -160 0 1 {name=l4 lab=VDC}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 -160 0 0 {name=MMB2
L=3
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 -160 0 0 {name=MMB3
L=3
W=2.2
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -190 0 1 {name=l9 lab=vbp}
C {devices/lab_pin.sym} 740 -160 0 0 {name=l10 lab=vbn}
C {devices/lab_pin.sym} 780 -130 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 780 -160 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 -160 0 0 {name=MMB4
L=3
W=2.2
nf=2
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -190 0 1 {name=l13 lab=VCTL}
C {devices/lab_pin.sym} 940 -160 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 980 -130 0 1 {name=l15 lab=vbp}
C {devices/lab_pin.sym} 980 -160 0 1 {name=l16 lab=VCTL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 -160 0 0 {name=MM2
L=0.5
W=17.6
nf=8
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -190 0 1 {name=l17 lab=VDC}
C {devices/lab_pin.sym} 1140 -160 0 0 {name=l18 lab=nb}
C {devices/lab_pin.sym} 1180 -130 0 1 {name=l19 lab=nb}
C {devices/lab_pin.sym} 1180 -160 0 1 {name=l20 lab=VDC}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1360 -160 0 0 {name=MM1
L=0.5
W=17.6
nf=8
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -190 0 1 {name=l21 lab=IN}
C {devices/lab_pin.sym} 1340 -160 0 0 {name=l22 lab=nb}
C {devices/lab_pin.sym} 1380 -130 0 1 {name=l23 lab=md}
C {devices/lab_pin.sym} 1380 -160 0 1 {name=l24 lab=VDC}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 40 0 0 {name=MM3
L=1
W=2.2
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 380 10 0 1 {name=l25 lab=nb}
C {devices/lab_pin.sym} 340 40 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 380 70 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 380 40 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 40 0 0 {name=MMD
L=1
W=2.2
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 580 10 0 1 {name=l29 lab=md}
C {devices/lab_pin.sym} 540 40 0 0 {name=l30 lab=md}
C {devices/lab_pin.sym} 580 70 0 1 {name=l31 lab=mk}
C {devices/lab_pin.sym} 580 40 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 40 0 0 {name=MMK
L=1
W=13.2
nf=4
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 780 10 0 1 {name=l33 lab=mk}
C {devices/lab_pin.sym} 740 40 0 0 {name=l34 lab=vbn}
C {devices/lab_pin.sym} 780 70 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 780 40 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 40 0 0 {name=MMM
L=1
W=2.2
nf=2
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 980 10 0 1 {name=l37 lab=out}
C {devices/lab_pin.sym} 940 40 0 0 {name=l38 lab=md}
C {devices/lab_pin.sym} 980 70 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 980 40 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 40 0 0 {name=MML
L=1
W=8.8
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 10 0 1 {name=l41 lab=VCTL}
C {devices/lab_pin.sym} 1140 40 0 0 {name=l42 lab=vbp}
C {devices/lab_pin.sym} 1180 70 0 1 {name=l43 lab=out}
C {devices/lab_pin.sym} 1180 40 0 1 {name=l44 lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 40 0 0 {name=MMC
L=2.5
W=1.2
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 10 0 1 {name=l45 lab=md}
C {devices/lab_pin.sym} 1340 40 0 0 {name=l46 lab=enb}
C {devices/lab_pin.sym} 1380 70 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1380 40 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 240 0 0 {name=MMH
L=1
W=2.08
nf=2
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 380 210 0 1 {name=l49 lab=VCTL}
C {devices/lab_pin.sym} 340 240 0 0 {name=l50 lab=EN}
C {devices/lab_pin.sym} 380 270 0 1 {name=l51 lab=out}
C {devices/lab_pin.sym} 380 240 0 1 {name=l52 lab=VCTL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 240 0 0 {name=MI0P
L=1
W=2.08
nf=2
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 580 210 0 1 {name=l53 lab=VCTL}
C {devices/lab_pin.sym} 540 240 0 0 {name=l54 lab=out}
C {devices/lab_pin.sym} 580 270 0 1 {name=l55 lab=x0}
C {devices/lab_pin.sym} 580 240 0 1 {name=l56 lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 240 0 0 {name=MI0N
L=0.5
W=4.4
nf=4
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 780 210 0 1 {name=l57 lab=x0}
C {devices/lab_pin.sym} 740 240 0 0 {name=l58 lab=out}
C {devices/lab_pin.sym} 780 270 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 780 240 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 240 0 0 {name=MI1P
L=0.5
W=4.4
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 980 210 0 1 {name=l61 lab=VCTL}
C {devices/lab_pin.sym} 940 240 0 0 {name=l62 lab=x0}
C {devices/lab_pin.sym} 980 270 0 1 {name=l63 lab=x1}
C {devices/lab_pin.sym} 980 240 0 1 {name=l64 lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 240 0 0 {name=MI1N
L=0.5
W=4.4
nf=4
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 210 0 1 {name=l65 lab=x1}
C {devices/lab_pin.sym} 1140 240 0 0 {name=l66 lab=x0}
C {devices/lab_pin.sym} 1180 270 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1180 240 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1360 240 0 0 {name=MGPA
L=0.5
W=8
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 210 0 1 {name=l69 lab=VCTL}
C {devices/lab_pin.sym} 1340 240 0 0 {name=l70 lab=x1}
C {devices/lab_pin.sym} 1380 270 0 1 {name=l71 lab=gp}
C {devices/lab_pin.sym} 1380 240 0 1 {name=l72 lab=VCTL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 440 0 0 {name=MGPB
L=0.5
W=8
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 380 410 0 1 {name=l73 lab=VCTL}
C {devices/lab_pin.sym} 340 440 0 0 {name=l74 lab=ed}
C {devices/lab_pin.sym} 380 470 0 1 {name=l75 lab=gp}
C {devices/lab_pin.sym} 380 440 0 1 {name=l76 lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 440 0 0 {name=MGNA
L=0.5
W=8
nf=4
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 580 410 0 1 {name=l77 lab=gp}
C {devices/lab_pin.sym} 540 440 0 0 {name=l78 lab=x1}
C {devices/lab_pin.sym} 580 470 0 1 {name=l79 lab=gq}
C {devices/lab_pin.sym} 580 440 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 440 0 0 {name=MGNB
L=0.5
W=8
nf=4
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 780 410 0 1 {name=l81 lab=gq}
C {devices/lab_pin.sym} 740 440 0 0 {name=l82 lab=ed}
C {devices/lab_pin.sym} 780 470 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 780 440 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 440 0 0 {name=MHPA
L=0.5
W=16
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 980 410 0 1 {name=l85 lab=VCTL}
C {devices/lab_pin.sym} 940 440 0 0 {name=l86 lab=edb}
C {devices/lab_pin.sym} 980 470 0 1 {name=l87 lab=hr}
C {devices/lab_pin.sym} 980 440 0 1 {name=l88 lab=VCTL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 440 0 0 {name=MHPB
L=0.5
W=16
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 410 0 1 {name=l89 lab=hr}
C {devices/lab_pin.sym} 1140 440 0 0 {name=l90 lab=x1}
C {devices/lab_pin.sym} 1180 470 0 1 {name=l91 lab=gn}
C {devices/lab_pin.sym} 1180 440 0 1 {name=l92 lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 440 0 0 {name=MHNA
L=0.5
W=4.4
nf=4
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 410 0 1 {name=l93 lab=gn}
C {devices/lab_pin.sym} 1340 440 0 0 {name=l94 lab=x1}
C {devices/lab_pin.sym} 1380 470 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1380 440 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 640 0 0 {name=MHNB
L=0.5
W=4.4
nf=4
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 380 610 0 1 {name=l97 lab=gn}
C {devices/lab_pin.sym} 340 640 0 0 {name=l98 lab=edb}
C {devices/lab_pin.sym} 380 670 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 380 640 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 640 0 0 {name=MDP
L=0.5
W=40
nf=8
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 580 610 0 1 {name=l101 lab=VDC}
C {devices/lab_pin.sym} 540 640 0 0 {name=l102 lab=gp}
C {devices/lab_pin.sym} 580 670 0 1 {name=l103 lab=G}
C {devices/lab_pin.sym} 580 640 0 1 {name=l104 lab=VDC}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 640 0 0 {name=MDN
L=0.5
W=10
nf=4
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 780 610 0 1 {name=l105 lab=G}
C {devices/lab_pin.sym} 740 640 0 0 {name=l106 lab=gn}
C {devices/lab_pin.sym} 780 670 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 780 640 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 640 0 0 {name=MPA
L=0.5
W=20
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 980 610 0 1 {name=l109 lab=CROSS}
C {devices/lab_pin.sym} 940 640 0 0 {name=l110 lab=IN}
C {devices/lab_pin.sym} 980 670 0 1 {name=l111 lab=pm}
C {devices/lab_pin.sym} 980 640 0 1 {name=l112 lab=VDC}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 640 0 0 {name=MPE
L=0.5
W=20
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 610 0 1 {name=l113 lab=pm}
C {devices/lab_pin.sym} 1140 640 0 0 {name=l114 lab=ed}
C {devices/lab_pin.sym} 1180 670 0 1 {name=l115 lab=G}
C {devices/lab_pin.sym} 1180 640 0 1 {name=l116 lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 640 0 0 {name=MNA
L=0.5
W=80
nf=8
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 610 0 1 {name=l117 lab=G}
C {devices/lab_pin.sym} 1340 640 0 0 {name=l118 lab=pg}
C {devices/lab_pin.sym} 1380 670 0 1 {name=l119 lab=CROSS}
C {devices/lab_pin.sym} 1380 640 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 840 0 0 {name=MRR
L=0.5
W=4.4
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 380 810 0 1 {name=l121 lab=IN}
C {devices/lab_pin.sym} 340 840 0 0 {name=l122 lab=ed}
C {devices/lab_pin.sym} 380 870 0 1 {name=l123 lab=pg}
C {devices/lab_pin.sym} 380 840 0 1 {name=l124 lab=VDC}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 840 0 0 {name=MNC
L=0.5
W=4.4
nf=4
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 580 810 0 1 {name=l125 lab=pg}
C {devices/lab_pin.sym} 540 840 0 0 {name=l126 lab=ed}
C {devices/lab_pin.sym} 580 870 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 580 840 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 760 840 0 0 {name=MBP
L=0.5
W=4.4
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 780 810 0 1 {name=l129 lab=VCTL}
C {devices/lab_pin.sym} 740 840 0 0 {name=l130 lab=EN}
C {devices/lab_pin.sym} 780 870 0 1 {name=l131 lab=enb}
C {devices/lab_pin.sym} 780 840 0 1 {name=l132 lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 840 0 0 {name=MBN
L=0.5
W=4.4
nf=4
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 980 810 0 1 {name=l133 lab=enb}
C {devices/lab_pin.sym} 940 840 0 0 {name=l134 lab=EN}
C {devices/lab_pin.sym} 980 870 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 980 840 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 840 0 0 {name=MSP
L=0.5
W=4.4
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 810 0 1 {name=l137 lab=VCTL}
C {devices/lab_pin.sym} 1140 840 0 0 {name=l138 lab=EN}
C {devices/lab_pin.sym} 1180 870 0 1 {name=l139 lab=edb}
C {devices/lab_pin.sym} 1180 840 0 1 {name=l140 lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 840 0 0 {name=MSN
L=20
W=1.04
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 810 0 1 {name=l141 lab=edb}
C {devices/lab_pin.sym} 1340 840 0 0 {name=l142 lab=EN}
C {devices/lab_pin.sym} 1380 870 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 1380 840 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 1040 0 0 {name=MSC
L=5
W=20
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 380 1010 0 1 {name=l145 lab=VCTL}
C {devices/lab_pin.sym} 340 1040 0 0 {name=l146 lab=edb}
C {devices/lab_pin.sym} 380 1070 0 1 {name=l147 lab=VCTL}
C {devices/lab_pin.sym} 380 1040 0 1 {name=l148 lab=VCTL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 1040 0 0 {name=MTP
L=0.5
W=4.4
nf=4
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 580 1010 0 1 {name=l149 lab=VCTL}
C {devices/lab_pin.sym} 540 1040 0 0 {name=l150 lab=edb}
C {devices/lab_pin.sym} 580 1070 0 1 {name=l151 lab=ed}
C {devices/lab_pin.sym} 580 1040 0 1 {name=l152 lab=VCTL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 1040 0 0 {name=MTN
L=0.5
W=4.4
nf=4
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 780 1010 0 1 {name=l153 lab=ed}
C {devices/lab_pin.sym} 740 1040 0 0 {name=l154 lab=edb}
C {devices/lab_pin.sym} 780 1070 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 780 1040 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 1040 0 0 {name=MSK
L=16.64
W=1.04
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 980 1010 0 1 {name=l157 lab=ed}
C {devices/lab_pin.sym} 940 1040 0 0 {name=l158 lab=VDC}
C {devices/lab_pin.sym} 980 1070 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 980 1040 0 1 {name=l160 lab=VSS}
