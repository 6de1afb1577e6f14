v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XC"
}
V {}
S {}
E {}
L 4 -70 -100 70 -100 {}
L 4 70 -100 70 20 {}
L 4 70 20 -70 20 {}
L 4 -70 20 -70 -100 {}
L 4 -90 -80 -70 -80 {}
L 4 -90 -60 -70 -60 {}
L 4 -90 -40 -70 -40 {}
L 4 -90 -20 -70 -20 {}
L 4 70 -80 90 -80 {}
L 4 70 -60 90 -60 {}
L 4 70 -40 90 -40 {}
L 4 70 -20 90 -20 {}
B 5 -92.5 -82.5 -87.5 -77.5 {name=AC1 dir=inout}
B 5 -92.5 -62.5 -87.5 -57.5 {name=AC2 dir=inout}
B 5 87.5 -82.5 92.5 -77.5 {name=VDC dir=inout}
B 5 87.5 -62.5 92.5 -57.5 {name=VCTL dir=inout}
B 5 87.5 -22.5 92.5 -17.5 {name=VSS dir=inout}
B 5 -92.5 -42.5 -87.5 -37.5 {name=EN dir=in}
B 5 87.5 -42.5 92.5 -37.5 {name=RDY dir=out}
B 5 -92.5 -22.5 -87.5 -17.5 {name=MODE dir=in}
T {AC1} -65 -87 0 0 0.2 0.2 {}
T {AC2} -65 -67 0 0 0.2 0.2 {}
T {EN} -65 -47 0 0 0.2 0.2 {}
T {MODE} -65 -27 0 0 0.2 0.2 {}
T {VDC} 65 -87 0 1 0.2 0.2 {}
T {VCTL} 65 -67 0 1 0.2 0.2 {}
T {RDY} 65 -47 0 1 0.2 0.2 {}
T {VSS} 65 -27 0 1 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 70 -120 0 1 0.2 0.2 {}
