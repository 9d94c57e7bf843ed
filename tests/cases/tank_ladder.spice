* tank_ladder.spice : hand-written vco_core with known tank networks
* OUTP: 0.2 ohm to a piece with 50 fF, 0.3 ohm on to a 10 um cap_cmim.
* OUTN: the same with 0.4 ohm and 0.6 ohm. 5 fF between the roots, 10 fF from OUTP to VTUNE.
.subckt vco_core VDD VSS OUTP OUTN VTUNE IBIAS
XR1 IBIAS VSS VSS rppd w=0.5u l=20u b=0
XC1 OUTP__t1 VSS cap_cmim w=10u l=10u
XC2 OUTN__t1 VSS cap_cmim w=10u l=10u
R1 OUTP OUTP__n1 0.2
R2 OUTP__n1 OUTP__t1 0.3
R3 OUTN OUTN__n1 0.4
R4 OUTN__n1 OUTN__t1 0.6
C1 OUTP__n1 VSS 50f
C2 OUTN__n1 VSS 50f
C3 OUTP OUTN 5f
C4 OUTP VTUNE 10f
.ends vco_core
