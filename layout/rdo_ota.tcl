source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] rows.tcl]
drc off
load rdo_ota -silent

set lower_edge 0
set track_pitch 0.75

# channel tracks, lowest first
set tracks {
    GND
    IB
    PD
    vcn
    foldl
    foldr
    mirror
    OUT
    srcl
    srcr
    vcp
    vbp
    tail
    INP
    INN
    PDB
    VDD
}
set first_track [expr {$lower_edge + 1.1}]
set upper_edge [expr {$first_track + ([llength $tracks] - 1) * $track_pitch + 1.1}]
track_heights ota $tracks $first_track $track_pitch {}

# pmos row: bias, tail, the pair ABBAABBA, the mirror ABBA and its cascodes side by side
set x 2
foreach {name w l strips gates body} {
    pdbp     1   0.5  {vbp VDD}          {PDB}       VDD
    pbp      8   4    {vbp VDD}          {vbp}       VDD
    pcn      8   4    {vcn VDD}          {vbp}       VDD
    tail     8   4    {tail VDD tail VDD} {vbp vbp vbp} VDD
    pair     10  1    {foldl tail foldr tail foldl tail foldr tail foldl} {INP INN INN INP INP INN INN INP} tail
    mirrors  8   4    {srcl VDD srcr VDD srcl} {mirror mirror mirror mirror} VDD
    pcasl    16  4    {srcl mirror srcl} {vcp vcp}  VDD
    pcasr    16  4    {srcr OUT srcr}    {vcp vcp}   VDD
    pdmir    1   0.5  {mirror VDD}       {PDB}       VDD
    pcp      1   20   {vcp VDD}          {vcp}       VDD
    pdcp     1   0.5  {vcp VDD}          {PDB}       VDD
} {
    # the pair's well is on its own net, so it keeps the well spacing from its neighbours
    if {$name in {pair mirrors}} {
        set x [expr {$x + 3}]
    }
    set right [place ota $name pfet $w $l $strips $gates $x $upper_edge -1 $body]
    set x [expr {$right + 0.8}]
}
set right_x $x

# nmos row: bias, the folding sinks ABBAABBA and the cascodes side by side
set x 2
foreach {name w l strips gates} {
    pdib     1   0.5  {IB GND}           {PD}
    ib       4   4    {IB GND IB GND IB GND IB GND IB GND IB} {IB IB IB IB IB IB IB IB IB IB}
    nbp      4   4    {vbp GND}          {IB}
    ncp      4   4    {vcp GND}          {IB}
    sinks    4   4    {foldl GND foldr GND foldl GND foldr GND foldl} {IB IB IB IB IB IB IB IB}
    casl     4   2    {foldl mirror foldl} {vcn vcn}
    casr     4   2    {foldr OUT foldr}  {vcn vcn}
    ncn      1.5 10   {vcn GND}          {vcn}
    pdout    1   0.5  {OUT GND}          {PD}
} {
    set right [place ota $name nfet $w $l $strips $gates $x $lower_edge 1]
    set x [expr {$right + 0.8}]
}
set right_x [expr {max($right_x, $x)}]

# every port leaves at the right end of its track
set ports {INP INN OUT PD PDB IB VDD GND}
foreach net $ports {
    reach ota $net $right_x
}
lay_tracks ota
stubs ota
check_stubs ota
foreach net $ports {
    set y $track(ota,$net)
    pin $net metal3 [expr {$right_x - 1}] [expr {$y - 0.2}] [expr {$right_x + 0.35}] [expr {$y + 0.2}]
}

finish rdo_ota
