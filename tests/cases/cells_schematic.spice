* core cells as signoff sim writes them for a schematic run, shortened
* vco_core
.subckt vco_pair OUTP OUTN TAIL VSS
XM1 OUTP OUTN TAIL VSS sg13_lv_nmos w=30u l=0.13u ng=8 m=1
XM2 OUTN OUTP TAIL VSS sg13_lv_nmos w=30u l=0.13u ng=8 m=1
.ends vco_pair

.subckt vco_core VDD VSS OUTP OUTN VTUNE IBIAS
XL1 OUTP VDD OUTN VSS inductor3 w=10e-6 s=5e-6 d=190e-6 nr_r=2
xpair OUTP OUTN TAIL VSS vco_pair
XCF OUTP OUTN cap_cmim w=2.88e-6 l=2.88e-6 m=1
XCC1P G1P OUTP cap_cmim w=16.5e-6 l=16.5e-6 m=1
XRG1P G1P VG1 VSS rppd w=0.5e-6 l=14.32e-6 m=1 b=0
.ends vco_core

.subckt decoy A B
R1 A B 10
C1 A B 1f
.ends decoy
