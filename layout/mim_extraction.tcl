# =============================================================================
# mim_extraction.tcl  The kit's MIM cell alone, extracted as signoff does
# =============================================================================

# The side of the square cell comes from MIM_SIDE, in um. Magic writes
# mim.ext and mim.spice into the working folder.
set side $env(MIM_SIDE)

crashbackups stop
drc off

if {[catch {
    # kit cell
    load mim_generated -silent
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cap w $side l $side

    # signoff extracts a flattened copy of the layout, so this one is
    # flattened too
    select top cell
    flatten mim
    load mim
    select top cell
    puts "mim cell: mim box [box values]"

    # capacitance only, as signoff extracts the core
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract no resistance
    extract do aliases
    extract all
    ext2spice -o mim.spice
} problem]} {
    puts "Error: $problem"
} else {
    puts "mim extraction finished."
}
quit -noprompt
