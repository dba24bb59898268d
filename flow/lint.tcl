# Source lints (tclsh).  Exit 0 when clean, 1 with the reasons otherwise.
#   tclsh flow/lint.tcl rules  FILE   every rule value carries a kit rule id
#   tclsh flow/lint.tcl layout FILE   a cell layout calls only the kit's cell
#                                     procs; numbers only as device sizes
#                                     (gm columns), tracks or site counts
#   tclsh flow/lint.tcl cdl    FILE   X cards, full sky130_fd_pr__ names,
#                                     W/L in um without units, *.PININFO
#   tclsh flow/lint.tcl paths|decks|clock|gitignore|ci FILE   house rules
#                                     (machine paths, one ngspice thread,
#                                     limits by count, .gitignore, .ci/run)
proc lint_rules {txt} {
    set bad {}
    set n 0
    foreach line [split $txt \n] {
        if {![regexp {^\s*dict set rules (\S+)\s+(\S+)} $line -> name val]} continue
        incr n
        if {![regexp {;#.*\m[a-zA-Z]+[0-9]*\.[0-9a-z]} $line]} { lappend bad "rule '$name' has no kit rule id" }
        if {![string is double -strict $val]} { lappend bad "rule '$name' value '$val' is not a number" }
    }
    if {$n == 0} { lappend bad "no rules found" }
    return $bad
}
proc lint_layout {txt} {
    set bad {}
    set allowed {acro::cell_begin acro::gm acro::wire acro::autowire acro::pin acro::vddl_pin acro::tap_body acro::fill_body}
    # join continuation / brace blocks into whole commands
    set cmd ""
    foreach line [split $txt \n] {
        if {$cmd eq "" && [regexp {^\s*(#|$)} $line]} continue
        append cmd $line \n
        if {![info complete $cmd]} continue
        set c [string trim $cmd]; set cmd ""
        set word [lindex $c 0]
        if {$word ni $allowed} { lappend bad "command '$word' is not a kit cell proc"; continue }
        switch -- $word {
            acro::gm {
                foreach col [lindex $c 1] {
                    if {[lindex $col 0] eq "g"} {
                        foreach v [lrange $col 2 end] { if {![string is double -strict $v]} { lappend bad "gm size '$v' not a number" } }
                    } elseif {$col eq "t"} {
                    } elseif {[lindex $col 0] ne "d" || [llength $col] != 3} { lappend bad "gm column '$col' malformed" }
                }
            }
            acro::wire {
                if {![string is integer -strict [lindex $c 2]]} { lappend bad "wire track '[lindex $c 2]' is not a track index" }
                if {[llength $c] > 3} {
                    foreach v [lindex $c 3] { if {![string is integer -strict $v]} { lappend bad "wire column '$v' not an index" } }
                }
            }
            acro::vddl_pin {
                if {![string is integer -strict [lindex $c 1]]} { lappend bad "vddl_pin needs a column index" }
            }
            acro::fill_body {
                if {![string is integer -strict [lindex $c 1]]} { lappend bad "fill_body needs a site count" }
            }
            default {
                foreach v [lrange $c 1 end] { if {[string is double -strict $v]} { lappend bad "bare number '$v' in $word" } }
            }
        }
    }
    return $bad
}
proc lint_cdl {txt} {
    set bad {}
    set subs 0; set pinfo 0
    foreach line [split $txt \n] {
        if {[regexp -nocase {^\.subckt} $line]} { incr subs; continue }
        if {[regexp {^\*\.PININFO} $line]} { incr pinfo; continue }
        if {[regexp {^\s*(\*|$|\.ends|\.ENDS|\+)} $line]} continue
        set card [string index [string trim $line] 0]
        if {$card ni {X x}} { lappend bad "device card '[lindex $line 0]' is not an X card" }
        set model ""
        foreach w [lrange $line 1 end] { if {![string match *=* $w]} { set model $w } }
        if {![string match sky130_fd_pr__* $model] && ![string match acrosync_hv__* $model]} {
            lappend bad "'[lindex $line 0]': model '$model' is not a full sky130_fd_pr__ (or acrosync_hv__) name"
        }
        foreach {- k v} [regexp -all -inline {\m([WwLl])=(\S+)} $line] {
            if {![string is double -strict $v]} { lappend bad "'[lindex $line 0]': $k=$v is not a number in um without units" }
        }
    }
    if {$subs == 0} { lappend bad "no .SUBCKT" }
    if {$pinfo < $subs} { lappend bad "a .SUBCKT lacks *.PININFO" }
    return $bad
}
# ---- house rules over the tracked files (tests/run.tcl level 1)
# no path of this machine: absolute paths into the folders a machine's own
# installs and users live in (a committed file says PDK_ROOT, FLOW_HOME,
# PYTHON_EXE or a path relative to the repository instead)
proc lint_paths {txt} {
    set bad {}
    set n 0
    foreach line [split $txt \n] {
        incr n
        set re {(?:^|[^A-Za-z0-9_$.~/\x7d])(/(?:opt|work|root|home|mnt|srv|media|scratch|usr/local)/[^\s"'`;:,)\]]*)}
        foreach {- p} [regexp -all -inline $re $line] { lappend bad "line $n: machine path $p" }
    }
    return $bad
}
# every ngspice deck runs one thread: each `.control` block a writer emits
# starts with `set num_threads=1` (within the next few words), and a writer
# that drives an interactive ngspice (`ngspice -p`) sends it too
proc lint_decks {txt} {
    set bad {}
    set n 0
    set lines [split $txt \n]
    foreach line $lines {
        incr n
        if {[regexp {^\s*#} $line]} continue
        if {[regexp {"\.control"} $line]} {
            set after [join [lrange $lines [expr {$n-1}] [expr {$n+2}]] " "]
            set k [string first "\".control\"" $after]
            if {![regexp {^"\.control"\s+(?:"[^"]*"\s+){0,3}"set num_threads=1"} [string range $after $k end]]} {
                lappend bad "line $n: a .control block without `set num_threads=1` at its start"
            }
        }
        if {[regexp {ngspice\s+-p\M} $line] && ![regexp {set num_threads=1} $txt]} {
            lappend bad "line $n: an interactive ngspice that is never told `set num_threads=1`"
        }
    }
    return $bad
}
# limits are counts, never seconds: no `timeout` command, no `after MS SCRIPT`
# (a timer that fires a script), no clock reading (Tcl clock, Python time,
# `date +%s`) compared with anything; a clock may only be printed.  KIND:
# tcl, py or sh (Makefiles and shell scripts: comparisons are -gt/-lt/...).
proc lint_kind {file} {
    switch -glob -- [file tail $file] { *.py { return py } Makefile - *.mk - *.sh - run { return sh } default { return tcl } }
}
proc lint_clock {txt {kind tcl}} {
    set bad {}
    set n 0
    set vars {}
    set clk {\[clock\s+(?:seconds|milliseconds|microseconds|clicks)|\mtime\.(?:time|monotonic|perf_counter|process_time)\(|\mdate\s+\+%s}
    if {$kind eq "sh"} {
        set cmp {\s-(?:gt|lt|ge|le|eq|ne)\s|\(\(.*[<>]}
    } else {
        set cmp {[<>]}
    }
    foreach line [split $txt \n] {
        incr n
        if {[regexp {^\s*#} $line]} continue
        if {[regexp {(?:^|[\s;|&(\x7b\[])timeout\s+-?[0-9]} $line] || [regexp {\mtimeout\s*=\s*[0-9]} $line]} {
            lappend bad "line $n: a time-out decides when a run stops"
        }
        if {[regexp {\mafter\s+[0-9]+\s+[^\s\x7d\]]} $line]} { lappend bad "line $n: a timer (after MS SCRIPT)" }
        # what is left of the line once redirections and arrows are gone
        set bare [regsub -all {[0-9]?>@\s*\w+|[0-9]?>&[0-9]|->|<<|>>} $line ""]
        if {[regexp $clk $line]} {
            if {[regexp {^\s*set\s+(\w+)\s} $line -> v] || [regexp {^\s*(\w+)\s*=[^=]} $line -> v]} { lappend vars $v }
            if {[regexp $cmp $bare]} { lappend bad "line $n: a clock reading compared" }
        }
        foreach v $vars {
            if {[regexp "(?:\\\$\\x7b?$v\\M|\\m$v\\M)\[^<>\]*(?:$cmp)|(?:$cmp)\[^<>\]*(?:\\\$\\x7b?$v\\M|\\m$v\\M)" $bare]} {
                lappend bad "line $n: '$v' (a clock reading) compared"
            }
        }
    }
    return $bad
}
# .gitignore hides what is never committed: the build folder, layouts,
# extraction output, waveforms, routed results and logs
proc lint_gitignore {txt} {
    set bad {}
    set have [lmap l [split $txt \n] {string trim $l}]
    foreach p {build/ *.gds *.mag *.ext *.raw *.spef *.def *.log} {
        if {$p ni $have} { lappend bad ".gitignore does not hide $p" }
    }
    return $bad
}
# .ci/run: installs the Debian packages it uses (after apt-get update),
# checks the rest, and runs README's test command with an empty HOME
proc lint_ci {txt} {
    set bad {}
    set code [join [lmap l [split $txt \n] {expr {[regexp {^\s*#} $l] ? [continue] : $l}}] \n]
    if {![regexp {apt-get\s+(?:-\S+\s+)*update} $code]} { lappend bad ".ci/run does not run apt-get update" }
    if {![regexp {apt-get\s+(?:-\S+\s+)*install} $code]} { lappend bad ".ci/run does not apt-get install the Debian packages it uses" }
    if {![regexp {flow/check\.tcl\s+env} $code]} { lappend bad ".ci/run does not check the tools on PATH (flow/check.tcl env)" }
    if {![regexp {HOME="?\$\(mktemp -d\)"?} $code]} { lappend bad ".ci/run does not run the suite with HOME=\$(mktemp -d)" }
    if {![regexp -line {^\s*(?:exec\s+)?make\s+(?:-\S+\s+)*test\s*$} $code]} { lappend bad ".ci/run does not call README's test command (make test)" }
    return $bad
}
# one lint on one file's text (the clock lint reads comparisons by language)
proc lint_file {what file txt} {
    if {$what eq "clock"} { return [lint_clock $txt [lint_kind $file]] }
    return [lint_$what $txt]
}
if {[info exists argv0] && [file tail $argv0] eq "lint.tcl"} {
    lassign $argv what file
    if {$what ni {rules layout cdl paths decks clock gitignore ci} || ![file exists $file]} { puts stderr "usage: tclsh flow/lint.tcl rules|layout|cdl|paths|decks|clock|gitignore|ci FILE"; exit 2 }
    set txt [read [set ch [open $file]]]; close $ch
    set bad [lint_file $what $file $txt]
    if {$bad ne {}} { puts "lint $what $file: FAIL\n  [join $bad "\n  "]"; exit 1 }
    puts "lint $what $file: PASS"
}
