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

# minimum of a function of one variable between low and high, by golden section
proc golden_minimum {function low high iterations} {
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set left [expr {$high - $golden * ($high - $low)}]
    set right [expr {$low + $golden * ($high - $low)}]
    set left_value [{*}$function $left]
    set right_value [{*}$function $right]
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        if {$left_value < $right_value} {
            set high $right
            set right $left
            set right_value $left_value
            set left [expr {$high - $golden * ($high - $low)}]
            set left_value [{*}$function $left]
        } else {
            set low $left
            set left $right
            set left_value $right_value
            set right [expr {$low + $golden * ($high - $low)}]
            set right_value [{*}$function $right]
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# knee by a logarithmic scan from 10 mV to 1 V, refined by golden section
proc fit_knee {drops ratios sharpness} {
    set steps 24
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
    set function [list apply {{drops ratios sharpness logarithm} {
        fit_error $drops $ratios [expr {exp($logarithm)}] $sharpness
    }} $drops $ratios $sharpness]
    set knee [expr {exp([golden_minimum $function $low $high 30])}]
    return [list $knee [fit_error $drops $ratios $knee $sharpness]]
}

# sharpness from 1 to 64 in half octaves, each with its best knee, refined by golden section
# between the neighbours of the best step
proc fit_headroom {drops ratios} {
    set best_error Inf
    set best_step 0
    for {set step 0} {$step <= 12} {incr step} {
        set error [lindex [fit_knee $drops $ratios [expr {2.0 ** ($step / 2.0)}]] 1]
        if {$error < $best_error} {
            set best_error $error
            set best_step $step
        }
    }
    set function [list apply {{drops ratios octaves} {
        lindex [fit_knee $drops $ratios [expr {2.0 ** $octaves}]] 1
    }} $drops $ratios]
    set sharpness [expr {2.0 ** [golden_minimum $function [expr {max($best_step - 1, 0) / 2.0}] [expr {min($best_step + 1, 12) / 2.0}] 20]}]
    return [list [lindex [fit_knee $drops $ratios $sharpness] 0] $sharpness]
}

# least-squares line, as slope and intercept
proc fit_line {xs ys} {
    set count [llength $xs]
    set x_mean [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set y_mean [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set product 0.0
    set square 0.0
    foreach x $xs y $ys {
        set product [expr {$product + ($x - $x_mean) * ($y - $y_mean)}]
        set square [expr {$square + ($x - $x_mean) ** 2}]
    }
    if {$square <= 0} {
        fail "line fit through [llength $xs] points at one abscissa"
    }
    set slope [expr {$product / $square}]
    return [list $slope [expr {$y_mean - $slope * $x_mean}]]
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

# The current steps are the bits alone at 1 V, and the headroom terms are fitted to the ramps of
# codes 2, 4, 8 and 16. Held out: the code-31 ramp (fs_error_pct) and the code-1 ramp below 1 V
# (code1_error_pct), from which no fitted number is taken.
set fit_codes {2 4 8 16}

# each bit alone from 1 V, for its current, to 20 mV past its knee
set ramps {}
foreach bit {0 1 2 3 4} {
    foreach line {0 1 2 3 4} {
        lappend ramps "alter vd$line dc = [expr {$line == $bit ? $vdd : 0}]"
    }
    lappend ramps "tran 5m 0.44 0 5m" "let drop_snk = v(elec_snk)" "let drop_src = v(vdd) - v(elec_src)"
    lappend ramps "let isnk = -i(velec_snk)" "let isrc = i(velec_src)" "settype voltage drop_snk drop_src"
    lappend ramps "write ramp_[expr {1 << $bit}].raw drop_snk drop_src isnk isrc"
}

# drivers: full scale against drop, then each bit
set drivers [string map [list @HEADER@ $header @NETLIST@ $netlist @INCLUDE@ $include @SPICE@ $spice @RAMPS@ [join $ramps \n]] {minstim model fit, both drivers with the bias block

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

* bits: 1 V to 0.4 V in 60 ms, then 5 mV a step, because the fitted sharpness of a code
* scatters with where its knee falls between the steps of a coarser ramp
alter @velec_snk[pwl] = [ 0 1.0 0.06 0.4 0.44 0.02 ]
alter @velec_src[pwl] = [ 0 -1.0 0.06 -0.4 0.44 -0.02 ]
@RAMPS@
.endc
.end
}]

# whole channel from a supply ramp, powered up with zero codes, both enables and the readout lines
# low as in a stimulation phase, at 2.5 V and then at 4.6 V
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

xchannel elec ret ibias pd quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet quiet tie_gnd quiet quiet quiet hi lo vdig vdd 0 minstim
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

# current steps from the bits alone at the start of their ramps, as the model adds them
set polarities {sink source}
set current_vectors {sink i(isnk) source i(isrc)}
set drop_vectors {sink v(drop_snk) source v(drop_src)}
foreach polarity $polarities {
    set bits {}
    foreach bit {0 1 2 3 4} {
        set plots [read_plot ramp_[expr {1 << $bit}].raw]
        set drops [read_vector $plots [dict get $drop_vectors $polarity]]
        check_end $drops 0.02 "$polarity drop ramp of bit $bit"
        if {abs([lindex $drops 0] - 1.0) > 1e-6} {
            fail "$polarity drop ramp of bit $bit starts at [lindex $drops 0] V, expected 1 V"
        }
        lappend bits [lindex [read_vector $plots [dict get $current_vectors $polarity]] 0]
    }
    set lsb [expr {[tcl::mathop::+ {*}$bits] / 31.0}]
    if {$lsb <= 0} {
        fail "$polarity bits carry no current"
    }
    dict set lsbs $polarity $lsb
    dict set bit_currents $polarity $bits
    for {set bit 0} {$bit < 5} {incr bit} {
        dict set bit_errors $polarity $bit [expr {[lindex $bits $bit] / ((1 << $bit) * $lsb) - 1.0}]
    }
}

# set current of a code, from its bits
proc set_current {polarity code} {
    set total 0.0
    for {set bit 0} {$bit < 5} {incr bit} {
        if {($code >> $bit) & 1} {
            set total [expr {$total + [lindex [dict get $::bit_currents $polarity] $bit]}]
        }
    }
    return $total
}

# knee and sharpness of each fit code, and lines through them in the set current: the units
# give the part common to every code, the cascode the part that grows with the current
foreach polarity $polarities {
    set name [dict get $current_vectors $polarity]
    set sets {}
    set code_knees {}
    set code_sharpnesses {}
    foreach code $fit_codes {
        set plots [read_plot ramp_$code.raw]
        set drops [read_vector $plots [dict get $drop_vectors $polarity]]
        lassign [ramp_ratios $drops [read_vector $plots $name]] fit_drops fit_ratios
        lassign [fit_headroom $fit_drops $fit_ratios] knee sharpness
        lappend sets [set_current $polarity $code]
        lappend code_knees $knee
        lappend code_sharpnesses $sharpness
    }
    lassign [fit_line $sets $code_knees] cascode unit_drop
    if {$cascode < 0} {
        fail "$polarity knees at codes $fit_codes ($code_knees V) fall with the current"
    }
    if {$unit_drop <= 0} {
        fail "$polarity knee line reaches zero drop at no current ($unit_drop V)"
    }
    lassign [fit_line $sets $code_sharpnesses] sharpness_slope sharpness
    set full [set_current $polarity 31]
    foreach current [list 0.0 $full] {
        if {$sharpness + $current * $sharpness_slope < 1} {
            fail "$polarity sharpness line falls below 1 at [expr {$current * 1e6}] uA (sharpness $code_sharpnesses at codes $fit_codes)"
        }
    }
    dict set unit_drops $polarity $unit_drop
    dict set cascodes $polarity $cascode
    dict set sharpnesses $polarity $sharpness
    dict set sharpness_slopes $polarity $sharpness_slope
    dict set knees $polarity [expr {$unit_drop + $full * $cascode}]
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
    append card " sharpness_slope_$polarity=[dict get $sharpness_slopes $polarity]"
}
append card "\n+ iq_vdd=$iq_low iq_vdd_slope=$iq_slope iq_vdd_at=2.5"
append card "\n+ iq_vdig=$iq_vdig iq_ibias=$iq_ibias"

# one phase of each polarity, code and supply into the electrode load, from an uncharged
# capacitor. The bias pin draws from the supply, as the bench source does. The code is set for the
# whole 210 us and the enable is asserted from 5 us to 205 us, so the model's enable input steers
# the code current into the dummy path for the 10 us of settling around the phase.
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
            lappend phases "n$tag $elec enable enable $supply_node digital_$tag $supply_node 0 stage code_$polarity=$code"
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

set model [string map [list @OSDI@ $osdi @CARD@ $card @VDD@ $vdd @VDIG@ $vdig] {minstim output stage model at the fitted parameters

@CARD@

* full scale and code 1 against drop at the corner's supply, enabled
vsupply supply 0 @VDD@
vdigital digital 0 @VDIG@
velec_snk elec_snk 0 1.0
nsink elec_snk digital digital supply digital supply 0 stage code_sink=31
velec_src elec_src supply -1.0
nsource elec_src digital digital supply digital supply 0 stage code_source=31
velec_snk_1 elec_snk_1 0 0.4
nsink_1 elec_snk_1 digital digital supply digital supply 0 stage code_sink=1
velec_src_1 elec_src_1 supply -0.4
nsource_1 elec_src_1 digital digital supply digital supply 0 stage code_source=1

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
dc velec_snk_1 0.01 1.01 0.001
let drop = v(elec_snk_1)
let current = -i(velec_snk_1)
settype voltage drop
settype current current
write model_sink_1.raw drop current
dc velec_src_1 -1.01 -0.01 0.001
let drop = v(supply) - v(elec_src_1)
let current = i(velec_src_1)
settype voltage drop
settype current current
write model_source_1.raw drop current
.endc
.end
}]

# the phases have no dc path from elec while the drivers are disabled, so they run apart from
# the sweeps, in a uic transient only
set phase [string map [list @OSDI@ $osdi @CARD@ $card @VDIG@ $vdig @PHASES@ [join $phases \n] @MEASURES@ [join $measures \n] @VECTORS@ $vectors] {minstim output stage model, one phase of each polarity, code and supply

@CARD@

venable enable 0 pwl(0 0 5u 0 5.01u @VDIG@ 205u @VDIG@ 205.01u 0)

@PHASES@

.control
pre_osdi @OSDI@
set filetype=ascii
tran 0.5u 210u 0 0.5u uic
@MEASURES@
write phase.raw @VECTORS@
.endc
.end
}]

run_deck model $model
run_deck phase $phase

# held-out ramps against their currents at 1 V: code 31 over 0.3 to 1.2 V, and code 1 over its
# whole ramp, model less transistors
set ramp_31 [read_plot ramp_31.raw]
set ramp_1 [read_plot ramp_1.raw]
foreach polarity $polarities {
    set name [dict get $current_vectors $polarity]
    set drops [read_vector $ramp_31 [dict get $drop_vectors $polarity]]
    check_end $drops 0.05 "$polarity drop ramp at code 31"
    set ramp_drops [lreverse $drops]
    set ramp_currents [lreverse [read_vector $ramp_31 $name]]
    set reference [interpolate $ramp_drops $ramp_currents 1.0]
    set plots [read_plot model_$polarity.raw]
    set drops [read_vector $plots v(drop)]
    set currents [read_vector $plots i(current)]
    if {[llength $drops] != 91} {
        fail "model $polarity sweep has [llength $drops] points, expected 91"
    }
    set worst 0.0
    foreach drop $drops current $currents {
        set transistors [interpolate $ramp_drops $ramp_currents $drop]
        set worst [expr {max($worst, abs($current - $transistors))}]
    }
    dict set errors $polarity [expr {100.0 * $worst / $reference}]

    set drops [read_vector $ramp_1 [dict get $drop_vectors $polarity]]
    check_end $drops 0.02 "$polarity drop ramp at code 1"
    set ramp_currents [read_vector $ramp_1 $name]
    set reference [lindex $ramp_currents 0]
    if {$reference <= 0} {
        fail "no current at the start of the $polarity drop ramp at code 1"
    }
    set plots [read_plot model_${polarity}_1.raw]
    set model_drops [read_vector $plots v(drop)]
    set model_currents [read_vector $plots i(current)]
    if {[llength $model_drops] != 1001} {
        fail "model $polarity sweep at code 1 has [llength $model_drops] points, expected 1001"
    }
    if {[lindex $model_drops 0] > [lindex $model_drops end]} {
        set model_drops [lreverse $model_drops]
        set model_currents [lreverse $model_currents]
    }
    set worst 0.0
    foreach drop $drops transistors $ramp_currents {
        set difference [expr {[interpolate $model_drops $model_currents $drop] - $transistors}]
        if {abs($difference) > abs($worst)} {
            set worst $difference
        }
    }
    dict set code1_errors $polarity [expr {100.0 * $worst / $reference}]
}

# efficiency of each phase, from the first step because a uic transient keeps no point at zero:
# over the whole 210 us, and over the 200 us at elec alone. The sweep goes to a table in the run
# folder and full scale at 2.5 V to the figures.
set plots [read_plot phase.raw]
set times [read_vector $plots time]
check_end $times 210e-6 "phase transient"
set start [lindex $times 0]
if {$start > 1e-6} {
    fail "phase transient record starts at $start s"
}
set table [open model_efficiency.csv w]
puts $table "# generated by model/bench.tcl from the model fitted at $::env(SIGNOFF_CORNER)"
puts $table "polarity,supply_v,code,efficiency_pct,without_settling_pct"
foreach polarity $polarities {
    foreach supply $supplies {
        foreach code $codes {
            set tag ${polarity}_[string map {. v} $supply]_$code
            set delivered [read_vector $plots delivered_$tag]
            set drawn [read_vector $plots drawn_$tag]
            set phase_delivered [measure::charge $times $delivered 5e-6 205e-6]
            set phase_drawn [measure::charge $times $drawn 5e-6 205e-6]
            set total_drawn [measure::charge $times $drawn $start 210e-6]
            if {$phase_drawn <= 0 || $phase_delivered <= 0} {
                fail "phase $tag draws $phase_drawn J and delivers $phase_delivered J"
            }
            set settling [expr {$supply * [set_current $polarity $code] * 10e-6}]
            if {$total_drawn - $phase_drawn < $settling} {
                fail "phase $tag draws [expr {$total_drawn - $phase_drawn}] J while it settles, under the $settling J of its code current"
            }
            set total_delivered [measure::charge $times $delivered $start 210e-6]
            if {$total_delivered - $phase_delivered > 1e-3 * $phase_delivered} {
                fail "phase $tag delivers [expr {$total_delivered - $phase_delivered}] J to the load while it settles"
            }
            set efficiency [expr {100.0 * $total_delivered / $total_drawn}]
            set without [expr {100.0 * $phase_delivered / $phase_drawn}]
            puts $table "$polarity,$supply,$code,$efficiency,$without"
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
    puts "code1_error_pct = [dict get $code1_errors $polarity]"
}
foreach polarity $polarities {
    puts "efficiency_pct = [dict get $efficiencies $polarity]"
}
