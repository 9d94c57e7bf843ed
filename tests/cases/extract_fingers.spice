* extract_fingers.spice : hand-written netlist in the form of Magic's resistance extraction
* Four fingers of one device (one of them reversed) and two single fingers of other widths.
.subckt fingers_flat OUTP OUTN TAIL VSS
X0 OUTP.t0 OUTN.t0 TAIL.t0 VSS.t0 sg13_lv_nmos ad=0.8p pd=4.6u as=0.8p ps=4.6u w=4.25u l=0.13u
X1 TAIL.t1 OUTN.t1 OUTP.t0 VSS.t1 sg13_lv_nmos ad=0.8p pd=4.6u as=0.8p ps=4.6u w=4.25u l=0.13u
X2 OUTP.t1 OUTN.t1 TAIL.t1 VSS.t1 sg13_lv_nmos ad=0.8p pd=4.6u as=0.8p ps=4.6u w=4.25u l=0.13u
X3 OUTP.t1 OUTN.t2 TAIL.t2 VSS.t2 sg13_lv_nmos ad=0.8p pd=4.6u as=0.8p ps=4.6u
+ w=4.25u l=0.13u
X4 OUTN.t3 OUTP.t2 TAIL.t2 VSS.t2 sg13_lv_nmos w=2u l=0.13u
X5 OUTN.t3 OUTP.t2 TAIL.t3 VSS.t3 sg13_lv_nmos w=3u l=0.13u
R0 OUTP OUTP.t0 2.0
R1 OUTP OUTP.t1 3.0
R2 OUTP.t0 OUTP.t1 0.5
R3 OUTP OUTP.t2 4.0
R4 OUTN.t0 OUTN.n0 16
R5 OUTN.t1 OUTN.n0 16
R6 OUTN.t2 OUTN.n0 16
R7 OUTN OUTN.n0 0.1
R8 OUTN OUTN.t3 1.0
R9 TAIL TAIL.t0 6
R10 TAIL TAIL.t1 6
R11 TAIL TAIL.t2 6
R12 TAIL TAIL.t3 6
R13 VSS VSS.t0 20
R14 VSS VSS.t1 20
R15 VSS VSS.t2 20
R16 VSS VSS.t3 20
C0 OUTP VSS 1.5f
C1 OUTN VSS 1.25f
C2 OUTN.n0 VSS 0.25f
C3 OUTP OUTN 0.5f $ **FLOATING
.ends
