# ------------------------------------------------------------------------------
# extract.tcl  capacitance extraction of line A or line B with merged fingers
# ------------------------------------------------------------------------------
# Run by make layout after trops_line_a.tcl, once for each line, in a fresh
# Magic that reads the line's GDS; the environment variable LINE names it
# (trops_line_a or trops_line_b). Extracting in the drawing session itself
# loses the resistors, whose generated cells then carry no device.
#
# The fingers of each device are merged into one instance that keeps nf. The
# models bin on the width of one finger and scale the mismatch with the total
# width, so the merged device simulates as its fingers do, with a third of
# the devices to solve.

if {![info exists env(LINE)] || [lsearch {trops_line_a trops_line_b} $env(LINE)] < 0} {
    puts "extract.tcl: LINE must be trops_line_a or trops_line_b"
    quit -noprompt
}
set line_cell $env(LINE)
gds read $line_cell.gds
load $line_cell
select top cell

extract no resistance
extract all
ext2spice hierarchy off
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o ${line_cell}_magic.spice

# node names without Magic's path separators, M turned into nf
set source [open ${line_cell}_magic.spice]
set netlist [open $line_cell.spice w]
puts $netlist "* $line_cell.spice  drawn line, made by layout/extract.tcl"
while {[gets $source line] >= 0} {
    regsub -all {/} $line {_} line
    regsub -all {#} $line {} line
    if {[regexp {^(X\S+ .* w=)([0-9.]+)( l=[0-9.]+) M=([0-9]+)$} $line - head width length fingers]} {
        set line "$head[expr {$width * $fingers}]$length nf=$fingers"
    }
    puts $netlist $line
}
close $source
close $netlist
puts "$line_cell extracted"
quit -noprompt
