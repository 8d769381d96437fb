# ----------------------------------------------------------------------
# load_locant.tcl  load the package and say whether it loaded
# ----------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] locant]
if {[catch {package require locant} message]} {
    puts "load_locant: refused: $message"
    exit 3
}
puts "load_locant: loaded"
exit 0
