* noise_ideal_oscillator.spice : van der Pol LC oscillator with one noise current
* ============================================================================
* Template of tests/test_crosscheck.py, which fills each field in at signs.
* A 1 pF, 25.33 nH tank with Q = 5 at 1 GHz and a cubic negative
* conductance of twice the tank's loss that settles at 0.5 V peak.

l1    p 0 25.330296n
c1    p 0 1p
r1    p 0 795.77472
bneg  p 0 i = -2.5132741m*v(p) + 6.7020643m*v(p)*v(p)*v(p)
ikick p 0 pulse(0 1m 0 10p 10p 100p 1)
@SOURCES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(p)
tran 50p @STOP@
let vdiff = v(p)
wrdata vdiff.txt vdiff
quit
.endc
.end
