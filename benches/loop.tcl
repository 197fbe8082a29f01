#!/usr/bin/env tclsh
set root [pwd]
source $root/benches/measure.tcl
source $root/benches/loop/loop_runs.tcl
source $root/benches/loop/agreement.tcl
source $root/benches/model/blocks.tcl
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

# length of the settling run on transistors at typical, in reference cycles
set settle_cycles 128

set corner $env(SIGNOFF_CORNER)
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set dvdd $env(SIGNOFF_DVDD)
set fref 312.5e6
set tref [expr {1.0 / $fref}]
set blocks {bias shift refbuf pfd pump_filter ring divider selector accumulator out_driver div16 cml2cmos serfrac}
set lead 80e-12
set judged 10
set release 9e-9
set early 1e-9

# decks at once: six at typical, which has six pre-runs and the behavioural
# run, and three at slow and fast, where the behavioural run, the step run
# and the lag run go side by side once the one pre-run has ended
set width [expr {$corner eq "typical" ? 6 : 3}]

# runs by name: word, sign of the offset, reference cycles and kind
set runs [dict create step_w39_lead {39 1 40 step} ten_w39_lag {39 -1 10 ten}]
if {$corner eq "typical"} {
    foreach word {32 33 34 36} { dict set runs ten_w${word}_lead [list $word 1 10 ten] }
    dict set runs power_w40 {40 1 10 power}
}

# The settling run on transistors at typical (make loop-long) adds about 50
# minutes of one core; it has not been tried within the 90 minutes that CI
# aims at, so it is made only when asked for.
set optional [dict create]
if {$corner eq "typical"} {
    dict set optional settle_w39 [list 39 1 $settle_cycles settle]
}
# The behavioural settling runs of 320 reference cycles at typical and slow
# were within 100 ppm from their fourth window of 16 cycles on, and so was the
# 128-cycle run at fast (Behavioural loop, Results at the corners), so 128
# cycles serve: four windows to settle and the four judged.
set behavioural_cycles 128

# Hand runs outside CI may pick runs, set the settling length or take fewer
# lanes; the row totals are then left out.
set complete 1
if {[info exists env(LOOP_SETTLE_CYCLES)]} {
    set settle_cycles $env(LOOP_SETTLE_CYCLES)
    if {[dict exists $optional settle_w39]} { dict set optional settle_w39 [list 39 1 $settle_cycles settle] }
    set complete 0
}
if {[info exists env(LOOP_DECKS)]} {
    set width [expr {min($width, $env(LOOP_DECKS))}]
}
set behavioural 1
if {[info exists env(LOOP_RUNS)]} {
    set chosen {}
    foreach name $env(LOOP_RUNS) {
        if {$name eq "behavioural"} { continue }
        set available [dict merge $runs $optional]
        if {![dict exists $available $name]} {
            puts stderr "loop: no run $name at the $corner corner"
            exit 1
        }
        dict set chosen $name [dict get $available $name]
    }
    set behavioural [expr {"behavioural" in $env(LOOP_RUNS)}]
    set runs $chosen
    set complete 0
}
set run_words [lsort -integer -unique [lmap {name run} $runs {lindex $run 0}]]
set words [lsort -integer -unique [concat $run_words [expr {$behavioural ? 39 : {}}]]]
cd $folder

# At 1/50 of the ring period three of six pre-runs stopped a few nanoseconds
# after the release of run with NaN in an npn13G2 model, under trapezoidal and
# gear integration alike; at 1/100 the failing run passes that point.
proc ring_step {word} {
    return [expr {1.0 / (100 * $word * $::fref / 8)}]
}

proc print_times {name pair} {
    lassign $pair cpu wall
    puts [format "cpu_s_%s = %.1f" $name $cpu]
    puts [format "wall_s_%s = %.1f" $name $wall]
}

set times {}
set compared {}
set bench_start [clock milliseconds]

# dc state with run low
set op [operating_point]
set vcm [dict get $op vcm_v]
set ring [dict get $op ring_v]
set c1 [dict get $op c1_f]
set c2 [dict get $op c2_f]
dict set times op [dict get $op times]
puts "vcm_v = $vcm"
puts "cleared_swing_v = [dict get $op cleared_v]"
puts "filter_c1_pf = [expr {$c1 * 1e12}]"
puts "filter_c2_pf = [expr {$c2 * 1e12}]"

# band centres of the ring alone, with the pump gain deck beside them
set requests {}
for {set band 0} {$band < 8} {incr band} { lappend requests [list $band 0.0] }
set gain_offsets [list 0 0 $lead $lead 0 [expr {-$lead}] [expr {-$lead}] 0]
set gain_reference [pump_gain_deck pump_gain $vcm $gain_offsets]

# the model's filter, fast pump gain and feedback delay, for the step comparison
model::filter_deck model_filter $vcm
set fast_reference [model::pump_deck model_pump_fast $vcm $gain_offsets 1]
model::feedback_deck model_feedback [expr {39 * $fref / 8}] 2

set centres [ring_alone $requests $vcm $width [list pump_gain model_filter model_pump_fast model_feedback]]
set times [dict merge $times [dict get $centres times]]
set gain [pump_gain pump_gain $gain_reference $gain_offsets $c1 $c2]
set fast_gain [pump_gain model_pump_fast $fast_reference $gain_offsets $c1 $c2]
set normal [model::filter_sides model_filter_normal.txt]
set fast [model::filter_sides model_filter_fast.txt]
set filter_values [dict create run "filter deck model_filter, ac of the loop filter cell alone, $corner, schematic, ngspice-44.2"]
foreach {key mode field} {r_ohm normal r r_fast_ohm fast r c1_f normal c1 c2_f normal c2} {
    dict set filter_values $key [expr {([dict get [set $mode] p $field] + [dict get [set $mode] n $field]) / 2}]
}
set wave [measure::read_wrdata model_feedback.txt {fb ph0}]
set delays [model::feedback_delays [measure::crossings [dict get $wave time] [dict get $wave fb] 0.0 rise] \
    [measure::crossings [dict get $wave time] [dict get $wave ph0] 0.0 rise] [expr {8 / (39 * $fref)}]]
set feedback_delay [dict create delay_s [model::mean $delays] run "feedback deck model_feedback, selector alone at W = 39, $corner, schematic, ngspice-44.2"]
puts "filter_r_kohm = [expr {[dict get $filter_values r_ohm] / 1e3}]"
puts "filter_r_fast_kohm = [expr {[dict get $filter_values r_fast_ohm] / 1e3}]"
puts "pump_gain_fast_ua = [expr {[dict get $fast_gain gain] * 1e6}]"
puts "feedback_delay_ps = [expr {[dict get $feedback_delay delay_s] * 1e12}]"
puts "pump_gain_ua = [expr {[dict get $gain gain] * 1e6}]"
puts "pump_gain_up_ua = [expr {[dict get $gain up] * 1e6}]"
puts "pump_gain_dn_ua = [expr {[dict get $gain down] * 1e6}]"

# each preset band at five controls
set bands {}
foreach word $words {
    set band [nearest_band [dict get $centres points] [expr {$word * $fref / 8}]]
    dict set preset $word $band
    if {$band ni $bands} { lappend bands $band }
}
set requests {}
foreach band $bands {
    foreach differential {-0.4 -0.2 0.2 0.4} { lappend requests [list $band $differential] }
}
set curves [ring_alone $requests $vcm $width]
set times [dict merge $times [dict get $curves times]]
set points [concat [dict get $centres points] [dict get $curves points]]
foreach point [lsort -integer -index 0 $points] {
    lassign $point band differential frequency
    puts "ring_b${band}_[tuning_tag $differential]_ghz = [expr {$frequency / 1e9}]"
}
foreach word $words {
    set band [dict get $preset $word]
    set curve [band_curve $points $band]
    dict set preset $word [list $band [preset_control $curve [expr {$word * $fref / 8}]]]
    dict set tuning $word $curve
    puts "preset_band_w$word = $band"
    puts "preset_vctl_w${word}_v = [lindex [dict get $preset $word] 1]"
}

proc loop_options {word extra} {
    lassign [dict get $::preset $word] band differential
    set options [dict create word $word band $band common $::vcm differential $differential ring $::ring \
        release $::release early $::early step [ring_step $word]]
    return [dict merge $options $extra]
}

proc preset_frequency {wave} {
    return [measure::frequency [dict get $wave output] [expr {$::release - 5e-9}] $::release]
}

# One pre-run a word gives the preset's frequency before the release, the
# first feedback edges after it, and the delay of the reference path from an
# early pulse while run is low.
proc read_first {word} {
    global release fref tref preset tuning corrections first delay drift
    set wave [read_loop first_w$word]
    set target [expr {$word * $fref / 8}]
    set frequency [preset_frequency $wave]
    puts "preset_check_w${word}_ppm = [measure::ppm $frequency $target]"

    set fb [edges_after [dict get $wave fb] $release]
    set output [dict get $wave output]
    if {[llength $fb] < 2} {
        error "first feedback edges: [llength $fb] after the release at word $word"
    }
    set reference [dict get $wave ref]
    if {![llength $reference] || [lindex $reference 0] > $release} {
        error "the early reference pulse never reached the PFD at word $word"
    }
    dict set delay $word [expr {[lindex $reference 0] - $::early - 25e-12}]

    # control up to the first feedback edge, which the held PFD must leave alone
    set time [dict get $wave time]
    set vdiff [lmap p [dict get $wave vctl_p] n [dict get $wave vctl_n] {expr {$p - $n}}]
    set moved [expr {[measure::value_at $time $vdiff [lindex $fb 0]] - [lindex $vdiff 0]}]
    if {abs($moved) > abs($drift)} { set drift $moved }

    # The PFD holds DN from the first feedback edge to the end of the pre-run,
    # which slows the ring, so the first period is counted in ring periods of
    # that slowed ring, rounded to eighths and timed at the preset's frequency.
    set periods [measure::periods [edges_after $output [lindex $fb 0]]]
    set ring_period [expr {[tcl::mathop::+ {*}[lrange $periods 0 3]] / 4.0}]
    set ratio [expr {([lindex $fb 1] - [lindex $fb 0]) / $ring_period}]
    puts "first_period_w${word}_ring_periods = $ratio"
    set eighths [expr {round(8 * $ratio) / 8.0}]

    # The ring in the whole IP runs a few thousand ppm away from the ring
    # alone, enough to drift 20 ps a reference cycle, so the runs take the
    # control corrected along the local slope. Every ring edge from the start
    # then scales with the period, and so do the release and the first
    # feedback edge, which keeps the release at the same ring phase.
    lassign [dict get $preset $word] band differential
    set corrected [expr {$differential + ($target - $frequency) / [preset_slope [dict get $tuning $word] $target $differential]}]
    set scale [expr {$frequency / $target}]
    dict set corrections $word [list $band $corrected [expr {$release * $scale}]]
    set start [expr {[lindex $fb 0] * $scale}]
    dict set first $word [list $start [expr {$start + $eighths / $target}]]
    puts "preset_corrected_w${word}_v = $corrected"
    puts "release_shift_w${word}_ps = [expr {$release * ($scale - 1) * 1e12}]"
}

# One lead-in reference edge is placed on the first feedback edge and the
# train on the second, each with the same lead or lag, so that the placement
# holds whatever the first period after the release is. The source's edge is
# 50 ps long, so its crossing comes 25 ps after its start.
proc placed_options {word sign cycles} {
    lassign [dict get $::first $word] first second
    lassign [dict get $::corrections $word] band differential release
    set shift [expr {$sign * $::lead + [dict get $::delay $word] + 25e-12}]
    set lead_in [expr {$first - $shift}]
    set start [expr {$second - $shift}]
    if {$lead_in < $release + 0.5e-9} {
        error "word $word: the lead-in reference edge would come before the release of run"
    }
    return [loop_options $word [dict create band $band differential $differential release $release \
        lead_in [list $lead_in] first $start stop [expr {$start + ($cycles + 0.5) * $::tref}]]]
}

# Each word's decks form a chain: the supply sweep, the pre-run from its dc
# state, and the word's runs, which start as soon as the pre-run has been
# read, so that no chain waits for another. The chain of W = 39 goes first,
# since its step run is the longest of the bench, then the behavioural
# settling run, then the other words. Within a chain the step and settling
# runs go ahead of the ten-cycle runs.
proc chain_priority {word stage} {
    return [expr {($word == 39 ? 0 : 10) + $stage}]
}

# a deck from its sweep's dc state, with the sweep ahead of it if that has
# not run
proc chain_deck {name priority {then {}}} {
    global folder ngspice
    set sweep $::sweep_of($name)
    if {[file exists $folder/$sweep.raw]} {
        write_start $name
        graph_add $name $priority [list $ngspice -b $folder/$name.sp] $then
        return
    }
    if {![dict exists $::sweep_waiting $sweep]} {
        graph_add $sweep $priority [list $ngspice -b $folder/$sweep.sp] [list sweep_ended $sweep]
    }
    dict lappend ::sweep_waiting $sweep [list $name $priority $then]
}

proc sweep_ended {sweep} {
    check_log $sweep
    if {![file exists $::folder/$sweep.raw]} {
        error "$sweep wrote no $sweep.raw"
    }
    set waiting [dict get $::sweep_waiting $sweep]
    dict unset ::sweep_waiting $sweep
    foreach entry $waiting { chain_deck {*}$entry }
}

# the word's runs, once its pre-run has ended
proc first_ended {word} {
    check_log first_w$word
    read_first $word
    dict for {name run} $::runs {
        lassign $run run_word sign cycles kind
        if {$run_word != $word} { continue }
        set options [placed_options $word $sign $cycles]
        dict set options body [transient_body $name $options [loop_saves] [loop_vectors]]
        write_deck $name $options
        chain_deck $name [chain_priority $word [expr {$kind in {step settle} ? 2 : 4}]]
    }
}

set ::graph {}
set sweep_waiting {}
set drift 0.0
foreach word $run_words {
    set options [loop_options $word [dict create stop [expr {$release + 3.5 * $tref}]]]
    dict set options body [transient_body first_w$word $options [loop_saves] [loop_vectors]]
    write_deck first_w$word $options
    chain_deck first_w$word [chain_priority $word 1] [list first_ended $word]
}

# The behavioural settling run is a job of its own, in a child tclsh, so that
# it shares the lanes with the decks. It runs at 1/50 of the ring period,
# the longest step at which it was found to run.
if {$behavioural} {
    lassign [dict get $preset 39] band differential
    set settings [dict create ngspice $ngspice root $root header $env(SIGNOFF_HEADER) netlist $env(SIGNOFF_NETLIST) \
        folder [file join $folder behavioural] corner $corner vdd $vdd dvdd $dvdd word 39 band $band \
        tuning [dict get $tuning 39] preset_v $differential lead_s $lead cycles $behavioural_cycles step_s [expr {2 * [ring_step 39]}]]
    file mkdir [file join $folder behavioural]
    set file [open behavioural.settings w]
    puts $file $settings
    close $file
    graph_add behavioural [chain_priority 39 3] \
        [list tclsh $root/benches/loop/behavioural_job.tcl $folder/behavioural.settings $folder/behavioural.result]
}

# Every sweep, pre-run and run. A sweep or pre-run that fails leaves its
# word's runs unrun, and each of them fails, since a hand run's folder may
# still hold an earlier run's waves.
set failures {}
set results [run_graph $width]
dict for {name result} $results {
    lassign $result cpu wall status
    dict set times $name [list $cpu $wall]
    if {$status eq "" && $name ne "behavioural"} { catch {check_log $name} status }
    if {$status ne ""} { dict set failures $name $status }
}
foreach name [concat [dict keys $runs] [expr {$behavioural ? "behavioural" : ""}]] {
    if {![dict exists $results $name]} {
        dict set failures $name "not run, since its sweep or pre-run failed"
    }
}
if {[llength $run_words] && [catch {
    puts "reference_delay_ps = [expr {[dict get $delay [lindex $run_words 0]] * 1e12}]"
    puts "preset_drift_mv = [expr {$drift * 1e3}]"
} message]} {
    dict set failures first $message
}

# every transistor run: offsets, common mode, feedback periods and the sign test
set count_errors 0
set sign_errors 0
set expected_gain [expr {2 * [dict get $gain gain]}]
dict for {name run} $runs {
    if {[dict exists $failures $name]} { continue }
    if {[catch {
        lassign $run word sign cycles kind
        set wave [read_loop $name]
        set time [dict get $wave time]
        set fb [dict get $wave fb]
        set reference [edges_after [dict get $wave ref] $release]
        set offsets [measure::edge_offsets $reference $fb]
        puts "initial_offset_${name}_ps = [expr {[lindex $offsets 0] * 1e12}]"
        puts "last_offset_${name}_ps = [expr {[lindex $offsets end] * 1e12}]"

        set common [lmap p [dict get $wave vctl_p] n [dict get $wave vctl_n] v [dict get $wave vcm] {expr {($p + $n) / 2.0 - $v}}]
        puts "control_common_${name}_v = [expr {([lindex [dict get $wave vctl_p] end] + [lindex [dict get $wave vctl_n] end]) / 2.0}]"
        puts "vcm_${name}_v = [lindex [dict get $wave vcm] end]"
        puts "cm_error_${name}_mv = [expr {[lindex $common end] * 1e3}]"
        puts "cm_drift_${name}_mv_per_us = [expr {[measure::slope $time $common [lindex $reference 0] [lindex $time end]] * 1e-3}]"

        # the first ten cycles of the step run are judged, every cycle of the others
        lassign [dict get $first $word] - second
        set counted $fb
        if {$kind eq "step"} {
            set last [expr {[lindex $reference $judged] + $tref / 2}]
            set counted [lmap edge $fb {if {$edge > $last} break; set edge}]
        }
        set errors [measure::period_errors $counted [dict get $wave output] [expr {$word / 8.0}] [expr {$second - $tref / 4}] 0.4]
        puts "count_errors_$name = $errors"
        incr count_errors $errors

        # An offset below -0.2 or above 0.6 of a period puts the pump pulse
        # across a charge sample, so such a cycle counts as wrong.
        set steps [lrange [measure::cycle_steps $time [filter_charge $wave $c1 $c2] $reference] 0 [expr {$judged - 1}]]
        set pulses [lrange [measure::cycle_pulses $time [dict get $wave up] [dict get $wave dn] $reference] 0 [expr {$judged - 1}]]
        set wrong [measure::sign_errors $offsets $steps $pulses $expected_gain 20e-12 [expr {-0.2 * $tref}] [expr {0.6 * $tref}]]
        puts "sign_errors_$name = $wrong"
        incr sign_errors $wrong
        set index 0
        foreach offset $offsets step $steps counts $pulses {
            if {$step eq ""} break
            puts stderr [format "%s cycle %d: offset %.1f ps, charge %.2f fC, expected %.2f fC, up %d, dn %d" $name $index \
                [expr {$offset * 1e12}] [expr {$step * 1e15}] [expr {$expected_gain * $offset * 1e15}] {*}$counts]
            incr index
        }

        if {$kind in {step settle}} {
            set c1_wave [lmap p [dict get $wave c1_p] n [dict get $wave c1_n] {expr {$p - $n}}]
            dict set compared $name [list $word $offsets \
                [agreement::reset_width [dict get $wave up] [dict get $wave up_falls] [dict get $wave dn] [dict get $wave dn_falls]] \
                [agreement::control_shift $time $c1_wave $reference]]
        }
        if {$kind eq "settle"} {
            set target [expr {$word * $fref / 8}]
            set windows [measure::output_window_errors [dict get $wave output] $reference 16 $target [expr {([llength $reference] - 1) / 16}]]
            set index 0
            foreach error $windows {
                puts "transistor_window${index}_ppm = $error"
                incr index
            }
            puts "transistor_lock_ppm = [measure::output_lock_ppm [dict get $wave output] $reference 16 $target 4]"
        }
        if {$kind eq "power"} {
            # the last point written can fall a rounding short of the stop time
            set stop [lindex $time end]
            set supplies [list $vdd [negate [dict get $wave iavdd]] $dvdd [negate [dict get $wave idvdd]]]
            puts "power_mw = [expr {1e3 * [measure::average_power $time $supplies [expr {$stop - 8 * $tref}] $stop]}]"
        }
    } message]} {
        dict set failures $name $message
    }
}
if {$complete && ![dict size $failures] && [dict size $runs]} {
    puts "count_errors = $count_errors"
    puts "sign_errors = $sign_errors"
}

# behavioural settling run
if {$behavioural && ![dict exists $failures behavioural] && [catch {
    set file [open behavioural.result]
    set result [read $file]
    close $file
    foreach key {lock_ppm windows_ppm initial_offset_ps last_offset_ps control_common_v vcm_v cm_drift_mv_per_us run} {
        if {![dict exists $result $key]} {
            error "the behavioural settling run returned no $key"
        }
    }
    set index 0
    foreach error [dict get $result windows_ppm] {
        puts "behavioural_window${index}_ppm = $error"
        incr index
    }
    puts "initial_offset_behavioural_ps = [dict get $result initial_offset_ps]"
    puts "last_offset_behavioural_ps = [dict get $result last_offset_ps]"
    puts "control_common_behavioural_v = [dict get $result control_common_v]"
    puts "vcm_behavioural_v = [dict get $result vcm_v]"
    puts "cm_drift_behavioural_mv_per_us = [dict get $result cm_drift_mv_per_us]"
    if {[dict exists $result fitted]} {
        dict for {key value} [dict get $result fitted] { puts stderr "fitted $key = $value" }
    }
    puts "lock_run = [dict get $result run]"
    puts "lock_ppm = [dict get $result lock_ppm]"
} message]} {
    dict set failures behavioural $message
}

# the model on the same steps, from the measured first offsets, with the
# parameters that this run measured at the corner
if {[dict size $compared]} {
    if {[catch {
        set curves {}
        foreach point $points {
            lassign $point band differential frequency
            dict lappend curves $band [list $differential $frequency]
        }
        set curves [dict filter $curves script {band curve} {expr {[llength $curve] >= 5}}]
        set worst ""
        dict for {name entry} $compared {
            lassign $entry word offsets reset shift
            puts [format "release_control_shift_%s_mv = %.3f" $name [expr {$shift * 1e3}]]
            set band [lindex [dict get $corrections $word] 0]
            set pump [dict create current_a [dict get $gain gain] fast_current_a [dict get $fast_gain gain] reset_s $reset]
            set sources [dict create ring "ring_alone decks at five controls, $corner, schematic, ngspice-44.2" \
                pump "pump_gain decks with fast low and high, PFD reset from $name" filter "[dict get $filter_values run]" \
                feedback "[dict get $feedback_delay run]"]
            set file [open model_$name.json w]
            puts $file [agreement::parameters $corner $fref 0.4 $curves $pump [dict remove $filter_values run] \
                [dict get $feedback_delay delay_s] $sources]
            close $file
            # The model starts at its own lock point, since the run's
            # corrected preset would be 0.5 to 1% fast on the ring-alone
            # curve. The shift printed above is not passed on, because part
            # of it is the step's own charge on C1.
            set text [exec env PYTHONPATH=$root [model_python] -m model step model_$name.json --word $word --band $band \
                --offset-s [lindex $offsets 0] --cycles [llength $offsets] 2>@stderr]
            set model [agreement::read_step $text]
            set error [agreement::step_error_pct $offsets $model]
            puts [format "step_error_%s_pct = %.2f" $name $error]
            foreach measured $offsets modelled [lrange $model 0 [expr {[llength $offsets] - 1}]] index [lsearch -all $offsets *] {
                puts stderr [format "%s model cycle %d: transistors %.2f ps, model %.2f ps" $name $index [expr {$measured * 1e12}] [expr {$modelled * 1e12}]]
            }
            if {$worst eq "" || $error > $worst} { set worst $error }
        }
        if {$complete} { puts [format "step_error_pct = %.2f" $worst] }
    } message]} {
        dict set failures model $message
    }
}

# CPU and wall time of every deck
set total 0.0
dict for {name pair} $times {
    print_times $name $pair
    set total [expr {$total + [lindex $pair 0]}]
}
puts [format "cpu_s_total = %.1f" $total]
puts [format "wall_s_bench = %.1f" [expr {([clock milliseconds] - $bench_start) / 1000.0}]]
puts stderr [format "%-24s %10s %10s" run "cpu (s)" "wall (s)"]
dict for {name pair} $times {
    puts stderr [format "%-24s %10.1f %10.1f" $name {*}$pair]
}
puts stderr "every deck ran on [lindex [split [exec $ngspice -v] \n] 1]"

dict for {name message} $failures {
    puts stderr "loop: $name: $message"
}
exit [expr {[dict size $failures] > 0}]
