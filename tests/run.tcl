# ----------------------------------------------------------------------
# run.tcl  test runner, run inside Magic with the kit's rc file
# ----------------------------------------------------------------------
#
# Sources every tests/*.test.tcl. A test listed in tests/misses is run and
# printed but does not fail the run; a listed test that passes does.
# Set TESTS to glob patterns to run only the tests whose names match.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root locant]
source [file join $root checks centroid.tcl]
source [file join $root sizing ngspice.tcl]
source [file join $root tests spice.tcl]
source [file join $root tests cells.tcl]

namespace eval tests {
    variable root $::root
    variable results {}
    variable misses [dict create]
    variable pattern *
    variable scratch [file join $::root build tests]
}

# ----------------------------------------------------------------------
# Assertions
# ----------------------------------------------------------------------

proc tests::test {name body} {
    variable results
    variable pattern
    if {![llength [lmap one $pattern {if {[string match $one $name]} {set one} continue}]]} {
        return
    }
    set code [catch {apply [list {} $body ::tests]} message]
    lappend results $name [expr {$code == 0}] $message
}

proc tests::check {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error "check failed: $message"
    }
}

# The script must fail with a message matching every pattern.
proc tests::refused {script args} {
    if {![catch {uplevel 1 $script} message]} {
        error "accepted: $script"
    }
    foreach pattern $args {
        if {![string match -nocase *$pattern* $message]} {
            error "message lacks '$pattern': $message"
        }
    }
    return $message
}

proc tests::run_command {args} {
    set code [catch {exec {*}$args 2>@1} output]
    return [list $code $output]
}

proc tests::magic_command {} {
    global env
    set rc [file join $env(PDK_ROOT) $env(PDK) libs.tech magic $env(PDK).magicrc]
    return [list magic -dnull -noconsole -rcfile $rc]
}

proc tests::fresh_dir {name} {
    variable scratch
    set dir [file join $scratch $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

proc tests::main {} {
    global env
    variable root
    variable results
    variable misses
    variable pattern
    if {[info exists env(TESTS)] && $env(TESTS) ne ""} {
        set pattern $env(TESTS)
    }
    set list_file [file join $root tests misses]
    if {[file exists $list_file]} {
        set handle [open $list_file]
        foreach line [split [read $handle] \n] {
            if {[regexp {^\s*([^#\s]\S*)\s+(.+)$} $line -> name reason]} {
                dict set misses $name $reason
            }
        }
        close $handle
    }
    if {[catch {package require locant} message]} {
        lappend results package_loads 0 $message
    }
    foreach file [lsort [glob -directory [file join $root tests] *.test.tcl]] {
        if {[catch {uplevel #0 [list source $file]} message]} {
            lappend results [file tail $file] 0 "could not load: $message"
        }
    }

    set passed 0
    set failed 0
    set missed 0
    foreach {name ok message} $results {
        if {[dict exists $misses $name]} {
            if {$ok} {
                puts "FAIL $name: listed in tests/misses but passes"
                incr failed
            } else {
                puts "miss $name: [dict get $misses $name] ([lindex [split $message \n] 0])"
                incr missed
            }
        } elseif {$ok} {
            puts "pass $name"
            incr passed
        } else {
            puts "FAIL $name: $message"
            incr failed
        }
    }
    if {$results eq ""} {
        puts "FAIL no test matched $pattern"
        incr failed
    }
    puts "listed misses: $missed"
    puts "tests: $passed passed, $failed failed"
    return [expr {$failed ? 1 : 0}]
}

if {[catch {tests::main} code]} {
    puts "FAIL runner: $code"
    puts "tests: 0 passed, 1 failed"
    exit 1
}
exit $code
