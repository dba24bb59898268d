# Stage 'house' (tclsh): the house rules that need a make of their own, each
# run in a copy of the tree (the files git tracks or would track) under
# WORK, never in the tree itself:
#   wrongkit         make with PDK_ROOT at a folder named nokit that holds no
#                    sky130A: stops, names PDK_ROOT and sky130A, writes no build/
#   notool           make with magic missing from PATH: stops, names magic,
#                    writes no build/
#   fixture_noseed   the paper-table fixture without ../shared/seeds beside
#                    the tree: FAIL naming the missing folder (never a PASS)
#   release_refuses  make release in a copy whose reports/unmet.txt holds a
#                    row: refused, the row printed, no bundle
#   release_proceeds make release in a copy whose list is empty (a git
#                    checkout of its own): the bundle with its VERSION stamp
#   release_here     make release on this tree refuses while its own list
#                    holds a row (and proceeds when it holds none)
#   tclsh flow/house.tcl WORK RESDIR
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow result.tcl]
lassign $argv work resdir
if {$resdir eq ""} { puts stderr "usage: tclsh flow/house.tcl WORK RESDIR"; exit 2 }
set work [file normalize $work]
file delete -force $work
file mkdir $work $resdir
# sub-makes of our own, not clients of the calling make
foreach v {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} { unset -nocomplain ::env($v) }

# a copy of the tree: what git tracks, and new files it does not ignore
proc copytree {dest} {
    global root
    set files [split [string trim [exec git -C $root ls-files -co --exclude-standard]] \n]
    foreach f $files {
        if {![file isfile [file join $root $f]]} continue
        file mkdir [file join $dest [file dirname $f]]
        file copy [file join $root $f] [file join $dest $f]
    }
    return [llength $files]
}
# run a command; returns {exit-code output}
proc run {args} {
    set rc [catch {exec {*}$args 2>@1} out]
    if {$rc && [lindex $::errorCode 0] eq "CHILDSTATUS"} { set rc [lindex $::errorCode 2] }
    return [list $rc $out]
}
proc short {s} { string range [string map {\n " | "} [string trim $s]] 0 300 }

set tree [file join $work tree]
puts "house: [copytree $tree] files copied to $tree"

# ---- a wrong kit: PDK_ROOT names a folder 'nokit' without sky130A
set nokit [file join $work nokit]
file mkdir $nokit
lassign [run env PDK_ROOT=$nokit make -C $tree] rc out
set built [file exists [file join $tree build]]
result [file join $resdir wrongkit.res] [expr {$rc != 0 && !$built && [string match *PDK_ROOT* $out] && [string match *sky130A* $out]}] \
    "make with PDK_ROOT=.../nokit: exit $rc, build/ [expr {$built ? "written" : "not written"}]: [short $out]"

# ---- a missing tool: PATH without magic (every other program of PATH linked)
set bin [file join $work bin]
file mkdir $bin
foreach d [split $::env(PATH) :] {
    foreach f [glob -nocomplain -directory $d *] {
        set b [file tail $f]
        if {$b eq "magic" || [file exists [file join $bin $b]] || ![file executable $f] || [file isdirectory $f]} continue
        file link -symbolic [file join $bin $b] $f
    }
}
lassign [run env PATH=$bin make -C $tree] rc out
set built [file exists [file join $tree build]]
result [file join $resdir notool.res] [expr {$rc != 0 && !$built && [regexp {missing tools on PATH: magic\M} $out]}] \
    "make without magic on PATH: exit $rc, build/ [expr {$built ? "written" : "not written"}]: [short $out]"

# ---- the fixture without its seed: no ../shared/seeds beside the copy
lassign [run make -C $tree build/energy/res/fixture.res] rc out
set l [firstline [file join $tree build energy res fixture.res]]
set want [file normalize [file join $tree .. shared seeds]]
result [file join $resdir fixture_noseed.res] [expr {[string match "FAIL*" $l] && [string first $want $l] >= 0}] \
    "fixture with no [file join .. shared seeds] beside the tree: $l"
file delete -force [file join $tree build]

# ---- make release on a copy whose list holds a row, then on one whose list is empty
set uf [file join $tree reports unmet.txt]
set ch [open $uf w]
puts $ch "unmet: 1 rows\n# a list of one row\nissue item wanted ours from\n13    a row not met    built    not built    nowhere"; close $ch
lassign [run make -C $tree release] rc out
set rel [file exists [file join $tree build release]]
result [file join $resdir release_refuses.res] [expr {$rc != 0 && !$rel && [string match "*release refused*" $out] && [string match "*a row not met*" $out]}] \
    "make release with one row: exit $rc, bundle [expr {$rel ? "written" : "not written"}]: [short $out]"

set ch [open $uf w]; puts $ch "unmet: 0 rows\n# every target met and every row built"; close $ch
# the copy is a git checkout of its own, for the version stamp
foreach c {{init -q} {add -A} {-c user.name=house -c user.email=house@localhost commit -q -m copy}} {
    lassign [run git -C $tree {*}$c] grc gout
    if {$grc} { result [file join $resdir release_proceeds.res] 0 "git $c in the copy failed: [short $gout]"; break }
}
lassign [run make -C $tree release] rc out
set b [file join $tree build release]
set have [expr {[file exists [file join $b VERSION]] && [llength [glob -nocomplain [file join $b views *.lib]]] > 0
                && [llength [glob -nocomplain [file join $b datasheets *.md]]] > 0 && [file exists [file join $b reports unmet.txt]]}]
set v [expr {[file exists [file join $b VERSION]] ? [string trim [firstline [file join $b VERSION]]] : "no VERSION"}]
if {![file exists [file join $resdir release_proceeds.res]]} {
    result [file join $resdir release_proceeds.res] [expr {$rc == 0 && $have}] \
        "make release with an empty list: exit $rc, bundle [expr {$have ? "complete" : "incomplete"}] ($v): [short $out]"
}

# ---- this tree: make release follows its own list (into WORK, not build/release)
set n [lindex [firstline [file join $root reports unmet.txt] "missing"] 1]
set rb [file join $work release_here]
lassign [run make -C $root release B=$rb] rc out
set rel [file exists [file join $rb release]]
if {![string is integer -strict $n]} {
    result [file join $resdir release_here.res] 0 "reports/unmet.txt is missing or does not start with 'unmet: N rows'"
} elseif {$n > 0} {
    result [file join $resdir release_here.res] [expr {$rc != 0 && !$rel && [string match "*holds $n rows*" $out]}] \
        "make release here, $n rows unmet: exit $rc, bundle [expr {$rel ? "written" : "not written"}]"
} else {
    result [file join $resdir release_here.res] [expr {$rc == 0 && $rel}] "make release here, no row unmet: exit $rc"
}
