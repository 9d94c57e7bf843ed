* tank_split.spice : hand-written vco_core with known split parasitics
* OUTP: own 20 + 5 + 2 x 3 (OUTN) + 2 x 0.25 (G1N) = 31.5 fF, 4 fF to G1P, 2 fF to G2P.
* G1P: 6 + 3 + 1 (G2P) + 0.5 (OUTN) = 10.5 fF. G2P: 1 (G1P) + 2 = 3 fF.
* OUTN: own 10 + 2 x 3 + 2 x 0.5 (G1P) = 17 fF, 4 fF to G1N, none to G2N.
* G1N: 5 + 0.25 (OUTP) = 5.25 fF. G2N: none.
.subckt vco_core VDD VSS OUTP OUTN VTUNE IBIAS
XC1 G1P__t1 OUTP cap_cmim w=20u l=20u
XC2 G2P OUTP__n1 cap_cmim w=20u l=20u
XC3 G1N OUTN cap_cmim w=20u l=20u
XC4 G2N__t1 OUTN cap_cmim w=20u l=20u
XM1 VTUNE G1P VTUNE VDD sg13_lv_pmos w=10u l=0.3u ng=5
XM2 VTUNE G2P VTUNE VDD sg13_lv_pmos w=10u l=0.3u ng=5
XM3 VTUNE G1N VTUNE VDD sg13_lv_pmos w=10u l=0.3u ng=5
XM4 VTUNE G2N VTUNE VDD sg13_lv_pmos w=10u l=0.3u ng=5
R1 OUTP OUTP__n1 0.2
R2 OUTN OUTN__n1 0.2
R3 G1P G1P__t1 0.1
R4 G2N G2N__t1 0.1
C1 OUTP VSS 20f
C2 OUTP__n1 TAIL 5f
C3 OUTP OUTN 3f
C4 OUTP G1P 4f
C5 OUTP__n1 G2P 2f
C6 OUTP OUTP__n1 7f
C7 OUTP G1N 0.25f
C8 G1P VSS 6f
C9 G1P__t1 VDD 3f
C10 G1P G2P 1f
C11 G2P VTUNE 2f
C12 G1P OUTN 0.5f
C13 G1P G1P__t1 9f
C14 OUTN__n1 VSS 10f
C15 OUTN G1N 4f
C16 G1N VSS 5f
.ends vco_core
