# One check result: a file whose first line is "PASS|FAIL <detail>" (what
# make's stages count), echoed to stdout as "<name> PASS|FAIL <detail>".
proc result {file ok msg} {
    file mkdir [file dirname $file]
    set f [open $file w]; puts $f "[expr {$ok ? {PASS} : {FAIL}}] $msg"; close $f
    puts "[file rootname [file tail $file]] [expr {$ok ? {PASS} : {FAIL}}] $msg"
}
