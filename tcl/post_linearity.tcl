set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

set plots [measure::read_raw [file join $::env(SIGNOFF_DIR) linearity.raw]]
foreach name {i(isnk) i(isrc)} {
    lassign [measure::linearity [measure::vector $plots $name]] dnl inl
    puts "dnl_lsb = $dnl"
    puts "inl_lsb = $inl"
}
