* core cells as signoff sim writes them for an extracted run, shortened
* vco_core, extracted by the project
.subckt vco_core VDD VSS OUTP OUTN VTUNE IBIAS
XM5 OUTP__t0 OUTN__t8 TAIL__t1 VSS__t16 sg13_lv_nmos w=30u l=0.13u ng=8
XM6 OUTN__t4 OUTP__t8 TAIL__t1 VSS__t16 sg13_lv_nmos w=30u l=0.13u ng=8
R1 OUTP__t0 OUTP 0.012
C1 OUTP VSS 1.5e-15
+ 
XL1 OUTP VDD OUTN VSS inductor3 w=10e-6 s=5e-6 d=190e-6 nr_r=2
.ends
