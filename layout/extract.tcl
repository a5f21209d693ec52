# ------------------------------------------------------------------------------
# extract.tcl  capacitance extraction of line A with merged fingers
# ------------------------------------------------------------------------------
# Run by make layout after trops_line_a.tcl, in a fresh Magic that reads the
# GDS. Extracting in the drawing session itself loses the resistors, whose
# generated cells then carry no device.
#
# The fingers of each device are merged into one instance that keeps nf. The
# models bin on the width of one finger and scale the mismatch with the total
# width, so the merged device simulates as its fingers do, with a third of
# the devices to solve.

gds read trops_line_a.gds
load trops_line_a
select top cell

extract no resistance
extract all
ext2spice hierarchy off
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o trops_line_a_magic.spice

# node names without Magic's path separators, M turned into nf
set source [open trops_line_a_magic.spice]
set netlist [open trops_line_a.spice w]
puts $netlist "* trops_line_a.spice  line A as drawn, made by layout/extract.tcl"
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
puts "line A extracted"
quit -noprompt
