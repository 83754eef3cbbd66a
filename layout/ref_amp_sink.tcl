source [file join [file dirname [info script]] draw.tcl]
drc off
load ref_amp_sink -silent

set lower_edge 14.5

# channel tracks, lowest first
set tracks {
    GND
    PD
    IB
    n1
    n2
    OUT
    INP
    INN
    tail
    pbias
    PDB
    VDD
}
set last [track_heights amp $tracks [expr {$lower_edge + 1.1}] 0.75 {GND 0.8 VDD 0.8}]
set upper_edge [expr {$last + 1.2}]

# pmos row over the channel: bias, tail, the pair ABBA, the 30 uA source and its switch
set x 0
foreach {name w l strips gates} {
    bias_p   10  10   {pbias VDD}          {pbias}
    tail     10  10   {tail VDD tail}      {pbias -}
    pair     10  4    {n1 tail n2 tail n1} {INN INP INP INN}
    source2  15  4    {OUT VDD OUT VDD}    {pbias - -}
    pd_pbias 1   0.5  {pbias VDD}          {PDB}
} {
    set right [device_group amp $name pfet $w $l $strips $gates $x $upper_edge -1]
    set x [expr {$right + 0.8}]
}
set upper_right $right
gatebar tail -1 1 2
gatebar source2 -1 1 3

# nmos row under the channel: bias mirror, loads ABBA, second stage, clamp and switches
foreach {name w l x strips gates} {
    bias     5   10   0      {IB GND pbias}      {IB IB}
    loads    10  10   22.7   {n1 GND n2 GND n1}  {n1 - - -}
    stage2   20  2    66     {GND OUT GND OUT GND OUT GND OUT GND OUT GND} {- - - - n2 - - - - -}
    clamp    3   1    91     {INP GND}           {INP}
    pd_bias  1   0.5  94.4   {IB GND}            {PD}
    pd_out   4   0.5  97.3   {OUT GND}           {PD}
} {
    set right [device_group amp $name nfet $w $l $strips $gates $x $lower_edge 1]
}
gatebar bias 1 1 2
gatebar loads 1 1 4
gatebar stage2 1 1 10

# miller capacitors over the pmos row, top plates joined under them, bottom plates above
set cap_x 30
set cap_y [expr {$upper_edge + 33}]
set out_y [expr {$cap_y - 14.65}]
set zero_y [expr {$cap_y + 14.65}]
set rz_x [expr {$cap_x + 33}]
set rz_y [expr {$cap_y + 4}]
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
    rect metal4 [expr {$cap_x + $dx - 0.3}] $out_y [expr {$cap_x + $dx + 0.3}] [expr {$cap_y - 12}]
}
rect metal4 [expr {$out_x - 0.3}] $track(amp,OUT) [expr {$out_x + 0.3}] $out_y
via $out_x $track(amp,OUT) 3 4
rect metal4 [expr {$cap_x - 1.1}] [expr {$zero_y - 0.35}] [expr {$rz_x + 0.3}] [expr {$zero_y + 0.35}]
foreach dx {-0.86 29.2} {
    rect metal4 [expr {$cap_x + $dx - 0.24}] [expr {$cap_y + 12}] [expr {$cap_x + $dx + 0.24}] $zero_y
}

# nulling resistor, zero at the top, n2 at the bottom
set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 w 1 l 30 wmax 1]
getcell $cell child 0 0 parent [um $rz_x] [um $rz_y]
identify rz
via $rz_x [expr {$rz_y + 16}] 1 4
rect metal4 [expr {$rz_x - 0.3}] $zero_y [expr {$rz_x + 0.3}] [expr {$rz_y + 16}]
via $rz_x [expr {$rz_y - 16}] 1 4
rect metal4 [expr {$rz_x - 0.3}] $track(amp,n2) [expr {$rz_x + 0.3}] [expr {$rz_y - 16}]
via $rz_x $track(amp,n2) 3 4

foreach net {INP INN OUT PD PDB IB VDD GND} {
    set y $track(amp,$net)
    set half [expr {$track_width(amp,$net) / 2}]
    pin $net metal3 [expr {$right_x - 1.5}] [expr {$y - $half}] [expr {$right_x + 0.35}] [expr {$y + $half}]
}

finish ref_amp_sink
