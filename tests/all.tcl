# Runs every tests/*.test file in its own tclsh and fails if any case fails or a file
# ends without its summary line.

set directory [file dirname [file normalize [info script]]]
set failed 0
foreach path [lsort [glob -directory $directory *.test]] {
    set status [catch {exec tclsh $path 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total passed skipped failures]} {
        puts "[file tail $path]: no summary line (exit status $status)"
        incr failed
    } elseif {$failures > 0 || $skipped > 0 || $total == 0} {
        incr failed
    }
}
if {$failed > 0} {
    puts "test files failing: $failed"
    exit 1
}
