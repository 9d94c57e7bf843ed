* noise_rlc.spice : ideal parallel RLC for the noise bench's tank lines
* ============================================================================
* Written by hand. 1 kohm, 1.6 nH and 160 fF differential resonate at
* 9.95 GHz. tests/test_noise.py appends the kick source and the noise
* bench's own AC and noise control lines.

* ---------------------------------------------------------------------------
* Differential tank, centre tap grounded
* ---------------------------------------------------------------------------
rtank  outp   outn   1k
ctank  outp   outn   160f
l1     outp   tap    0.8n
l2     tap    outn   0.8n
vtap   tap    0      0

* ---------------------------------------------------------------------------
* Stand-in for the core's reference current
* ---------------------------------------------------------------------------
* The bench's lines switch IBIAS off and on again, so the case carries one.
* It feeds its own resistor and never reaches the tank.
ibias  0      spare  57u
rspare spare  0      1k
