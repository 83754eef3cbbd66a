source [file join [file dirname [info script]] draw.tcl]
drc off
load return_switch -silent

set lower_edge 12.5

# channel tracks, lowest first
set tracks {
    GND
    IB
    nand_low
    nor_low
    RET
    ngate
    pgate
    ngate_b
    pgate_b
    TIE_VDD
    TIE_GNDB
    nand_high
    nor_high
    VDD
}
set widths {GND 1 RET 1 VDD 1}
set last [track_heights switch $tracks [expr {$lower_edge + 1.3}] 0.75 $widths]
set upper_edge [expr {$last + 1.3}]

# pmos row over the channel, the switch first
set x 0
foreach {name w l strips gates} {
    top       15   0.5  {VDD RET VDD RET VDD RET VDD RET VDD RET VDD} {- - - - - pgate - - - -}
    nand_p    10   0.5  {nand_high pgate nand_high}  {TIE_VDD ngate_b}
    nor_p     10   0.5  {nor_high - ngate}           {TIE_GNDB pgate_b}
    sense_p_p 16   0.5  {pgate_b VDD}                {pgate}
    sense_n_p 0.5  2    {ngate_b VDD}                {ngate}
} {
    set right [device_group switch $name pfet $w $l $strips $gates $x $upper_edge -1]
    set x [expr {$right + 0.8}]
}
set upper_right $right
gatebar top -1 1 10

# nmos row under the channel, each device from its left ring at x
foreach {name w l x strips gates} {
    bottom     10   0.5  0      {GND RET GND RET GND RET}   {- - ngate - -}
    slew_diode 5    10   6.1    {IB GND}                    {IB}
    slew_limit 10   10   18.53  {nand_low GND nand_low}     {IB -}
    nand_n     10   0.5  41.25  {pgate - nand_low}          {TIE_VDD ngate_b}
    nor_n      5    0.5  44.97  {nor_low ngate nor_low}     {TIE_GNDB pgate_b}
    sense_n_n  8    0.5  48.69  {ngate_b GND}               {ngate}
    sense_p_n  0.5  2    51.62  {pgate_b GND}               {pgate}
} {
    set right [device_group switch $name nfet $w $l $strips $gates $x $lower_edge 1]
}
set right_x [expr {max($upper_right, $right) + 1.5}]
gatebar bottom 1 1 5
gatebar slew_limit 1 1 2

# slew resistors as three series strings of nine 30 um sections in one array over the pmos
# row. Ends: section 9r at the bottom, 9r + 8 at the top.
set res_x 12
set res_y [expr {$upper_edge + 20 + 17.8}]
set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 30 nx 27]
getcell $cell child 0 0 parent [um $res_x] [um $res_y]
identify slew_r
proc section {k} {
    global res_x
    return [expr {$res_x + ($k - 13) * 0.83}]
}
for {set k 0} {$k < 26} {incr k} {
    if {$k % 9 == 8} {
        continue
    }
    set side [expr {($k % 9) % 2 == 0 ? 1 : -1}]
    set y [expr {$res_y + $side * 16.6}]
    rect metal1 [expr {[section $k] - 0.125}] [expr {$y - 0.45}] [expr {[section [expr {$k + 1}]] + 0.125}] [expr {$y + 0.45}]
}
set res_ends {}
foreach {r bottom_net top_net} {0 nand_high VDD 1 nor_high VDD 2 nor_low GND} {
    lappend res_ends [section [expr {9 * $r}]] [expr {$res_y - 16}] $bottom_net
    lappend res_ends [section [expr {9 * $r + 8}]] [expr {$res_y + 16}] $top_net
}
foreach {x y net} $res_ends {
    reach switch $net $x
}

# miller capacitors beside the pmos row, over the channel
set cap_y [expr {$upper_edge + 9.2}]
set capacitors {}
set x [expr {$upper_right + 10.5}]
foreach {name top_net bottom_net} {slew_top_c RET pgate slew_bottom_c ngate RET} {
    lappend capacitors $name $x $top_net $bottom_net
    reach switch $top_net [expr {$x - 0.73}]
    reach switch $bottom_net [expr {$x + 8.67}]
    set x [expr {$x + 19}]
}
set right_x [expr {max($right_x, $x - 8)}]

# outside nets enter at the channel's right end
foreach net {IB TIE_VDD TIE_GNDB RET VDD GND} {
    reach switch $net $right_x
}
lay_tracks switch
stubs switch
check_stubs switch

foreach {x y net} $res_ends {
    via $x $y 1 4
    rect metal4 [expr {$x - 0.15}] $track(switch,$net) [expr {$x + 0.15}] $y
    via $x $track(switch,$net) 3 4
}

foreach {name x top_net bottom_net} $capacitors {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 16 l 16]
    getcell $cell child 0 0 parent [um $x] [um $cap_y]
    identify $name
    set edge [expr {$cap_y - 8}]
    set top [expr {$x - 0.73}]
    set bottom [expr {$x + 8.67}]
    rect metal4 [expr {$top - 0.3}] [expr {$edge + 0.5}] [expr {$top + 0.3}] $track(switch,$top_net)
    via $top $track(switch,$top_net) 3 4
    rect metal4 [expr {$bottom - 0.24}] [expr {$edge + 0.5}] [expr {$bottom + 0.24}] $track(switch,$bottom_net)
    via $bottom $track(switch,$bottom_net) 3 4
}

foreach net {IB TIE_VDD TIE_GNDB RET VDD GND} {
    set y $track(switch,$net)
    set half [expr {$track_width(switch,$net) / 2}]
    pin $net metal3 [expr {$right_x - 1.5}] [expr {$y - $half}] [expr {$right_x + 0.35}] [expr {$y + $half}]
}

finish return_switch
