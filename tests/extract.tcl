# ----------------------------------------------------------------------
# extract.tcl  extract one saved cell into a folder
# ----------------------------------------------------------------------
#
# Run in a Magic of its own with CELL_PATH and OUT_DIR set. A fresh
# process is used because an extraction that follows a DRC run in the
# same process was seen to write a .ext with no devices.

if {[catch {
    load $env(CELL_PATH) -silent
    cd $env(OUT_DIR)
    extract no all
    extract do local
    extract all
} message]} {
    puts "extract.tcl: $message"
    exit 1
}
exit 0
