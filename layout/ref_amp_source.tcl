source [file join [file dirname [info script]] draw.tcl]
drc off
load ref_amp_source -silent

set lower_edge 14.5

# channel tracks, lowest first
set tracks {
    GND
    IB
    PD
    tail
    INN
    INP
    n1
    n2
    OUT
    PDB
    VDD
}
set last [track_heights amp $tracks [expr {$lower_edge + 1.1}] 0.75 {GND 0.8 VDD 0.8}]
set upper_edge [expr {$last + 1.2}]

# pmos row over the channel: loads ABBAABBA, second stage, clamp and output switch
set x 0
foreach {name w l strips gates} {
    loads   15  10   {n1 VDD n2 VDD n1 VDD n2 VDD n1} {n1 - - - - - - -}
    stage2  20  2    {VDD OUT VDD OUT VDD OUT VDD OUT VDD OUT VDD OUT VDD OUT VDD OUT VDD OUT VDD OUT VDD}
                     {- - - - - - - - - n2 - - - - - - - - - -}
    clamp   10  1    {INP VDD}            {INP}
    pd_out  4   0.5  {OUT VDD}            {PDB}
} {
    set right [device_group amp $name pfet $w $l $strips $gates $x $upper_edge -1]
    set x [expr {$right + 0.8}]
}
set upper_right $right
gatebar loads -1 1 8
gatebar stage2 -1 1 20

# nmos row under the channel, the pair ABBA, each device from its left ring at x
foreach {name w l x strips gates} {
    bias_diode  5     10   0      {IB GND}             {IB}
    tail        10    10   12.4   {tail GND}           {IB}
    pair        10    4    24.8   {n1 tail n2 tail n1} {INN INP INP INN}
    sink2       11.5  4    44.2   {OUT GND OUT}        {IB -}
    pd_bias     1     0.5  55     {IB GND}             {PD}
} {
    set right [device_group amp $name nfet $w $l $strips $gates $x $lower_edge 1]
}
gatebar sink2 1 1 2

# miller capacitors beside the nmos row, top plates joined above them, bottom plates below
set cap_x 89.5
set cap_y 0
set out_y [expr {$cap_y + 14.65}]
set zero_y [expr {$cap_y - 14.65}]
set rz_x [expr {$cap_x + 33}]
set out_x [expr {$cap_x + 14}]
reach amp OUT $out_x
reach amp n2 $rz_x

set right_x [expr {max($upper_right, $right, $rz_x) + 2}]
foreach net {INP INN OUT PD PDB IB VDD GND} {
    reach amp $net $right_x
}
lay_tracks amp
stubs amp
check_stubs amp

set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 27 l 27 nx 2]
getcell $cell child 0 0 parent [um $cap_x] [um $cap_y]
identify comp
rect metal4 [expr {$cap_x - 29}] [expr {$out_y - 0.35}] [expr {$out_x + 0.3}] [expr {$out_y + 0.35}]
foreach dx {-16 14} {
    rect metal4 [expr {$cap_x + $dx - 0.3}] [expr {$cap_y + 12}] [expr {$cap_x + $dx + 0.3}] $out_y
}
rect metal4 [expr {$out_x - 0.3}] $out_y [expr {$out_x + 0.3}] $track(amp,OUT)
via $out_x $track(amp,OUT) 3 4
rect metal4 [expr {$cap_x - 1.1}] [expr {$zero_y - 0.35}] [expr {$rz_x + 0.3}] [expr {$zero_y + 0.35}]
foreach dx {-0.86 29.2} {
    rect metal4 [expr {$cap_x + $dx - 0.24}] $zero_y [expr {$cap_x + $dx + 0.24}] [expr {$cap_y - 12}]
}

# nulling resistor, zero at the bottom, n2 at the top
set rz_y [expr {$cap_y - 3}]
set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 w 1 l 30 wmax 1]
getcell $cell child 0 0 parent [um $rz_x] [um $rz_y]
identify rz
via $rz_x [expr {$rz_y - 16}] 1 4
rect metal4 [expr {$rz_x - 0.3}] [expr {$rz_y - 16}] [expr {$rz_x + 0.3}] $zero_y
via $rz_x [expr {$rz_y + 16}] 1 4
rect metal4 [expr {$rz_x - 0.3}] [expr {$rz_y + 16}] [expr {$rz_x + 0.3}] $track(amp,n2)
via $rz_x $track(amp,n2) 3 4

foreach net {INP INN OUT PD PDB IB VDD GND} {
    set y $track(amp,$net)
    set half [expr {$track_width(amp,$net) / 2}]
    pin $net metal3 [expr {$right_x - 1.5}] [expr {$y - $half}] [expr {$right_x + 0.35}] [expr {$y + $half}]
}

finish ref_amp_source
