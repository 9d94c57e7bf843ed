* extract_double.spice : hand-written netlist in the form of Magic's resistance extraction
* Goes with extract_double.ext and extract_double.res.ext. OUTP keeps its root, a_1_1 lost it,
* and a_9_9 is the body of the rppd between a_1_1 and VG1.
.subckt double_flat OUTP TAIL VDD VG1 VSS
X0 OUTP.t0 TAIL TAIL VSS sg13_lv_nmos w=1u l=0.13u
X1 a_1_1.t1 VG1 VSS rppd w=0.5u l=10u
X2 VDD a_1_1.t0 TAIL VSS sg13_lv_nmos w=2u l=0.13u
R0 OUTP OUTP.n0 0.1
R1 OUTP.n0 OUTP.t0 0.1
R2 a_1_1.t0 a_1_1.t1 30
C0 OUTP VSS 2.1f
C1 OUTP.n0 VSS 0.2f
C2 OUTP.t0 VSS 0.3f
C3 OUTP TAIL 0.6f
C4 a_1_1.t0 VSS 0.15f
C5 a_1_1.t1 VSS 0.05f
C6 a_9_9# VSS 1.0f $ **FLOATING
C7 a_9_9# TAIL 0.08f $ **FLOATING
C8 TAIL VSS 1f
C9 VDD VSS 1f
C10 VG1 VSS 1f
.ends
