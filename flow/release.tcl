# make release (tclsh): the release bundle -- the committed views, datasheets
# and reports with a version stamp from git -- written into OUTDIR, and
# refused (exit 1, nothing written) while reports/unmet.txt holds a row.
#   tclsh flow/release.tcl OUTDIR
set root [file normalize [file join [file dirname [info script]] ..]]
set out [lindex $argv 0]
if {$out eq ""} { puts stderr "usage: tclsh flow/release.tcl OUTDIR"; exit 2 }
proc refuse {msg} { puts stderr "release refused: $msg"; exit 1 }

set uf [file join $root reports unmet.txt]
if {![file exists $uf]} { refuse "reports/unmet.txt is missing (make test, then make unmet-bless)" }
set lines [split [string trimright [read [set ch [open $uf]]] \n] \n]; close $ch
if {![regexp {^unmet: ([0-9]+) rows$} [lindex $lines 0] -> n]} { refuse "reports/unmet.txt does not start with 'unmet: N rows'" }
# the rows: every line after the head that is not a comment or the column line
set rows [lmap l [lrange $lines 1 end] { expr {[regexp {^(#|issue |\s*$)} $l] ? [continue] : $l} }]
if {[llength $rows] != $n} { refuse "reports/unmet.txt says $n rows but holds [llength $rows]" }
if {$n > 0} {
    puts stderr "release refused: reports/unmet.txt holds $n rows -- a release ships only when every one is met or built:"
    puts stderr [join [lrange $lines 0 end] \n]
    exit 1
}

# the version stamp: where the tree stands in git (-dirty: uncommitted changes)
if {[catch {exec git -C $root describe --always --dirty --tags} ver]} {
    refuse "no version stamp: git describe failed in $root ($ver); release from a git checkout"
}
file delete -force $out
file mkdir $out
foreach {from to} {views views docs/datasheets datasheets reports reports} {
    file copy [file join $root $from] [file join $out $to]
}
set ch [open [file join $out VERSION] w]
puts $ch "acrosync_hv $ver"
puts $ch "git [exec git -C $root rev-parse HEAD]"
close $ch
puts "release: acrosync_hv $ver written to $out (views, datasheets, reports, VERSION)"
