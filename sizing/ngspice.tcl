# ----------------------------------------------------------------------
# ngspice.tcl  one batch run of ngspice in a run folder of its own
# ----------------------------------------------------------------------

namespace eval ngspice {}

# Returns the log. A log line that reports an error fails the run, since
# ngspice exits with 0 after many of them.
proc ngspice::run {dir deck} {
    file mkdir $dir
    foreach {name text} [list .spiceinit \
            "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n" \
            run.sp $deck\n] {
        set handle [open [file join $dir $name] w]
        puts -nonewline $handle $text
        close $handle
    }
    if {[catch {exec sh -c {cd "$1" && ngspice -b run.sp > run.log 2>&1} sh $dir} message]} {
        error "ngspice failed in $dir: $message"
    }
    set handle [open [file join $dir run.log]]
    set log [read $handle]
    close $handle
    if {[regexp -line {^.*(Error|error:).*$} $log line]} {
        error "ngspice reported in $dir: [string trim $line]"
    }
    return $log
}
