#!/usr/bin/env tclsh
# The closed loop on transistors: presets from the ring at this corner, a
# settling run with a reference phase error, ten-cycle runs with a lead and a
# lag, and the power at the highest word.

set root [pwd]
source $root/benches/measure.tcl
source $root/benches/loop/loop_runs.tcl
source $root/benches/simulator.tcl

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_DVDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "loop: $name is not set"
        exit 1
    }
}

if {[catch {debian_ngspice} ngspice]} {
    puts stderr "loop: $ngspice"
    exit 1
}

set corner $env(SIGNOFF_CORNER)

# Every run at one corner takes about an hour of four cores, so the slow and
# fast corners are not run yet; their rows stand in the pending list.
if {$corner ne "typical"} {
    puts stderr "loop: no closed-loop runs at the $corner corner yet"
    exit 0
}
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set dvdd $env(SIGNOFF_DVDD)
set fref 312.5e6
set tref [expr {1.0 / $fref}]
set blocks {bias shift refbuf pfd pump_filter ring divider selector accumulator out_driver div16 cml2cmos serfrac}

# settling word with odd k, so that every pointer value and both moduli occur;
# ten-cycle words that set each k bit alone, the lowest word and the settling
# word; power at the highest word
set settle_word 39
set ten_words {32 33 34 36 39}
set power_word 40
set run_words [concat $ten_words $power_word]
set lead 80e-12
set settle_cycles 320
set ten_cycles 10
set release 9e-9
set early 1e-9
cd $folder

# At 1/50 of the ring period three of six pre-runs stopped a few nanoseconds
# after the release of run with NaN in an npn13G2 model, under trapezoidal and
# gear integration alike; at 1/100 the failing run passes that point.
proc ring_step {word} {
    return [expr {1.0 / (100 * $word * $::fref / 8)}]
}

# dc state with run low
set op [operating_point]
set vcm [dict get $op vcm_v]
set ring [dict get $op ring_v]
set c1 [dict get $op c1_f]
set c2 [dict get $op c2_f]
dict set cpu op [dict get $op cpu]
puts "vcm_v = $vcm"
puts "cleared_swing_v = [dict get $op cleared_v]"
puts "filter_c1_pf = [expr {$c1 * 1e12}]"
puts "filter_c2_pf = [expr {$c2 * 1e12}]"

# every band at its centre and at +-0.2 V of control, one run for each control
set step [ring_step 40]
set requests {}
foreach differential {0.0 -0.2 0.2} {
    for {set band 0} {$band < 8} {incr band} { lappend requests [list $band $differential] }
}
set tuning [ring_tuning $requests $vcm $ring $step]
set points [dict get $tuning points]
dict set cpu tuning [dict get $tuning cpu]
foreach point [lsort -integer -index 0 $points] {
    lassign $point band differential frequency
    puts "ring_b${band}_[tuning_tag $differential]_ghz = [expr {$frequency / 1e9}]"
}
foreach word [lsort -integer -unique $run_words] {
    dict set preset $word [choose_preset $points [expr {$word * $fref / 8}]]
}

# pre-runs: the ring at the preset up to the release, which corrects the
# preset, then the first feedback edges after the release at the corrected
# preset, with no reference edge after the early pulse, which times the
# reference path
proc loop_options {word extra} {
    lassign [dict get $::preset $word] band differential
    set options [dict create word $word band $band common $::vcm differential $differential ring $::ring \
        release $::release early $::early step [ring_step $word]]
    return [dict merge $options $extra]
}

proc pre_runs {prefix stop} {
    set names {}
    foreach word [dict keys $::preset] {
        set name ${prefix}_w$word
        set options [loop_options $word [dict create stop $stop]]
        dict set options body [transient_body $name $options [loop_saves] [loop_vectors]]
        write_deck $name $options
        lappend names $name
    }
    return [run_loop_decks $names]
}

proc preset_frequency {wave} {
    return [measure::frequency [dict get $wave output] [expr {$::release - 5e-9}] $::release]
}

# preset, checked by the ring before the release and corrected once along
# the band's mean slope
set cpu [dict merge $cpu [pre_runs check [expr {$release + 0.1e-9}]]]
foreach word [dict keys $preset] {
    set wave [read_loop check_w$word]
    lassign [dict get $preset $word] band differential
    set target [expr {$word * $fref / 8}]
    set frequency [preset_frequency $wave]
    set curve [band_curve $points $band]
    set slope [expr {([lindex $curve 2 1] - [lindex $curve 0 1]) / ([lindex $curve 2 0] - [lindex $curve 0 0])}]
    dict set preset $word [list $band [expr {$differential + ($target - $frequency) / $slope}]]
    puts "preset_band_w$word = $band"
    puts "preset_vctl_w${word}_v = [lindex [dict get $preset $word] 1]"
    puts "preset_check_w${word}_ppm = [measure::ppm $frequency $target]"
}

# first feedback edges at the corrected preset
set cpu [dict merge $cpu [pre_runs first [expr {$release + 3.5 * $tref}]]]
set drift 0.0
foreach word [dict keys $preset] {
    set wave [read_loop first_w$word]
    set target [expr {$word * $fref / 8}]
    set frequency [preset_frequency $wave]
    puts "preset_corrected_w${word}_ppm = [measure::ppm $frequency $target]"

    set fb [edges_after [dict get $wave fb] $release]
    set output [dict get $wave output]
    if {[llength $fb] < 2} {
        error "first feedback edges: [llength $fb] after the release at word $word"
    }
    set reference [dict get $wave ref]
    if {![llength $reference] || [lindex $reference 0] > $release} {
        error "the early reference pulse never reached the PFD at word $word"
    }
    dict set delay $word [expr {[lindex $reference 0] - $early - 25e-12}]

    # control before the first feedback edge, which the held PFD must leave alone
    set time [dict get $wave time]
    set vdiff {}
    foreach p [dict get $wave vctl_p] n [dict get $wave vctl_n] { lappend vdiff [expr {$p - $n}] }
    set moved [expr {[measure::value_at $time $vdiff [lindex $fb 0]] - [lindex $vdiff 0]}]
    if {abs($moved) > abs($drift)} { set drift $moved }

    # The PFD holds DN from the first feedback edge to the end of the pre-run,
    # which slows the ring, so the second edge of a run, whose reference meets
    # the first, is placed from the ring period before the release and the
    # first period rounded to eighths of a ring period.
    set periods [measure::periods [edges_after $output [lindex $fb 0]]]
    set ring_period [expr {[tcl::mathop::+ {*}[lrange $periods 0 3]] / 4.0}]
    set ratio [expr {([lindex $fb 1] - [lindex $fb 0]) / $ring_period}]
    puts "first_period_w${word}_ring_periods = $ratio"
    set eighths [expr {round(8 * $ratio) / 8.0}]
    dict set first $word [list [lindex $fb 0] [expr {[lindex $fb 0] + $eighths / $frequency}]]
}
puts "reference_delay_ps = [expr {[dict get $delay $settle_word] * 1e12}]"
puts "preset_drift_mv = [expr {$drift * 1e3}]"

# The first feedback period after the release is 4T at every word, because
# run clears the accumulator's word synchronisers, and a reference edge a whole
# reference period ahead of the second feedback edge would pump for about
# 0.6 ns. The bench therefore places one lead-in reference edge on the first
# feedback edge and the train on the second, each with the same lead or lag.
# The source's edge is 50 ps long, so its crossing comes 25 ps after its start.
proc placed_options {word sign cycles} {
    lassign [dict get $::first $word] first second
    set shift [expr {$sign * $::lead + [dict get $::delay $word] + 25e-12}]
    set lead_in [expr {$first - $shift}]
    set start [expr {$second - $shift}]
    if {$lead_in < $::release + 0.5e-9} {
        error "word $word: the lead-in reference edge would come before the release of run"
    }
    return [loop_options $word [dict create lead_in [list $lead_in] first $start stop [expr {$start + ($cycles + 0.5) * $::tref}]]]
}

set runs {}
dict set runs settle [placed_options $settle_word 1 $settle_cycles]
foreach word $ten_words {
    dict set runs ten_w${word}_lead [placed_options $word 1 $ten_cycles]
    dict set runs ten_w${word}_lag [placed_options $word -1 $ten_cycles]
}
dict set runs power [placed_options $power_word 1 $ten_cycles]
dict for {name options} $runs {
    dict set options body [transient_body $name $options [loop_saves] [loop_vectors]]
    write_deck $name $options
}
set cpu [dict merge $cpu [run_loop_decks [dict keys $runs]]]

# settling run: output frequency over windows of 16 reference cycles
set wave [read_loop settle]
set target [expr {$settle_word * $fref / 8}]
set reference [edges_after [dict get $wave ref] $release]
set offsets [measure::edge_offsets $reference [dict get $wave fb]]
puts "initial_offset_ps = [expr {[lindex $offsets 0] * 1e12}]"
puts "lock_ppm = [measure::output_lock_ppm [dict get $wave output] $reference 16 $target 4]"
set windows [measure::output_window_errors [dict get $wave output] $reference 16 $target [expr {([llength $reference] - 1) / 16}]]
set index 0
foreach error $windows {
    puts "lock_window${index}_ppm = $error"
    incr index
}
puts "settle_period_errors = [measure::period_errors [dict get $wave fb] [dict get $wave output] [expr {$settle_word / 8.0}] [expr {[lindex [dict get $first $settle_word] 1] - $tref / 4}] 0.4]"
puts "final_offset_ps = [expr {[lindex $offsets end] * 1e12}]"

# ten-cycle runs: every feedback period against the word, and each cycle's
# change of filter charge against its measured phase offset
set count_errors 0
set sign_errors 0
dict for {name options} $runs {
    set wave [read_loop $name]
    set word [dict get $options word]
    set fb [dict get $wave fb]
    lassign [dict get $first $word] - second
    if {$name ne "settle"} {
        incr count_errors [measure::period_errors $fb [dict get $wave output] [expr {$word / 8.0}] [expr {$second - $tref / 4}] 0.4]
    }

    set time [dict get $wave time]
    set common [expr {([lindex [dict get $wave vctl_p] end] + [lindex [dict get $wave vctl_n] end]) / 2.0}]
    puts "control_common_${name}_v = $common"
    puts "vcm_${name}_v = [lindex [dict get $wave vcm] end]"
    if {![string match ten_* $name]} { continue }

    set reference [edges_after [dict get $wave ref] $release]
    set offsets [measure::edge_offsets $reference $fb]
    puts "initial_offset_${name}_ps = [expr {[lindex $offsets 0] * 1e12}]"
    set steps [measure::cycle_steps $time [filter_charge $wave $c1 $c2] $reference]

    # an offset below -0.2 or above 0.6 of a period puts the pump pulse across a charge sample
    set wrong [measure::sign_errors [lrange $offsets 0 [expr {[llength $steps] - 1}]] $steps \
        [expr {-0.2 * $tref}] [expr {0.6 * $tref}]]
    puts "sign_errors_$name = $wrong"
    incr sign_errors $wrong
}
puts "count_errors = $count_errors"
puts "sign_errors = $sign_errors"

# power at the highest word, in lock
# the last point written can fall a rounding short of the stop time
set wave [read_loop power]
set stop [lindex [dict get $wave time] end]
set supplies [list $vdd [negate [dict get $wave iavdd]] $dvdd [negate [dict get $wave idvdd]]]
puts "power_mw = [expr {1e3 * [measure::average_power [dict get $wave time] $supplies [expr {$stop - 8 * $tref}] $stop]}]"

dict for {run seconds} $cpu {
    puts "cpu_s_$run = $seconds"
}
puts stderr "every deck ran on [lindex [split [exec $ngspice -v] \n] 1]"
