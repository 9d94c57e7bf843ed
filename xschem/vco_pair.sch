v {xschem version=3.4.7 file_version=1.2
* written by python3 -m chainsizer schematic from design/vco_sizes.json, not to be edited
}
G {}
K {}
V {}
S {}
E {}
T {vco_pair: NMOS cross-coupled pair} -160 -360 0 0 0.5 0.5 {}
T {Dummies MD1 and MD2 sit at the ends of the common-centroid row, shorted to TAIL.} -160 -320 0 0 0.3 0.3 {}
C {iopin.sym} -140 -200 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -140 -170 0 0 {name=p2 lab=OUTN}
C {iopin.sym} -140 -140 0 0 {name=p3 lab=TAIL}
C {iopin.sym} -140 -110 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 0 0 0 {name=M1
l=0.13u
w=28.8u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 -30 0 1 {name=l1 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 60 0 0 0 {name=l2 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 100 30 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 100 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 0 0 0 {name=M2
l=0.13u
w=28.8u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 300 -30 0 1 {name=l5 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 260 0 0 0 {name=l6 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 300 30 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 300 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 160 0 0 {name=MD1
l=0.13u
w=3.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 130 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 60 160 0 0 {name=l10 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 100 190 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 100 160 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 160 0 0 {name=MD2
l=0.13u
w=3.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 300 130 0 1 {name=l13 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 260 160 0 0 {name=l14 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 300 190 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 300 160 0 1 {name=l16 sig_type=std_logic lab=VSS}
