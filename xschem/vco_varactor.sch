v {xschem version=3.4.7 file_version=1.2
* written by python3 -m chainsizer schematic from design/vco_sizes.json, not to be edited
}
G {}
K {}
V {}
S {}
E {}
T {vco_varactor: inversion-mode varactor half} -160 -360 0 0 0.5 0.5 {}
T {VG is the gate, AC-coupled to the tank in the core. The n-well is held at VDD, so the device never enters accumulation and the capacitance is monotonic in VTUNE.} -160 -320 0 0 0.3 0.3 {}
C {iopin.sym} -140 -200 0 0 {name=p1 lab=VG}
C {iopin.sym} -140 -170 0 0 {name=p2 lab=VTUNE}
C {iopin.sym} -140 -140 0 0 {name=p3 lab=VDD}
C {iopin.sym} -140 -110 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 0 0 0 {name=M1
l=0.3u
w=17.55u
ng=9
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 100 30 0 1 {name=l1 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 60 0 0 0 {name=l2 sig_type=std_logic lab=VG}
C {lab_pin.sym} 100 -30 0 1 {name=l3 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 100 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
