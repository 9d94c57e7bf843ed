* noise_lone_source.spice : one noise current into 1 ohm
* ============================================================================
* Template of tests/test_crosscheck.py, which fills each field in at signs.

@OPTIONS@
@SOURCES@
rload n 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(n)
tran @STEP@ @STOP@
wrdata lone.txt v(n)
quit
.endc
.end
