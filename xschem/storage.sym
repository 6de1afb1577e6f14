v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XS"
}
V {}
S {}
E {}
L 4 0 -60 0 -5 {}
L 4 0 5 0 60 {}
L 4 -20 -5 20 -5 {}
L 4 -20 5 20 5 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDC dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VMID dir=inout}
T {VDC} 5 -55 0 0 0.2 0.2 {}
T {VMID} 5 42 0 0 0.2 0.2 {}
T {@symname} 25 -10 0 0 0.3 0.3 {}
T {@name} 25 10 0 0 0.2 0.2 {}
