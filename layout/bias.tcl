source [file join [file dirname [info script]] draw.tcl]
drc off
load bias -silent

# kit transistor from its left ring at x0, as device_group does, but with its body on any
# net ("-" for none), for the cascodes whose wells sit at their sources
proc place {channel name type w l strips gates body x0 edge side} {
    set nf [llength $gates]
    set pitch [expr {$l + 0.29}]
    set ringx [expr {($nf * $pitch + 0.29) / 2 + 0.525}]
    set ringy [expr {$w / 2.0 + ($type eq "nfet" ? 0.965 : 1.01)}]
    set x [expr {$x0 + $ringx}]
    set y [expr {$edge - $side * $ringy}]
    mos $name $type $x $y $w $l $nf
    set k 0
    foreach net $strips {
        if {$net ne "-"} {
            terminal $channel $net [sx $name $k] $y
        }
        incr k
    }
    set j 1
    foreach net $gates {
        if {$net ne "-"} {
            terminal $channel $net [fx $name $j] [py $name $side]
        }
        incr j
    }
    if {$body ne "-"} {
        terminal $channel $body $x0 $y
    }
    return [expr {$x + $ringx}]
}

# three single-finger devices in one ring, the centre one between the two halves of its
# mirror, a dummy at each end tied to the ring away from the channel, gates barred together
proc centroid {channel names strips gate type w l body x0 edge side} {
    set diffusion [expr {$l + 0.58}]
    set step [expr {$diffusion + 0.6}]
    set guard [expr {2 * $step + 0.525}]
    set ringx [expr {($l + 0.58) / 2 + $guard}]
    set ringy [expr {$w / 2.0 + ($type eq "nfet" ? 0.965 : 1.01)}]
    set x [expr {$x0 + $ringx}]
    set y [expr {$edge - $side * $ringy}]
    lassign $names left centre right
    mos $centre $type $x $y $w $l 1 set_x_to_guard $guard
    mos $left $type [expr {$x - $step}] $y $w $l 1 guard 0
    mos $right $type [expr {$x + $step}] $y $w $l 1 guard 0
    foreach suffix {left right} offset [list [expr {-2 * $step}] [expr {2 * $step}]] {
        mos ${centre}_$suffix $type [expr {$x + $offset}] $y $w $l 1 guard 0
        dummy ${centre}_$suffix [expr {-$side}]
    }
    foreach name $names pair $strips {
        terminal $channel [lindex $pair 0] [sx $name 0] $y
        terminal $channel [lindex $pair 1] [sx $name 1] $y
    }
    set half [expr {($l - 0.04) / 2}]
    set gy [py $centre $side]
    rect metal1 [expr {[fx $left 1] - $half}] [expr {$gy - 0.115}] [expr {[fx $right 1] + $half}] [expr {$gy + 0.115}]
    terminal $channel $gate [fx $centre 1] $gy
    terminal $channel $body $x0 $y
    return [expr {$x + $ringx}]
}

set lower_edge 0
set track_pitch 0.75

# channel tracks, lowest first; the string's top joins share one track
set bias_tracks {
    GND
    PD
    PDB
    IBIAS
    n_ref
    n_src
    n_src_top
    n_feed
    IREF_SRC
    VREF_SRC
    ncas
    ngate
    {join_35 join_79 join_1416 join_1820}
    ncas_mid
    VTH_LO
    VTH_HI
    VREF_SNK
    pcas
    pgate
    p_ref
    p_snk
    IREF_SNK
    IB_SERVO_SNK
    IB_REF_SNK
    IB_SERVO_SRC
    IB_REF_SRC
    IB_CMP_HI
    IB_CMP_LO
    IB_RDO
    IB_RET
    VDD
}
set first_track [expr {$lower_edge + 1.1}]
set upper_edge [expr {$first_track + ([llength $bias_tracks] - 1) * $track_pitch + 1.1}]
track_heights bias $bias_tracks $first_track $track_pitch {}

# pmos row: pin switch, power-down switches, the sinking reference mirror A D B, cascodes on their
# own wells 3 um clear of the VDD wells, then every other output of pgate
set x 0
foreach {name w l strips gates} {
    pin_p    20 0.5 {IBIAS ncas} {PD}
    pd_pgate 1  0.5 {pgate VDD}  {PDB}
    pd_pcas  1  0.5 {pcas VDD}   {PDB}
} {
    set x [expr {[device_group bias $name pfet $w $l $strips $gates $x $upper_edge -1] + 0.8}]
}
# the pmos mirror gets a ring for each device, since one ring round all three would leave the
# centre diffusion beyond the 15 um latch-up reach of its tap
foreach name {p_snk_a p_diode p_snk_b} pair {{p_snk VDD} {VDD p_ref} {VDD p_snk}} {
    set ringx [expr {10.58 / 2 + 0.6 + 10.58 + 0.525}]
    set y [expr {$upper_edge + 31.01}]
    matched $name pfet [expr {$x + $ringx}] $y 60 10 1
    terminal bias [lindex $pair 0] [sx $name 0] $y
    terminal bias [lindex $pair 1] [sx $name 1] $y
    terminal bias pgate [fx $name 1] [py $name -1]
    terminal bias VDD $x $y
    set x [expr {$x + 2 * $ringx + 0.8}]
}
set x [expr {[place bias p_diode_cas pfet 60 2 {pgate p_ref} {pcas} p_ref [expr {$x + 3}] $upper_edge -1] + 3}]
set x [expr {[place bias p_snk_cas pfet 120 2 {IREF_SNK p_snk} {pcas} p_snk $x $upper_edge -1] + 3}]
foreach {name w net} {
    p_vref      30 VREF_SNK
    p_string    60 VTH_HI
    p_servo_snk 15 IB_SERVO_SNK
    p_ref_snk   15 IB_REF_SNK
    p_servo_src 15 IB_SERVO_SRC
    p_ref_src   15 IB_REF_SRC
    p_cmp_hi    15 IB_CMP_HI
    p_cmp_lo    15 IB_CMP_LO
    p_rdo       30 IB_RDO
    p_ret       15 IB_RET
} {
    set x [expr {[device_group bias $name pfet $w 10 [list $net VDD] {pgate} $x $upper_edge -1] + 0.8}]
}
set right_x $x

# nmos row: pin switch, power-down switches, the sourcing reference mirror and the cascodes
set x 4.6
foreach {name w l strips gates} {
    pin_n    20 0.5 {IBIAS ncas} {PDB}
    pd_ngate 1  0.5 {ngate GND}  {PD}
    pd_ncas  1  0.5 {ncas GND}   {PD}
} {
    set x [expr {[device_group bias $name nfet $w $l $strips $gates $x $lower_edge 1] + 0.8}]
}
set x [expr {[centroid bias {n_src_a n_diode n_src_b} {{n_src GND} {GND n_ref} {GND n_src}} ngate \
    nfet 20 10 GND $x $lower_edge 1] + 0.8}]
foreach {name w l strips gates} {
    n_diode_cas 20 2  {ngate n_ref}         {ncas}
    n_src_cas   40 2  {n_src_top n_src}     {ncas}
    n_src_top   40 2  {IREF_SRC n_src_top}  {VDD}
    n_feed      20 10 {n_feed GND}          {ngate}
    n_feed_cas  20 2  {pcas n_feed}         {ncas}
    n_vref      10 10 {VREF_SRC GND}        {ngate}
} {
    set x [expr {[device_group bias $name nfet $w $l $strips $gates $x $lower_edge 1] + 0.8}]
}

# resistor string, 22 units of 30 um with a dummy at each end. Series units merge in LVS.
# Order, left to right: base, VREF_SRC, base, VREF_SNK, base, ncas, base, pcas, base, VTH_HI,
# VTH_LO, ncas, pcas, base, ncas, base, VREF_SNK, base, VREF_SRC, base.
set unit_pitch 1.48
set string_x [expr {$x + 1 + 17}]
set string_y [expr {$lower_edge - 18.3}]
set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p69 w 1 l 30 wmax 1 nx 22 \
    viagl 60 viagr 60 viagt 60 viagb 60]
getcell $cell child 0 0 parent [um $string_x] [um $string_y]
identify string
proc unit {k} {
    global string_x unit_pitch
    return [expr {$string_x + ($k - 10.5) * $unit_pitch}]
}
set top_y [expr {$string_y + 16}]
set bottom_y [expr {$string_y - 16}]
set ring_left [expr {[unit 0] - 0.95 - 0.115}]
set ring_right [expr {[unit 21] + 0.95 + 0.115}]
foreach {k net} {
    1 VTH_LO 2 VDD 3 join_35 4 VREF_SNK 5 join_35 6 ncas 7 join_79 8 pgate 9 join_79
    10 VTH_HI 11 VTH_LO 12 ncas_mid 13 pcas 14 join_1416 15 ncas_mid 16 join_1416 17 GND
    18 join_1820 19 VREF_SRC 20 join_1820
} {
    terminal bias $net [unit $k] $top_y
}
terminal bias GND $ring_left $string_y

# dummy units on the ring at both ends
foreach k {0 21} side {-1 1} {
    set ring [expr {$side < 0 ? $ring_left : $ring_right}]
    foreach end {-1 1} {
        set y [expr {$string_y + $end * 16}]
        rect metal1 $ring [expr {$y - 1.05}] [expr {[unit $k] - $side * 0.45}] [expr {$y + 1.05}]
    }
    rect metal1 [expr {$ring - 0.115}] [expr {$string_y - 17.05}] [expr {$ring + 0.115}] [expr {$string_y + 17.05}]
}

# joins under the string on a channel of their own
set string_tracks {
    {join_13 join_57 join_1618}
    join_914
    ncas_low
    pcas_low
    snk_low
    src_low
    GND
    ngate
    VCM
}
track_heights string $string_tracks [expr {$string_y - 17.76 - 1.1}] -$track_pitch {}
foreach {k net} {
    1 join_13 2 src_low 3 join_13 4 snk_low 5 join_57 6 ncas_low 7 join_57 8 pcas_low
    9 join_914 10 VCM 11 VCM 12 ncas_low 13 pcas_low 14 join_914 15 ngate 16 join_1618
    17 snk_low 18 join_1618 19 src_low 20 GND
} {
    terminal string $net [unit $k] $bottom_y
}
terminal string GND $ring_right [expr {$string_y - 8}]

# ngate leaves the string's channel up a column beside the ring
set column_x [expr {$ring_right + 1.5}]
set right_x [expr {max($right_x, $column_x + 2)}]
reach string ngate $column_x
reach bias ngate $column_x
set vcm_x [expr {$ring_left - 1}]
reach string VCM $vcm_x

# ports on the tracks at the right end
set ports {IBIAS IREF_SNK IREF_SRC VREF_SNK VREF_SRC VTH_HI VTH_LO IB_SERVO_SNK IB_REF_SNK
    IB_SERVO_SRC IB_REF_SRC IB_RDO IB_CMP_HI IB_CMP_LO IB_RET PD PDB VDD GND}
foreach net $ports {
    reach bias $net $right_x
}
lay_tracks bias
stubs bias
lay_tracks string
stubs string
via $column_x $track(string,ngate) 2 3
column bias ngate $column_x $track(string,ngate)
check_stubs bias
check_stubs string
foreach net $ports {
    set y $track(bias,$net)
    pin $net metal3 [expr {$right_x - 0.5}] [expr {$y - 0.2}] [expr {$right_x + 0.35}] [expr {$y + 0.2}]
}
set y $track(string,VCM)
pin VCM metal3 [expr {$vcm_x - 0.35}] [expr {$y - 0.2}] [expr {$vcm_x + 0.5}] [expr {$y + 0.2}]

finish bias
