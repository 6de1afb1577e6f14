v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XF"
}
V {}
S {}
E {}
L 4 -70 -140 70 -140 {}
L 4 70 -140 70 20 {}
L 4 70 20 -70 20 {}
L 4 -70 20 -70 -140 {}
L 4 -90 -120 -70 -120 {}
L 4 -90 -20 -70 -20 {}
L 4 70 -120 90 -120 {}
L 4 70 -100 90 -100 {}
L 4 70 -80 90 -80 {}
L 4 70 -60 90 -60 {}
L 4 70 -40 90 -40 {}
L 4 70 -20 90 -20 {}
L 4 70 0 90 0 {}
B 5 -92.5 -122.5 -87.5 -117.5 {name=VCTL dir=inout}
B 5 -92.5 -22.5 -87.5 -17.5 {name=VSS dir=inout}
B 5 87.5 -122.5 92.5 -117.5 {name=VREF dir=out}
B 5 87.5 -102.5 92.5 -97.5 {name=REFOK dir=out}
B 5 87.5 -82.5 92.5 -77.5 {name=IBA1 dir=inout}
B 5 87.5 -62.5 92.5 -57.5 {name=IBA2 dir=inout}
B 5 87.5 -42.5 92.5 -37.5 {name=IBPOR dir=inout}
B 5 87.5 -22.5 92.5 -17.5 {name=IBMODE dir=inout}
B 5 87.5 -2.5 92.5 2.5 {name=IBSPARE dir=inout}
T {VCTL} -65 -127 0 0 0.2 0.2 {}
T {VSS} -65 -27 0 0 0.2 0.2 {}
T {VREF} 65 -127 0 1 0.2 0.2 {}
T {REFOK} 65 -107 0 1 0.2 0.2 {}
T {IBA1} 65 -87 0 1 0.2 0.2 {}
T {IBA2} 65 -67 0 1 0.2 0.2 {}
T {IBPOR} 65 -47 0 1 0.2 0.2 {}
T {IBMODE} 65 -27 0 1 0.2 0.2 {}
T {IBSPARE} 65 -7 0 1 0.2 0.2 {}
T {@symname} 0 -50 0 0 0.3 0.3 {hcenter=true}
T {@name} 70 -160 0 1 0.2 0.2 {}
