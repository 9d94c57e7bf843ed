v {xschem version=3.4.7 file_version=1.2
* written by python3 -m chainsizer schematic from design/vco_sizes.json, not to be edited
}
G {}
K {}
V {}
S {}
E {}
T {vco_bias: varactor gate bias from IBIAS} -160 -360 0 0 0.5 0.5 {}
T {MN1 copies the reference into the PMOS mirror, whose output drives 5 rppd units of 800 kohm to VSS. Each tap is a multiple of 0.1 V at 0.125 uA and is bypassed for a pole near 12.5 kHz.} -160 -320 0 0 0.3 0.3 {}
C {iopin.sym} -140 -200 0 0 {name=p1 lab=IBIAS}
C {iopin.sym} -140 -170 0 0 {name=p2 lab=VG1}
C {iopin.sym} -140 -140 0 0 {name=p3 lab=VG2}
C {iopin.sym} -140 -110 0 0 {name=p4 lab=VG3}
C {iopin.sym} -140 -80 0 0 {name=p5 lab=VDD}
C {iopin.sym} -140 -50 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 0 0 0 {name=MN1
l=1u
w=0.67u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 100 -30 0 1 {name=l1 sig_type=std_logic lab=PG}
C {lab_pin.sym} 60 0 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 100 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 0 0 0 {name=MP1
l=1u
w=48u
ng=48
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 300 30 0 1 {name=l5 sig_type=std_logic lab=PG}
C {lab_pin.sym} 260 0 0 0 {name=l6 sig_type=std_logic lab=PG}
C {lab_pin.sym} 300 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=MP2
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 30 0 1 {name=l9 sig_type=std_logic lab=VG3}
C {lab_pin.sym} 460 0 0 0 {name=l10 sig_type=std_logic lab=PG}
C {lab_pin.sym} 500 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 80 240 0 0 {name=R1
w=0.5e-6
l=1556.65e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 80 210 0 0 {name=l13 sig_type=std_logic lab=VG1}
C {lab_pin.sym} 80 270 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 200 240 0 0 {name=R2
w=0.5e-6
l=1556.65e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 210 0 0 {name=l15 sig_type=std_logic lab=S2}
C {lab_pin.sym} 200 270 0 0 {name=l16 sig_type=std_logic lab=VG1}
C {sg13g2_pr/rppd.sym} 320 240 0 0 {name=R3
w=0.5e-6
l=1556.65e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 320 210 0 0 {name=l17 sig_type=std_logic lab=VG2}
C {lab_pin.sym} 320 270 0 0 {name=l18 sig_type=std_logic lab=S2}
C {sg13g2_pr/rppd.sym} 440 240 0 0 {name=R4
w=0.5e-6
l=1556.65e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 440 210 0 0 {name=l19 sig_type=std_logic lab=S4}
C {lab_pin.sym} 440 270 0 0 {name=l20 sig_type=std_logic lab=VG2}
C {sg13g2_pr/rppd.sym} 560 240 0 0 {name=R5
w=0.5e-6
l=1556.65e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 560 210 0 0 {name=l21 sig_type=std_logic lab=VG3}
C {lab_pin.sym} 560 270 0 0 {name=l22 sig_type=std_logic lab=S4}
C {sg13g2_pr/cap_cmim.sym} 80 440 0 0 {name=C1
model=cap_cmim
w=59.42e-6
l=59.42e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 80 410 0 0 {name=l23 sig_type=std_logic lab=VG1}
C {lab_pin.sym} 80 470 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 440 0 0 {name=C2
model=cap_cmim
w=59.42e-6
l=59.42e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 410 0 0 {name=l25 sig_type=std_logic lab=VG1}
C {lab_pin.sym} 200 470 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 440 0 0 {name=C3
model=cap_cmim
w=59.42e-6
l=59.42e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 320 410 0 0 {name=l27 sig_type=std_logic lab=VG1}
C {lab_pin.sym} 320 470 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 440 440 0 0 {name=C4
model=cap_cmim
w=59.42e-6
l=59.42e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 440 410 0 0 {name=l29 sig_type=std_logic lab=VG2}
C {lab_pin.sym} 440 470 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 560 440 0 0 {name=C5
model=cap_cmim
w=46.02e-6
l=46.02e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 560 410 0 0 {name=l31 sig_type=std_logic lab=VG3}
C {lab_pin.sym} 560 470 0 0 {name=l32 sig_type=std_logic lab=VSS}
