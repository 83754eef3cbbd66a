set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

set plots [measure::read_raw [file join $::env(SIGNOFF_DIR) mismatch.raw]]
set sink [measure::vector $plots i(isnk)]
set source [measure::vector $plots i(isrc)]
if {[llength $sink] != 1 || [llength $source] != 1} {
    error "expected one operating point, found [llength $sink] and [llength $source] values"
}
puts "mismatch_pct = [measure::mismatch_pct [lindex $source 0] [lindex $sink 0]]"
