source [file join [file dirname [info script]] draw.tcl]
drc off
load ls_up -silent

set lower_edge 0
set track_pitch 0.75

# channel tracks, lowest first
set shift_tracks {
    GND
    OUTB
    OUT
    node_b
    node_a
    IN
    in_b
    IN_upper
    VDIG
    VDD
}
set first_track [expr {$lower_edge + 1.1}]
set upper_edge [expr {$first_track + ([llength $shift_tracks] - 1) * $track_pitch + 1.1}]
track_heights shift $shift_tracks $first_track $track_pitch {}

# input pfet on its own VDIG well, 3.5 um clear of the VDD well
set ring 1.065
set y [expr {$upper_edge + 2.01}]
mos minp pfet $ring $y 2 0.5 1
terminal shift in_b [sx minp 0] $y
terminal shift VDIG [sx minp 1] $y
terminal shift IN_upper [fx minp 1] [py minp -1]
terminal shift VDIG 0 $y
set row_top [list [list minp -0.5 [expr {2 * $ring + 0.5}] 4.5]]

# pmos row on VDD over the channel
set x [expr {2 * $ring + 3.5}]
foreach {name w l strips gates} {
    mupa   2  4    {node_a VDD}  {node_b}
    mupb   1  4    {VDD node_b}  {node_a}
    moutp  8  0.5  {OUT VDD}     {node_a}
    moutbp 8  0.5  {VDD OUTB}    {node_b}
} {
    set right [device_group shift $name pfet $w $l $strips $gates $x $upper_edge -1]
    lappend row_top [list $name [expr {$x - 0.5}] [expr {$right + 0.5}] [expr {$w + 2.5}]]
    set x [expr {$right + 0.8}]
}
set right_x $x

# nmos row under the channel
set x 1.1
foreach {name w l strips gates} {
    minn   1   0.5  {in_b GND}    {IN}
    mdowna 10  0.5  {node_a GND}  {IN}
    mdownb 10  0.5  {GND node_b}  {in_b}
    mkeep  1   2    {node_b GND}  {node_a}
    moutn  4   0.5  {OUT GND}     {node_a}
    moutbn 4   0.5  {GND OUTB}    {node_b}
} {
    set right [device_group shift $name nfet $w $l $strips $gates $x $lower_edge 1]
    set x [expr {$right + 0.8}]
}
set right_x [expr {max($right_x, $x)}]

# power-up capacitors over the short pmos devices at the left
set x -0.5
set placed {}
foreach {name top_net bottom_net} {cupa node_a VDD cdownb node_b GND} {
    set half [expr {2.5 + 0.93}]
    set x [expr {$x + $half}]
    set height 0
    foreach item $row_top {
        lassign $item unit left right top
        if {$right > $x - $half && $left < $x + $half} {
            set height [expr {max($height, $top)}]
        }
    }
    lappend placed $name $top_net $bottom_net $x $height
    reach shift $top_net [expr {$x - 0.73}]
    reach shift $bottom_net [expr {$x + 3.17}]
    set x [expr {$x + $half + 1.5}]
}

# ports at the channel's right end
set port_x [expr {$right_x + 0.5}]
foreach net {IN IN_upper OUT OUTB VDIG VDD GND} {
    reach shift $net $port_x
}
lay_tracks shift
stubs shift
check_stubs shift

# the input pfet's gate has its own track, since its stub would pass the in_b drain's via
# too close, and the two input tracks meet at the port
via $port_x $track(shift,IN) 2 3
via $port_x $track(shift,IN_upper) 2 3
rect metal2 [expr {$port_x - 0.15}] $track(shift,IN) [expr {$port_x + 0.15}] $track(shift,IN_upper)
foreach net {IN OUT OUTB VDIG VDD GND} {
    set y $track(shift,$net)
    pin $net metal3 [expr {$port_x - 0.5}] [expr {$y - 0.2}] [expr {$port_x + 0.35}] [expr {$y + 0.2}]
}

# capacitor plates down to their tracks on fourth metal
foreach {name top_net bottom_net x height} $placed {
    set y [expr {$upper_edge + $height + 0.5 + 2.5 + 0.2}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 5 l 5]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
    set edge [expr {$y - 2.5}]
    set top [expr {$x - 0.73}]
    set bottom [expr {$x + 3.17}]
    rect metal4 [expr {$top - 0.3}] [expr {$edge + 0.5}] [expr {$top + 0.3}] $track(shift,$top_net)
    via $top $track(shift,$top_net) 3 4
    rect metal4 [expr {$bottom - 0.24}] [expr {$edge + 0.5}] [expr {$bottom + 0.24}] $track(shift,$bottom_net)
    via $bottom $track(shift,$bottom_net) 3 4
}

finish ls_up
