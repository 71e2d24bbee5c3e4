# =============================================================================
# antenna.tcl  Magic's antenna check on one drawn GDS
# =============================================================================

# The GDS and its top cell come from ANTENNA_GDS and ANTENNA_CELL. Magic
# writes its .ext files into the working folder.
set gds  $env(ANTENNA_GDS)
set cell $env(ANTENNA_CELL)

gds read $gds

# A missing top cell would be created empty by load and pass with nothing to
# check, so it stops the run here.
if {[lsearch -exact [cellname list allcells] $cell] < 0} {
    puts "Error: no cell $cell in $gds"
    quit -noprompt
}
load $cell
select top cell
puts "antenna cell: $cell box [box values]"

# The check reads no parasitics, and leaving them out saves a third of its
# time with the same report.
extract do local
extract no all
extract all
antennacheck debug
antennacheck
quit -noprompt
