# Magic extraction of one flat cell for eggstack.extract.
# The caller sets gds, cell, mode (c or rc), ignore (nets left out of the resistance) and out.

crashbackups stop
drc off
locking disable

gds read $gds
if {[cellname list exists $cell] eq 0} {
    error "the cell $cell was not read from $gds"
}
load $cell
select top cell
expand

# extraction options
extract do local
extract do aliases
if {$mode eq "c"} {
    extract no resistance
}
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract all

# Resistance networks of the coil nets are left out: the inductor model holds
# the spiral's series resistance, and Magic would mesh it a second time.
if {$mode eq "rc"} {
    extresist simplify off
    extresist threshold 0
    extresist tolerance 1e-6
    foreach net $ignore {
        extresist ignore $net
    }
    extresist all
    ext2spice extresist on
}

ext2spice -o $out
puts "EXTRACTION FINISHED"
