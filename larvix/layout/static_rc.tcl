# Magic RC extraction of a flat cell, with resistance on the nets in $env(R_NETS) only
drc off
gds read flat.gds
load $env(CELL)
select top cell
port makeall
extract do local
extract all
extresist simplify off
extresist threshold 0
extresist tolerance 1e-6
foreach net $env(R_NETS) {
    extresist include $net
}
extresist all
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o $env(CELL).rc.spice
puts "STATIC_RC DONE"
quit -noprompt
