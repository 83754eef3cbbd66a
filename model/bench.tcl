set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]

proc fail {message} {
    puts stderr "model bench: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDIG PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set run_dir $::env(SIGNOFF_DIR)
cd $run_dir
set vdd $::env(SIGNOFF_VDD)
set vdig $::env(SIGNOFF_VDIG)
set osdi [file join $root build model minstim_driver.osdi]
if {![file readable $osdi]} {
    fail "$osdi is missing; make model builds it"
}

# every deck runs in the corner's own folder, one thread each
set handle [open [file join $run_dir .spiceinit] w]
puts $handle "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
close $handle

proc run_deck {name text} {
    set handle [open $name.sp w]
    puts -nonewline $handle $text
    close $handle
    if {[catch {exec ngspice -b $name.sp -o $name.log 2>@1} output]} {
        fail "ngspice failed on $name.sp: $output"
    }
    set handle [open $name.log r]
    set lines [split [read $handle] "\n"]
    close $handle
    foreach line $lines {
        if {[regexp -nocase {\merror\M|aborted|too small|singular} $line]} {
            fail "$name.log: $line"
        }
    }
}

proc read_plot {name} {
    if {[catch {measure::read_raw $name} plots]} {
        fail $plots
    }
    return $plots
}

proc read_vector {plots name} {
    if {[catch {measure::vector $plots $name} values]} {
        fail $values
    }
    return $values
}

proc interpolate {drops currents drop} {
    if {[catch {measure::value_at $drops $currents $drop} value]} {
        fail $value
    }
    return $value
}

# the record must reach the end of its sweep, or a transient stopped early
proc check_end {values last label} {
    if {[llength $values] < 2 || abs([lindex $values end] - $last) > 1e-6} {
        fail "$label ends at [lindex $values end], expected $last"
    }
}

# same headroom term as the model
proc headroom {ratio sharpness} {
    if {abs($ratio) > 1} {
        set sign [expr {$ratio > 0 ? 1.0 : -1.0}]
        return [expr {$sign / pow(1.0 + pow(abs($ratio), -$sharpness), 1.0 / $sharpness)}]
    }
    return [expr {$ratio / pow(1.0 + pow(abs($ratio), $sharpness), 1.0 / $sharpness)}]
}

proc fit_error {drops ratios knee sharpness} {
    set total 0.0
    foreach drop $drops ratio $ratios {
        set total [expr {$total + ([headroom [expr {$drop / $knee}] $sharpness] - $ratio) ** 2}]
    }
    return $total
}

# knee by a logarithmic scan from 10 mV to 1 V, refined by golden section
proc fit_knee {drops ratios sharpness} {
    set steps 60
    set best_error Inf
    set best_index 0
    for {set index 0} {$index <= $steps} {incr index} {
        set knee [expr {0.01 * 100.0 ** (double($index) / $steps)}]
        set error [fit_error $drops $ratios $knee $sharpness]
        if {$error < $best_error} {
            set best_error $error
            set best_index $index
        }
    }
    set low [expr {log(0.01 * 100.0 ** (double(max($best_index - 1, 0)) / $steps))}]
    set high [expr {log(0.01 * 100.0 ** (double(min($best_index + 1, $steps)) / $steps))}]
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set iteration 0} {$iteration < 40} {incr iteration} {
        set left [expr {$high - $golden * ($high - $low)}]
        set right [expr {$low + $golden * ($high - $low)}]
        if {[fit_error $drops $ratios [expr {exp($left)}] $sharpness] < [fit_error $drops $ratios [expr {exp($right)}] $sharpness]} {
            set high $right
        } else {
            set low $left
        }
    }
    set knee [expr {exp(($low + $high) / 2.0)}]
    return [list $knee [fit_error $drops $ratios $knee $sharpness]]
}

# sharpness from 1 to 64 in quarter octaves, each with its best knee
proc fit_headroom {drops ratios} {
    set best {}
    set best_error Inf
    for {set step 0} {$step <= 24} {incr step} {
        set sharpness [expr {2.0 ** ($step / 4.0)}]
        lassign [fit_knee $drops $ratios $sharpness] knee error
        if {$error < $best_error} {
            set best_error $error
            set best [list $knee $sharpness]
        }
    }
    return $best
}

# drops and currents of a ramp, in rising drop, normalised to the current at the top drop
proc ramp_ratios {drops currents} {
    set drops [lreverse $drops]
    set currents [lreverse $currents]
    set top [lindex $currents end]
    if {$top <= 0} {
        fail "no current at the top of a drop ramp"
    }
    set ratios {}
    foreach current $currents {
        lappend ratios [expr {$current / $top}]
    }
    return [list $drops $ratios]
}

set header $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set include [file join $root bench include]
set spice [file join $root spice]

# drivers: full scale against drop, bit currents at 1 V, code 1 near its knee
set drivers [string map [list @HEADER@ $header @NETLIST@ $netlist @INCLUDE@ $include @SPICE@ $spice @VDD@ $vdd] {minstim model fit, both drivers with the bias block

.include @HEADER@
.include @NETLIST@
.include @INCLUDE@/ibias_source.spice
.include @INCLUDE@/driver_pair.spice
.include @SPICE@/sink_driver.spice
.include @SPICE@/source_driver.spice

vdd vdd 0 {vdd}

* control lines through 1 kOhm
vpd pd_in 0 0
rpd pd_in pd 1k
vpdb pdb_in 0 {vdd}
rpdb pdb_in pdb 1k
vd0 d0_in 0 {vdd}
rd0 d0_in d0 1k
vd1 d1_in 0 {vdd}
rd1 d1_in d1 1k
vd2 d2_in 0 {vdd}
rd2 d2_in d2 1k
vd3 d3_in 0 {vdd}
rd3 d3_in d3 1k
vd4 d4_in 0 {vdd}
rd4 d4_in d4 1k

xdrivers elec_snk elec_src d0 d1 d2 d3 d4 pd pdb vdd driver_pair

* both drops ramp from 1.25 V to 50 mV in 1.2 s, because a DC sweep of these drivers falls back
* to gmin stepping at every point, while each step of the slow ramp converges in a few iterations
velec_snk elec_snk 0 pwl(0 1.25 1.2 0.05)
velec_src elec_src vdd pwl(0 -1.25 1.2 -0.05)

.control
set filetype=ascii

* code 31
tran 10m 1.2 0 10m
let drop_snk = v(elec_snk)
let drop_src = v(vdd) - v(elec_src)
let isnk = -i(velec_snk)
let isrc = i(velec_src)
settype voltage drop_snk drop_src
write ramp_31.raw drop_snk drop_src isnk isrc

* one bit at a time at 1 V drop
alter @velec_snk[pwl] = [ 0 1.0 1 1.0 ]
alter @velec_src[pwl] = [ 0 -1.0 1 -1.0 ]
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
alter vd4 dc = @VDD@
op
let isnk = -i(velec_snk)
let isrc = i(velec_src)
write bit_4.raw isnk isrc
alter vd4 dc = 0
alter vd3 dc = @VDD@
op
let isnk = -i(velec_snk)
let isrc = i(velec_src)
write bit_3.raw isnk isrc
alter vd3 dc = 0
alter vd2 dc = @VDD@
op
let isnk = -i(velec_snk)
let isrc = i(velec_src)
write bit_2.raw isnk isrc
alter vd2 dc = 0
alter vd1 dc = @VDD@
op
let isnk = -i(velec_snk)
let isrc = i(velec_src)
write bit_1.raw isnk isrc
alter vd1 dc = 0
alter vd0 dc = @VDD@
op
let isnk = -i(velec_snk)
let isrc = i(velec_src)
write bit_0.raw isnk isrc

* code 1 from 0.4 V to 20 mV, for the units' share of the knee
alter @velec_snk[pwl] = [ 0 0.4 0.38 0.02 ]
alter @velec_src[pwl] = [ 0 -0.4 0.38 -0.02 ]
tran 10m 0.38 0 10m
let drop_snk = v(elec_snk)
let drop_src = v(vdd) - v(elec_src)
let isnk = -i(velec_snk)
let isrc = i(velec_src)
settype voltage drop_snk drop_src
write ramp_1.raw drop_snk drop_src isnk isrc
.endc
.end
}]

# whole channel from a supply ramp, powered up with zero codes and the readout lines low as in a
# stimulation phase, at 2.5 V and then at 4.6 V
set quiescent [string map [list @HEADER@ $header @NETLIST@ $netlist @INCLUDE@ $include @SPICE@ $spice @PDK@ $::env(PDK_ROOT)] {minstim model fit, quiescent current of the channel at 2.5 V and 4.6 V

.include @HEADER@
.include @NETLIST@
.include @INCLUDE@/ibias_source.spice
.include @SPICE@/sink_driver.spice
.include @SPICE@/source_driver.spice
.include @SPICE@/core.spice
.include @SPICE@/minstim.spice
.include @PDK@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies through sense sources
vsupply vdd_src 0 pwl(0 0 10u 2.5 40u 2.5 50u 4.6)
rsupply vdd_src vdd_sense 1
vsense_vdd vdd_sense vdd 0
vdigital vdig_src 0 pwl(0 0 10u {vdig})
rdigital vdig_src vdig_sense 1
vsense_vdig vdig_sense vdig 0
xibias ibias_bench vdd_src ibias_source
vsense_ibias ibias_bench ibias 0

* power-down released at 20 us, return electrode grounded
vpd pd_src 0 pwl(0 0 10u {vdig} 20u {vdig} 20.005u 0)
rpd pd_src pd 1k
vtie_gnd tie_gnd_src 0 pwl(0 0 10u {vdig})
rtie_gnd tie_gnd_src tie_gnd 1k
rquiet quiet 0 1k

xchannel elec ret ibias pd quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet tie_gnd quiet quiet quiet hi lo vdig vdd 0 minstim
rhi hi 0 1meg
rlo lo 0 1meg

* electrode load
rseries elec cap_top 2k
cdouble cap_top ret 500n

.control
set filetype=ascii
save time i(vsense_vdd) i(vsense_vdig) i(vsense_ibias)
* the iq deck's tolerance for this long transient, where its active current moved by 0.05%
option reltol=1e-3
tran 0.2u 70u 0 0.2u
write quiescent.raw i(vsense_vdd) i(vsense_vdig) i(vsense_ibias)
.endc
.end
}]

run_deck drivers $drivers
run_deck quiescent $quiescent

# bit currents and lsb
set polarities {sink source}
set current_vectors {sink i(isnk) source i(isrc)}
set drop_vectors {sink v(drop_snk) source v(drop_src)}
set ramp [read_plot ramp_31.raw]
set ramp_low [read_plot ramp_1.raw]
foreach polarity $polarities {
    set name [dict get $current_vectors $polarity]
    set drops [read_vector $ramp [dict get $drop_vectors $polarity]]
    set currents [read_vector $ramp $name]
    check_end $drops 0.05 "$polarity drop ramp at code 31"
    dict set ramp_drops $polarity [lreverse $drops]
    dict set ramp_currents $polarity [lreverse $currents]
    set full_scale [interpolate [dict get $ramp_drops $polarity] [dict get $ramp_currents $polarity] 1.0]
    dict set reference $polarity $full_scale
    set lsb [expr {$full_scale / 31.0}]
    dict set lsbs $polarity $lsb
    set set_31 0.0
    for {set bit 0} {$bit < 5} {incr bit} {
        set value [read_vector [read_plot bit_$bit.raw] $name]
        if {[llength $value] != 1} {
            fail "bit $bit: expected one operating point"
        }
        dict set bit_errors $polarity $bit [expr {$value / ((1 << $bit) * $lsb) - 1.0}]
        set set_31 [expr {$set_31 + $value}]
        if {$bit == 0} {
            set set_1 $value
        }
    }

    # knee at codes 31 and 1: the units set the part common to every code, the cascode the part
    # that grows with the current
    lassign [ramp_ratios $drops $currents] fit_drops fit_ratios
    lassign [fit_headroom $fit_drops $fit_ratios] knee_31 sharpness
    set low_drops [read_vector $ramp_low [dict get $drop_vectors $polarity]]
    check_end $low_drops 0.02 "$polarity drop ramp at code 1"
    lassign [ramp_ratios $low_drops [read_vector $ramp_low $name]] fit_drops fit_ratios
    lassign [fit_headroom $fit_drops $fit_ratios] knee_1
    set cascode [expr {($knee_31 - $knee_1) / ($set_31 - $set_1)}]
    if {$cascode < 0} {
        fail "$polarity knee at code 31 ($knee_31 V) lies below that at code 1 ($knee_1 V)"
    }
    dict set knees $polarity $knee_31
    dict set sharpnesses $polarity $sharpness
    dict set cascodes $polarity $cascode
    dict set unit_drops $polarity [expr {$knee_1 - $set_1 * $cascode}]
}

# quiescent current: vdd at both supplies, vdig and the bias pin at 2.5 V
set plots [read_plot quiescent.raw]
set times [read_vector $plots time]
check_end $times 70e-6 "quiescent transient"
set iq_low [measure::average $times [read_vector $plots i(vsense_vdd)] 30e-6 40e-6]
set iq_high [measure::average $times [read_vector $plots i(vsense_vdd)] 60e-6 70e-6]
set iq_vdig [measure::average $times [read_vector $plots i(vsense_vdig)] 30e-6 40e-6]
set iq_ibias [measure::average $times [read_vector $plots i(vsense_ibias)] 30e-6 40e-6]
set iq_slope [expr {($iq_high - $iq_low) / (4.6 - 2.5)}]

# model card
set card ".model stage minstim_driver"
foreach polarity $polarities {
    append card "\n+ lsb_$polarity=[dict get $lsbs $polarity]"
    for {set bit 0} {$bit < 5} {incr bit} {
        append card " ${polarity}_error$bit=[dict get $bit_errors $polarity $bit]"
    }
    append card "\n+ unit_drop_$polarity=[dict get $unit_drops $polarity]"
    append card " cascode_resistance_$polarity=[dict get $cascodes $polarity]"
    append card " sharpness_$polarity=[dict get $sharpnesses $polarity]"
}
append card "\n+ iq_vdd=$iq_low iq_vdd_slope=$iq_slope iq_vdd_at=2.5"
append card "\n+ iq_vdig=$iq_vdig iq_ibias=$iq_ibias"

# one phase of each polarity, code and supply into the electrode load, from an uncharged
# capacitor. The bias pin draws from the supply, as the bench source does.
set supplies {2.5 3.0 3.5 4.0 4.6}
set codes {1 4 8 16 24 31}
set phases {}
set measures {}
set vectors {}
foreach polarity $polarities {
    foreach supply $supplies {
        foreach code $codes {
            set tag ${polarity}_[string map {. v} $supply]_$code
            set supply_node supply_$tag
            set elec elec_$tag
            set cap cap_$tag
            lappend phases "vsupply_$tag $supply_node 0 $supply" "vdigital_$tag digital_$tag 0 $vdig"
            lappend phases "n$tag $elec $supply_node digital_$tag $supply_node 0 stage code_$polarity=$code"
            if {$polarity eq "sink"} {
                lappend phases "cdouble_$tag $supply_node $cap 500n ic=0" "rseries_$tag $cap $elec 2k"
                lappend measures "let delivered_$tag = (v($supply_node) - v($elec)) * (v($cap) - v($elec)) / 2000"
            } else {
                lappend phases "rseries_$tag $elec $cap 2k" "cdouble_$tag $cap 0 500n ic=0"
                lappend measures "let delivered_$tag = v($elec) * (v($elec) - v($cap)) / 2000"
            }
            lappend measures "let drawn_$tag = -v($supply_node) * i(vsupply_$tag) - v(digital_$tag) * i(vdigital_$tag)"
            lappend vectors delivered_$tag drawn_$tag
        }
    }
}

set model [string map [list @OSDI@ $osdi @CARD@ $card @VDD@ $vdd @VDIG@ $vdig @PHASES@ [join $phases \n] @MEASURES@ [join $measures \n] @VECTORS@ $vectors] {minstim output stage model at the fitted parameters

@CARD@

* full scale against drop at the corner's supply
vsupply supply 0 @VDD@
vdigital digital 0 @VDIG@
velec_snk elec_snk 0 1.0
nsink elec_snk supply digital supply 0 stage code_sink=31
velec_src elec_src supply -1.0
nsource elec_src supply digital supply 0 stage code_source=31

@PHASES@

.control
pre_osdi @OSDI@
set filetype=ascii
dc velec_snk 0.3 1.2 0.01
let drop = v(elec_snk)
let current = -i(velec_snk)
settype voltage drop
settype current current
write model_sink.raw drop current
dc velec_src -1.2 -0.3 0.01
let drop = v(supply) - v(elec_src)
let current = i(velec_src)
settype voltage drop
settype current current
write model_source.raw drop current
tran 0.5u 200u 0 0.5u uic
@MEASURES@
write phase.raw @VECTORS@
.endc
.end
}]
run_deck model $model

# model against transistors over 0.3 to 1.2 V
foreach polarity $polarities {
    set plots [read_plot model_$polarity.raw]
    set drops [read_vector $plots v(drop)]
    set currents [read_vector $plots i(current)]
    if {[llength $drops] != 91} {
        fail "model $polarity sweep has [llength $drops] points, expected 91"
    }
    set worst 0.0
    foreach drop $drops current $currents {
        set transistors [interpolate [dict get $ramp_drops $polarity] [dict get $ramp_currents $polarity] $drop]
        set worst [expr {max($worst, abs($current - $transistors))}]
    }
    dict set errors $polarity [expr {100.0 * $worst / [dict get $reference $polarity]}]
}

# efficiency of each phase, from the first step because a uic transient keeps no point at zero.
# The sweep goes to a table in the run folder and full scale at 2.5 V to the figures.
set plots [read_plot phase.raw]
set times [read_vector $plots time]
check_end $times 200e-6 "phase transient"
set start [lindex $times 0]
if {$start > 1e-6} {
    fail "phase transient record starts at $start s"
}
set table [open model_efficiency.csv w]
puts $table "# generated by model/bench.tcl from the model fitted at $::env(SIGNOFF_CORNER)"
puts $table "polarity,supply_v,code,efficiency_pct"
foreach polarity $polarities {
    foreach supply $supplies {
        foreach code $codes {
            set tag ${polarity}_[string map {. v} $supply]_$code
            set delivered [measure::charge $times [read_vector $plots delivered_$tag] $start 200e-6]
            set drawn [measure::charge $times [read_vector $plots drawn_$tag] $start 200e-6]
            if {$drawn <= 0} {
                fail "no energy drawn in phase $tag"
            }
            set efficiency [expr {100.0 * $delivered / $drawn}]
            puts $table "$polarity,$supply,$code,$efficiency"
            if {$supply == 2.5 && $code == 31} {
                dict set efficiencies $polarity $efficiency
            }
        }
    }
}
close $table

# figures, sink first
foreach polarity $polarities {
    puts "lsb_ua = [expr {[dict get $lsbs $polarity] * 1e6}]"
}
foreach polarity $polarities {
    set largest 0.0
    foreach {bit error} [dict get $bit_errors $polarity] {
        if {abs($error) > abs($largest)} {
            set largest $error
        }
    }
    puts "bit_error_pct = [expr {100.0 * $largest}]"
}
foreach polarity $polarities {
    puts "knee_v = [dict get $knees $polarity]"
}
foreach polarity $polarities {
    puts "cascode_ohm = [dict get $cascodes $polarity]"
}
puts "iq_ua = [expr {($iq_low + $iq_vdig + $iq_ibias) * 1e6}]"
foreach polarity $polarities {
    puts "fs_error_pct = [dict get $errors $polarity]"
}
foreach polarity $polarities {
    puts "efficiency_pct = [dict get $efficiencies $polarity]"
}
