# Magic extraction of one drawn cell for the receiver's testbenches, capacitance only.
# Reads build/layout/$CELL.gds and writes build/extracted/$CELL.magic.spice, flat, with every
# coupling capacitance kept (cthresh 0). layout/extracted.py then merges its parallel devices.

set cell $::env(CELL)
set root [pwd]
file mkdir build/extracted
cd build/extracted

crashbackups stop
drc off
if {[catch {
    gds read $root/build/layout/$cell.gds
    if {[cellname list exists $cell] eq 0} { error "no cell $cell in the GDS" }
    load $cell
    select top cell
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $cell.magic.spice
} problem]} {
    puts "extract.tcl: $problem"
    exit 1
}
quit -noprompt
