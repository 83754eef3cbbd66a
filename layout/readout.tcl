source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] rows.tcl]
drc off

# the amplifier is rdo_ota's own drawn cell, read back from its GDS
set folder [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
gds read [file join $folder rdo_ota.gds]
load readout -silent
getcell rdo_ota child 0 0 parent 0 0
identify ota
set ota_right [expr {[lindex [box values] 2] * 0.005}]
set ota_reach [expr {$ota_right - 0.5}]

# channel tracks on the amplifier's own heights, so that its ports run straight on
set track_pitch 0.75
set slots {
    GND 0  RST 3  CONN 4  rstb_late 5  rst_late 6  VRO 7  VCM 8  ELEC 9
    plate 10  fbplate 11  sense 13  feedback 14  VDD 16
}
foreach {net slot} $slots {
    set track(readout,$net) [expr {1.1 + $slot * $track_pitch}]
    set track_width(readout,$net) 0.4
}
set upper_edge [expr {1.1 + 16 * $track_pitch + 1.1}]
set spine_x [expr {$ota_right + 2.5}]
set device_x [expr {$spine_x + 6}]

# switches and the late reset inverters, pmos over the channel and nmos under it
set x $device_x
foreach {name w l strips gates} {
    latep     0.42 2    {rstb_late VDD}    {RST}
    latebp    2    0.5  {rst_late VDD}     {rstb_late}
    osoutp    3    0.5  {fbplate VRO}      {rst_late}
} {
    set right [place readout $name pfet $w $l $strips $gates $x $upper_edge -1]
    set x [expr {$right + 0.8}]
}
set right_x $x
set x $device_x
foreach {name w l strips gates} {
    laten     2    0.5  {rstb_late GND}    {RST}
    latebn    1    0.5  {rst_late GND}     {rstb_late}
    plgnd     4    0.5  {plate GND}        {RST}
    plconn    0.42 0.5  {plate - ELEC}     {CONN rstb_late}
    rssense   0.42 0.5  {sense VCM}        {RST}
    rsfb      0.65 0.5  {feedback VRO}     {RST}
    osvcm     0.42 0.5  {fbplate VCM}      {RST}
    osoutn    3    0.5  {fbplate VRO}      {rstb_late}
} {
    set right [place readout $name nfet $w $l $strips $gates $x 0 1]
    set x [expr {$right + 0.8}]
}
set right_x [expr {max($right_x, $x)}]

# capacitor array over the amplifier, 16 units of 0.5 pF in a ring of dummies: a for the input,
# b the attenuator, c the feedback, d the feedback's ground leg, x a dummy, rows listed from the top
set units {
    x x x x x x
    x d b b d x
    x b a c d x
    x d d a b x
    x d b b d x
    x x x x x x
}
set plates {a {sense plate} b {sense GND} c {feedback fbplate} d {feedback GND} x {GND GND}}
set order {GND sense feedback plate fbplate}
set pitch_x 19.1
set pitch_y 22.5
set array_x [expr {$spine_x - 1.75 - 8.78 - 5 * $pitch_x}]
set array_y 50
set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 15.7 l 15.7]
set index 0
foreach kind $units {
    set column [expr {$index % 6}]
    set row [expr {5 - $index / 6}]
    incr index
    set x [expr {$array_x + $column * $pitch_x}]
    set y [expr {$array_y + $row * $pitch_y}]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify unit_${column}_$row
    lassign [dict get $plates $kind] top bottom

    # both plates drop to the metal2 tracks under their row, the top plate on fourth metal. The
    # tracks start 1.65 um under the plates, since third metal near a bottom plate needs 1.34 um.
    set ty [expr {$y - 9.7 - [lsearch $order $top] * $track_pitch}]
    set by [expr {$y - 9.7 - [lsearch $order $bottom] * $track_pitch}]
    rect metal4 [expr {$x - 1.03}] [expr {$y - 7}] [expr {$x - 0.43}] $ty
    via [expr {$x - 0.73}] $ty 2 4
    rect metal3 [expr {$x + 8.28}] [expr {$y - 7.9}] [expr {$x + 8.76}] $by
    via [expr {$x + 8.52}] $by 2 3
    foreach {net stub} [list $top [expr {$x - 0.73}] $bottom [expr {$x + 8.52}]] {
        set key $row,$net
        set leftmost($key) [expr {[info exists leftmost($key)] ? min($leftmost($key), $stub) : $stub}]
    }
}

# row tracks on metal2 from their first stub to the spines at the array's right
set spine_top {}
foreach key [array names leftmost] {
    lassign [split $key ,] row net
    set k [lsearch $order $net]
    set y [expr {$array_y + $row * $pitch_y - 9.7 - $k * $track_pitch}]
    set x [expr {$spine_x + $k}]
    rect metal2 [expr {$leftmost($key) - 0.35}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    via $x $y 2 4
    if {![dict exists $spine_top $net] || [dict get $spine_top $net] < $y} {
        dict set spine_top $net $y
    }
}

# spines on fourth metal down to the channel
foreach net $order {
    set x [expr {$spine_x + [lsearch $order $net]}]
    rect metal4 [expr {$x - 0.3}] $track(readout,$net) [expr {$x + 0.3}] [dict get $spine_top $net]
    via $x $track(readout,$net) 3 4
    reach readout $net $x
}

# the amplifier's ports run on into the channel, and every port leaves at its right end
foreach net {GND VRO sense feedback VDD} {
    reach readout $net $ota_reach
}
foreach net {ELEC VRO VCM CONN RST VDD GND} {
    reach readout $net $right_x
}
lay_tracks readout
stubs readout
check_stubs readout
foreach {net slot} {IB 1 PD 2 PDB 15} {
    set y [expr {1.1 + $slot * $track_pitch}]
    rect metal3 $ota_reach [expr {$y - 0.2}] [expr {$right_x + 0.35}] [expr {$y + 0.2}]
}
foreach {net slot} {ELEC 9 VRO 7 VCM 8 CONN 4 RST 3 VDD 16 GND 0 IB 1 PD 2 PDB 15} {
    set y [expr {1.1 + $slot * $track_pitch}]
    pin $net metal3 [expr {$right_x - 1}] [expr {$y - 0.2}] [expr {$right_x + 0.35}] [expr {$y + 0.2}]
}

# the complementary controls enter the cell but drive nothing in it
set y [expr {1.1 + 12 * $track_pitch}]
pin RSTB metal3 [expr {$right_x - 1}] [expr {$y - 0.2}] [expr {$right_x + 0.35}] [expr {$y + 0.2}]
pin CONNB metal3 [expr {$right_x - 3}] [expr {$y - 0.2}] [expr {$right_x - 1.65}] [expr {$y + 0.2}]

finish readout
