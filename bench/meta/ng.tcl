# ngspice driven through a pipe (ngspice -p): one session, commands sent by
# Tcl, results read back between markers.  Used by bench/meta/meta.tcl.
namespace eval ng {
    variable p ""; variable log ""; variable n 0
    proc start {logfile} {
        variable p; variable log
        set log [open $logfile w]
        set p [open "|ngspice -p 2>@1" r+]
        fconfigure $p -buffering line
        # one thread per ngspice run (make -j gives the parallelism)
        puts $p "set num_threads=1"; puts $log "> set num_threads=1"
    }
    # send commands; return the lines printed before the marker
    proc cmd {args} {
        variable p; variable log; variable n
        incr n
        foreach c $args { puts $p $c; puts $log "> $c" }
        puts $p "echo @@M$n"
        set out {}
        while {1} {
            if {[gets $p line] < 0} { close $log; error "ngspice ended early (see the log)" }
            puts $log $line
            if {[string match "*@@M$n*" $line]} break
            lappend out $line
        }
        flush $log
        return $out
    }
    # value of 'NAME = number' from meas / print output lines (or "" if failed)
    proc val {lines name} {
        foreach l $lines {
            if {[regexp -nocase "^\\s*$name\\s*=\\s*(\[-+0-9.eE\]+)" $l -> v]} { return $v }
        }
        return ""
    }
    proc stop {} {
        variable p; variable log
        catch {puts $p quit; close $p}
        catch {close $log}
    }
}
