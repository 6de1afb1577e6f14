v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XR"
}
V {}
S {}
E {}
L 4 -70 -140 70 -140 {}
L 4 70 -140 70 20 {}
L 4 70 20 -70 20 {}
L 4 -70 20 -70 -140 {}
L 4 -90 -120 -70 -120 {}
L 4 -90 -100 -70 -100 {}
L 4 -90 -80 -70 -80 {}
L 4 -90 -60 -70 -60 {}
L 4 -90 -40 -70 -40 {}
L 4 -90 -20 -70 -20 {}
L 4 70 -120 90 -120 {}
L 4 70 -100 90 -100 {}
L 4 70 -80 90 -80 {}
L 4 70 -60 90 -60 {}
B 5 -92.5 -122.5 -87.5 -117.5 {name=AC1 dir=inout}
B 5 -92.5 -102.5 -87.5 -97.5 {name=AC2 dir=inout}
B 5 87.5 -122.5 92.5 -117.5 {name=VDC dir=inout}
B 5 87.5 -102.5 92.5 -97.5 {name=VCTL dir=inout}
B 5 87.5 -62.5 92.5 -57.5 {name=VSS dir=inout}
B 5 -92.5 -82.5 -87.5 -77.5 {name=EN dir=in}
B 5 87.5 -82.5 92.5 -77.5 {name=RDY dir=out}
B 5 -92.5 -62.5 -87.5 -57.5 {name=MODE dir=in}
B 5 -92.5 -42.5 -87.5 -37.5 {name=x1 dir=inout}
B 5 -92.5 -22.5 -87.5 -17.5 {name=x2 dir=inout}
T {AC1} -65 -127 0 0 0.2 0.2 {}
T {AC2} -65 -107 0 0 0.2 0.2 {}
T {EN} -65 -87 0 0 0.2 0.2 {}
T {MODE} -65 -67 0 0 0.2 0.2 {}
T {x1} -65 -47 0 0 0.2 0.2 {}
T {x2} -65 -27 0 0 0.2 0.2 {}
T {VDC} 65 -127 0 1 0.2 0.2 {}
T {VCTL} 65 -107 0 1 0.2 0.2 {}
T {RDY} 65 -87 0 1 0.2 0.2 {}
T {VSS} 65 -67 0 1 0.2 0.2 {}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} 70 -160 0 1 0.2 0.2 {}
