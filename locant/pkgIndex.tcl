# ----------------------------------------------------------------------
# pkgIndex.tcl  package index for locant
# ----------------------------------------------------------------------

package ifneeded locant 0.1 [list source [file join $dir locant.tcl]]
