# Check results: files whose first line is "PASS|FAIL <detail>" (what make's
# stages count).
# The first line of a result file ("PASS|FAIL ..."), or MISSING when the
# file was not written.
proc firstline {f {missing MISSING}} {
    if {![file exists $f]} { return $missing }
    set ch [open $f]; set l [gets $ch]; close $ch
    return $l
}
# write one, echoed to stdout as "<name> PASS|FAIL <detail>"
proc result {file ok msg} {
    file mkdir [file dirname $file]
    set f [open $file w]; puts $f "[expr {$ok ? {PASS} : {FAIL}}] $msg"; close $f
    puts "[file rootname [file tail $file]] [expr {$ok ? {PASS} : {FAIL}}] $msg"
}
# the result files of every row cell's own checks (BUILD/CELL/res/<name>.res),
# as the Makefile's check-CELL makes them
set ::cellchecks {magic_drc klayout_drc lvs sim_tt sim_ss arr_magic_drc arr_klayout_drc}
