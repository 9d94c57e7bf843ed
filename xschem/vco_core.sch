v {xschem version=3.4.7 file_version=1.2
* written by python3 -m chainsizer schematic from design/vco_sizes.json, not to be edited
}
G {}
K {}
V {}
S {}
E {}
T {vco_core: X-band cross-coupled LC VCO core} -160 -360 0 0 0.5 0.5 {}
T {The spiral's centre tap is on VDD. Each varactor gate is coupled to its tank node through cap_cmim and biased from its tap of vco_bias through rppd. The inductor3 instance carries its own format without m, because the model is the project's subcircuit.} -160 -320 0 0 0.3 0.3 {}
C {iopin.sym} -140 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -140 -170 0 0 {name=p2 lab=VSS}
C {iopin.sym} -140 -140 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -140 -110 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -140 -80 0 0 {name=p5 lab=VTUNE}
C {iopin.sym} -140 -50 0 0 {name=p6 lab=IBIAS}
C {sg13g2_pr/inductor3.sym} 80 0 0 0 {name=L1
format="@spiceprefix@name @pinlist @device w=@w s=@s d=@d nr_r=@nr_r"
device=inductor3
spiceprefix=X
w=10e-6
s=5e-6
d=190e-6
nr_r=2
}
C {lab_pin.sym} 80 -30 0 0 {name=l1 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 40 0 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 30 0 0 {name=l3 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 110 30 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {vco_pair.sym} 400 0 0 0 {name=xpair
}
C {lab_pin.sym} 320 0 0 0 {name=l5 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 320 20 0 0 {name=l6 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 480 0 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 480 20 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {vco_tail.sym} 400 160 0 0 {name=xtail
}
C {lab_pin.sym} 480 160 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 320 160 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 480 180 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {vco_bias.sym} 400 320 0 0 {name=xbias
}
C {lab_pin.sym} 320 320 0 0 {name=l12 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 320 340 0 0 {name=l13 sig_type=std_logic lab=VG1}
C {lab_pin.sym} 320 360 0 0 {name=l14 sig_type=std_logic lab=VG2}
C {lab_pin.sym} 320 380 0 0 {name=l15 sig_type=std_logic lab=VG3}
C {lab_pin.sym} 480 320 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 340 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 80 200 0 0 {name=CF
model=cap_cmim
w=2.17e-6
l=2.17e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 80 170 0 0 {name=l18 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 80 230 0 0 {name=l19 sig_type=std_logic lab=OUTN}
C {vco_varactor.sym} 800 0 0 0 {name=xvar1p
}
C {lab_pin.sym} 720 0 0 0 {name=l20 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 720 20 0 0 {name=l21 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 880 0 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 20 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CC1P
model=cap_cmim
w=18.31e-6
l=18.31e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1000 -30 0 0 {name=l24 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 1000 30 0 0 {name=l25 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/rppd.sym} 1080 0 0 0 {name=RG1P
w=0.5e-6
l=14.32e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1080 -30 0 0 {name=l26 sig_type=std_logic lab=G1P}
C {lab_pin.sym} 1080 30 0 0 {name=l27 sig_type=std_logic lab=VG1}
C {vco_varactor.sym} 800 320 0 0 {name=xvar1n
}
C {lab_pin.sym} 720 320 0 0 {name=l28 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 720 340 0 0 {name=l29 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 880 320 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 340 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 320 0 0 {name=CC1N
model=cap_cmim
w=18.31e-6
l=18.31e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1000 290 0 0 {name=l32 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 1000 350 0 0 {name=l33 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/rppd.sym} 1080 320 0 0 {name=RG1N
w=0.5e-6
l=14.32e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1080 290 0 0 {name=l34 sig_type=std_logic lab=G1N}
C {lab_pin.sym} 1080 350 0 0 {name=l35 sig_type=std_logic lab=VG1}
C {vco_varactor.sym} 1200 0 0 0 {name=xvar2p
}
C {lab_pin.sym} 1120 0 0 0 {name=l36 sig_type=std_logic lab=G2P}
C {lab_pin.sym} 1120 20 0 0 {name=l37 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1280 0 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 20 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CC2P
model=cap_cmim
w=17.93e-6
l=17.93e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1400 -30 0 0 {name=l40 sig_type=std_logic lab=G2P}
C {lab_pin.sym} 1400 30 0 0 {name=l41 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/rppd.sym} 1480 0 0 0 {name=RG2P
w=0.5e-6
l=14.32e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1480 -30 0 0 {name=l42 sig_type=std_logic lab=G2P}
C {lab_pin.sym} 1480 30 0 0 {name=l43 sig_type=std_logic lab=VG2}
C {vco_varactor.sym} 1200 320 0 0 {name=xvar2n
}
C {lab_pin.sym} 1120 320 0 0 {name=l44 sig_type=std_logic lab=G2N}
C {lab_pin.sym} 1120 340 0 0 {name=l45 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1280 320 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 340 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 320 0 0 {name=CC2N
model=cap_cmim
w=17.93e-6
l=17.93e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1400 290 0 0 {name=l48 sig_type=std_logic lab=G2N}
C {lab_pin.sym} 1400 350 0 0 {name=l49 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/rppd.sym} 1480 320 0 0 {name=RG2N
w=0.5e-6
l=14.32e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1480 290 0 0 {name=l50 sig_type=std_logic lab=G2N}
C {lab_pin.sym} 1480 350 0 0 {name=l51 sig_type=std_logic lab=VG2}
C {vco_varactor.sym} 1600 0 0 0 {name=xvar3p
}
C {lab_pin.sym} 1520 0 0 0 {name=l52 sig_type=std_logic lab=G3P}
C {lab_pin.sym} 1520 20 0 0 {name=l53 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1680 0 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 20 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=CC3P
model=cap_cmim
w=16.42e-6
l=16.42e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1800 -30 0 0 {name=l56 sig_type=std_logic lab=G3P}
C {lab_pin.sym} 1800 30 0 0 {name=l57 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/rppd.sym} 1880 0 0 0 {name=RG3P
w=0.5e-6
l=14.32e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1880 -30 0 0 {name=l58 sig_type=std_logic lab=G3P}
C {lab_pin.sym} 1880 30 0 0 {name=l59 sig_type=std_logic lab=VG3}
C {vco_varactor.sym} 1600 320 0 0 {name=xvar3n
}
C {lab_pin.sym} 1520 320 0 0 {name=l60 sig_type=std_logic lab=G3N}
C {lab_pin.sym} 1520 340 0 0 {name=l61 sig_type=std_logic lab=VTUNE}
C {lab_pin.sym} 1680 320 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1680 340 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 320 0 0 {name=CC3N
model=cap_cmim
w=16.42e-6
l=16.42e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1800 290 0 0 {name=l64 sig_type=std_logic lab=G3N}
C {lab_pin.sym} 1800 350 0 0 {name=l65 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/rppd.sym} 1880 320 0 0 {name=RG3N
w=0.5e-6
l=14.32e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1880 290 0 0 {name=l66 sig_type=std_logic lab=G3N}
C {lab_pin.sym} 1880 350 0 0 {name=l67 sig_type=std_logic lab=VG3}
