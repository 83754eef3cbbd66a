set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

if {$argc < 2} {
    puts stderr "usage: tclsh doc/raw_columns.tcl RAW_FILE VECTOR..."
    exit 2
}

set plots [measure::read_raw [lindex $argv 0]]
set columns {}
foreach name [lrange $argv 1 end] {
    lappend columns [measure::vector $plots $name]
}

set count [llength [lindex $columns 0]]
for {set index 0} {$index < $count} {incr index} {
    set row {}
    foreach column $columns {
        lappend row [lindex $column $index]
    }
    puts [join $row " "]
}
