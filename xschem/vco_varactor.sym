v {xschem version=3.4.7 file_version=1.2
* written by python3 -m chainsizer schematic from design/vco_sizes.json, not to be edited
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 40 -60 40 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VG dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=VTUNE dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=VDD dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=VSS dir=inout}
L 7 -80 0 -60 0 {}
T {VG} -55 -6 0 0 0.2 0.2 {}
L 7 -80 20 -60 20 {}
T {VTUNE} -55 14 0 0 0.2 0.2 {}
L 7 80 0 60 0 {}
T {VDD} 55 -6 0 1 0.2 0.2 {}
L 7 80 20 60 20 {}
T {VSS} 55 14 0 1 0.2 0.2 {}
T {@symname} -60 45 0 0 0.25 0.25 {}
T {@name} -60 -38 0 0 0.25 0.25 {}
