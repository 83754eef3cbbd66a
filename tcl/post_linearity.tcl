set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

set plots [measure::read_raw [file join $::env(SIGNOFF_DIR) linearity.raw]]
set codes [measure::vector $plots v(code)]
if {[llength $codes] != 32} {
    error "expected 32 codes, found [llength $codes]"
}

# currents are put in code order, whatever the sweep direction
foreach name {i(isnk) i(isrc)} {
    set pairs {}
    foreach code $codes current [measure::vector $plots $name] {
        lappend pairs [list [expr {round($code)}] $current]
    }
    set currents {}
    set expected 0
    foreach pair [lsort -integer -index 0 $pairs] {
        lassign $pair code current
        if {$code != $expected} {
            error "code $expected missing from the sweep"
        }
        lappend currents $current
        incr expected
    }
    lassign [measure::linearity $currents] dnl inl
    puts "dnl_lsb = $dnl"
    puts "inl_lsb = $inl"
}
