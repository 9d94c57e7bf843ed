# ============================================================================
# magic_rc.tcl : flat R and C extraction of one GDS cell
# ============================================================================

set gds       $env(PEX_GDS)
set top       $env(PEX_TOP)
set work      $env(PEX_WORK)
set spice     $env(PEX_SPICE)
set tolerance $env(PEX_TOLERANCE)

# ----------------------------------------------------------------------------
# Read and flatten
# ----------------------------------------------------------------------------
# KLayout PCells keep their layers only when read as read-only cells. Only
# the top cell's labels are kept in the flat copy, because six varactors each
# label their own VG and Magic would give one name to six nets.

gds readonly true
gds read $gds
load $top
flatten -dotoplabels ${top}_flat
load ${top}_flat
select top cell

# ----------------------------------------------------------------------------
# Extract
# ----------------------------------------------------------------------------

extract path $work
extract all
ext2sim labels on
ext2sim
extresist tolerance $tolerance
extresist all

# ext2spice lvs turns hierarchy on, which in some Magic versions moves a net's
# capacitance to substrate onto other nets, so it is turned off again.
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o $spice

puts stdout "PEX DONE"
quit -noprompt
