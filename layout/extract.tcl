# Run in the folder of CELL.gds, with CELL set in the environment:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc extract.tcl
# Writes CELL.lvs.spice (devices only) and CELL.pex.spice (devices and coupling capacitance).

set cell $env(CELL)
crashbackups stop
drc off
gds read $cell.gds
if {[cellname list exists $cell] eq 0} {
    puts stderr "extract.tcl: no cell $cell in $cell.gds"
    exit 1
}
load $cell
select top cell
expand

extract no resistance
extract all
ext2spice hierarchy off
ext2spice subcircuit top on

ext2spice lvs
ext2spice -o $cell.lvs.spice

ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o $cell.pex.spice

quit -noprompt
