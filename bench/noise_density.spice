* noise_density.spice : noise densities of the VCO core at its operating point
* ============================================================================
* Template of python3 -m chainsizer.crosscheck, which fills each field in at
* signs with the corner's models, the netlists and the values of the run.
* The bench is the startup testbench's, with an AC value on the kick for the
* tank's noise and a probe current on the top tap for the bias mirror's.

@MODELS@
.temp @TEMP@
.param vdd=@VDD@ tune=@TUNE@ @PARAMS@
.include @INDUCTOR@
.include @CORE@

xdut VDD 0 OUTP OUTN VTUNE IBIAS vco_core
VSUPPLY VDD 0 {vdd}
VTUNE VTUNE 0 {tune*vdd}
IBIAS VDD IBIAS @REFERENCE@
CLP OUTP 0 @LOAD@
CLN OUTN 0 @LOAD@
IKICK OUTP OUTN dc 0 ac 1 pulse(0 20u 0.1n 10p 10p 100p 1)
IPROBE 0 @TAP@ dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print @OPERATING@ > operating.txt

* tank current noise between the outputs, referred to the kick
noise v(outp,outn) ikick lin @POINTS@ @LOW@ @HIGH@
setplot noise1
wrdata tank.txt inoise_spectrum onoise_spectrum

* every device's share of the top tap's noise at the offset
alter ikick acmag=0
alter iprobe acmag=1
noise v(@TAP@) iprobe lin 1 @OFFSET@ @OFFSET@ 1
setplot noise3
print all > tap.txt
quit
.endc
.end
