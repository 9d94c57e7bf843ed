v {xschem version=3.4.7 file_version=1.2
* written by python3 -m chainsizer schematic from design/vco_sizes.json, not to be edited
}
G {}
K {}
V {}
S {}
E {}
T {vco_bias: varactor gate bias from IBIAS} -160 -360 0 0 0.5 0.5 {}
T {MN1 copies the reference into the PMOS mirror, whose output drives 19 rppd units of 320 kohm to VSS. Each tap is a multiple of 0.04 V at 0.125 uA and is bypassed for a pole near 12.5 kHz.} -160 -320 0 0 0.3 0.3 {}
C {iopin.sym} -140 -200 0 0 {name=p1 lab=IBIAS}
C {iopin.sym} -140 -170 0 0 {name=p2 lab=VG1}
C {iopin.sym} -140 -140 0 0 {name=p3 lab=VG2}
C {iopin.sym} -140 -110 0 0 {name=p4 lab=VG3}
C {iopin.sym} -140 -80 0 0 {name=p5 lab=VDD}
C {iopin.sym} -140 -50 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 0 0 0 {name=MN1
l=1u
w=0.66u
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
l=622.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 80 210 0 0 {name=l13 sig_type=std_logic lab=S1}
C {lab_pin.sym} 80 270 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 200 240 0 0 {name=R2
w=0.5e-6
l=622.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 210 0 0 {name=l15 sig_type=std_logic lab=S2}
C {lab_pin.sym} 200 270 0 0 {name=l16 sig_type=std_logic lab=S1}
C {sg13g2_pr/rppd.sym} 320 240 0 0 {name=R3
w=0.5e-6
l=622.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 320 210 0 0 {name=l17 sig_type=std_logic lab=S3}
C {lab_pin.sym} 320 270 0 0 {name=l18 sig_type=std_logic lab=S2}
C {sg13g2_pr/rppd.sym} 440 240 0 0 {name=R4
w=0.5e-6
l=622.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 440 210 0 0 {name=l19 sig_type=std_logic lab=S4}
C {lab_pin.sym} 440 270 0 0 {name=l20 sig_type=std_logic lab=S3}
C {sg13g2_pr/rppd.sym} 560 240 0 0 {name=R5
w=0.5e-6
l=622.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 560 210 0 0 {name=l21 sig_type=std_logic lab=S5}
C {lab_pin.sym} 560 270 0 0 {name=l22 sig_type=std_logic lab=S4}
C {sg13g2_pr/rppd.sym} 680 240 0 0 {name=R6
w=0.5e-6
l=622.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 680 210 0 0 {name=l23 sig_type=std_logic lab=S6}
C {lab_pin.sym} 680 270 0 0 {name=l24 sig_type=std_logic lab=S5}
C {sg13g2_pr/rppd.sym} 800 240 0 0 {name=R7
w=0.5e-6
l=622.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 210 0 0 {name=l25 sig_type=std_logic lab=S7}
C {lab_pin.sym} 800 270 0 0 {name=l26 sig_type=std_logic lab=S6}
C {sg13g2_pr/rppd.sym} 920 240 0 0 {name=R8
w=0.5e-6
l=622.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 920 210 0 0 {name=l27 sig_type=std_logic lab=S8}
C {lab_pin.sym} 920 270 0 0 {name=l28 sig_type=std_logic lab=S7}
C {sg13g2_pr/rppd.sym} 1040 240 0 0 {name=R9
w=0.5e-6
l=622.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1040 210 0 0 {name=l29 sig_type=std_logic lab=S9}
C {lab_pin.sym} 1040 270 0 0 {name=l30 sig_type=std_logic lab=S8}
C {sg13g2_pr/rppd.sym} 1160 240 0 0 {name=R10
w=0.5e-6
l=622.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1160 210 0 0 {name=l31 sig_type=std_logic lab=S10}
C {lab_pin.sym} 1160 270 0 0 {name=l32 sig_type=std_logic lab=S9}
C {sg13g2_pr/rppd.sym} 1280 240 0 0 {name=R11
w=0.5e-6
l=622.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1280 210 0 0 {name=l33 sig_type=std_logic lab=VG1}
C {lab_pin.sym} 1280 270 0 0 {name=l34 sig_type=std_logic lab=S10}
C {sg13g2_pr/rppd.sym} 1400 240 0 0 {name=R12
w=0.5e-6
l=622.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 210 0 0 {name=l35 sig_type=std_logic lab=S12}
C {lab_pin.sym} 1400 270 0 0 {name=l36 sig_type=std_logic lab=VG1}
C {sg13g2_pr/rppd.sym} 1520 240 0 0 {name=R13
w=0.5e-6
l=622.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1520 210 0 0 {name=l37 sig_type=std_logic lab=S13}
C {lab_pin.sym} 1520 270 0 0 {name=l38 sig_type=std_logic lab=S12}
C {sg13g2_pr/rppd.sym} 1640 240 0 0 {name=R14
w=0.5e-6
l=622.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1640 210 0 0 {name=l39 sig_type=std_logic lab=S14}
C {lab_pin.sym} 1640 270 0 0 {name=l40 sig_type=std_logic lab=S13}
C {sg13g2_pr/rppd.sym} 1760 240 0 0 {name=R15
w=0.5e-6
l=622.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1760 210 0 0 {name=l41 sig_type=std_logic lab=VG2}
C {lab_pin.sym} 1760 270 0 0 {name=l42 sig_type=std_logic lab=S14}
C {sg13g2_pr/rppd.sym} 1880 240 0 0 {name=R16
w=0.5e-6
l=622.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1880 210 0 0 {name=l43 sig_type=std_logic lab=S16}
C {lab_pin.sym} 1880 270 0 0 {name=l44 sig_type=std_logic lab=VG2}
C {sg13g2_pr/rppd.sym} 2000 240 0 0 {name=R17
w=0.5e-6
l=622.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2000 210 0 0 {name=l45 sig_type=std_logic lab=S17}
C {lab_pin.sym} 2000 270 0 0 {name=l46 sig_type=std_logic lab=S16}
C {sg13g2_pr/rppd.sym} 2120 240 0 0 {name=R18
w=0.5e-6
l=622.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2120 210 0 0 {name=l47 sig_type=std_logic lab=S18}
C {lab_pin.sym} 2120 270 0 0 {name=l48 sig_type=std_logic lab=S17}
C {sg13g2_pr/rppd.sym} 2240 240 0 0 {name=R19
w=0.5e-6
l=622.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2240 210 0 0 {name=l49 sig_type=std_logic lab=VG3}
C {lab_pin.sym} 2240 270 0 0 {name=l50 sig_type=std_logic lab=S18}
C {sg13g2_pr/cap_cmim.sym} 80 440 0 0 {name=C1
model=cap_cmim
w=49.06e-6
l=49.06e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 80 410 0 0 {name=l51 sig_type=std_logic lab=VG1}
C {lab_pin.sym} 80 470 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 440 0 0 {name=C2
model=cap_cmim
w=42e-6
l=42e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 410 0 0 {name=l53 sig_type=std_logic lab=VG2}
C {lab_pin.sym} 200 470 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 320 440 0 0 {name=C3
model=cap_cmim
w=37.32e-6
l=37.32e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 320 410 0 0 {name=l55 sig_type=std_logic lab=VG3}
C {lab_pin.sym} 320 470 0 0 {name=l56 sig_type=std_logic lab=VSS}
