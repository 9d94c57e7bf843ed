* noise_transient.spice : VCO core transient with noise currents sized from .noise
* ============================================================================
* Template of python3 -m chainsizer.crosscheck, which fills each field in at
* signs with the corner's models, the netlists, the noise sources and the
* timing of the run. The bench is the startup testbench's.
* The default reltol of 1e-3 leaves a numerical phase wander near -104 dBc/Hz
* at 1 MHz, so it is tightened to 1e-4.

@MODELS@
.temp @TEMP@
.param vdd=@VDD@ tune=@TUNE@ @PARAMS@
.include @INDUCTOR@
.include @CORE@
.option reltol=1e-4

xdut VDD 0 OUTP OUTN VTUNE IBIAS vco_core
VSUPPLY VDD 0 {vdd}
VTUNE VTUNE 0 {tune*vdd}
IBIAS VDD IBIAS @REFERENCE@
CLP OUTP 0 @LOAD@
CLN OUTN 0 @LOAD@
IKICK OUTP OUTN pulse(0 20u 0.1n 10p 10p 100p 1)

* noise currents
@SOURCES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran @STEP@ @STOP@
let vdiff = v(outp) - v(outn)
wrdata vdiff.txt vdiff
quit
.endc
.end
