#!/usr/bin/env tclsh
set root [pwd]
source $root/benches/measure.tcl
source $root/benches/loop/loop_runs.tcl
source $root/benches/simulator.tcl
source $root/benches/model/blocks.tcl

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_DVDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "model: $name is not set"
        exit 1
    }
}
if {[catch {debian_ngspice} ngspice] || [catch {model_python} python]} {
    puts stderr "model: [expr {[info exists python] ? $python : $ngspice}]"
    exit 1
}

set corner $env(SIGNOFF_CORNER)
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set dvdd $env(SIGNOFF_DVDD)
set fref 312.5e6
set tref [expr {1.0 / $fref}]
set limit 0.4
set controls {-0.4 -0.2 0.0 0.2 0.4}
set lead 80e-12
set width 3
set simulator [lindex [split [exec $ngspice -v] \n] 1]
regexp {ngspice-[0-9.]+} $simulator simulator

# The noise and cold-start parts run in sign-off; a hand run may name fewer
# in MODEL_PARTS, and then prints no totals.
set parts {noise coldstart}
set complete 1
if {[info exists env(MODEL_PARTS)]} {
    set parts $env(MODEL_PARTS)
    set complete 0
    foreach part $parts {
        if {$part ni {noise coldstart}} {
            puts stderr "model: no part '$part' (noise, coldstart)"
            exit 1
        }
    }
}
foreach part $parts {
    if {![file exists $root/benches/model/$part.tcl]} {
        puts stderr "model: benches/model/$part.tcl is missing"
        exit 1
    }
}
# A hand run may take fewer lanes.
if {[info exists env(MODEL_DECKS)]} {
    if {![string is integer -strict $env(MODEL_DECKS)] || $env(MODEL_DECKS) < 2} {
        puts stderr "model: MODEL_DECKS must be 2 or more"
        exit 1
    }
    set width [expr {min($width, $env(MODEL_DECKS))}]
    set complete 0
}

# noise runs two of its decks at once
set lanes [dict create noise 2 coldstart 1]

set bench_start [clock milliseconds]
set times {}
set failures {}
cd $folder

proc fail {name message} {
    puts stderr "model: $name: $message"
    exit 1
}

proc note_times {results} {
    foreach {name result} $results {
        lassign $result cpu wall status
        dict set ::times $name [list $cpu $wall]
        if {$status eq "" && [file exists $::folder/$name.sp]} { catch {check_log $name} status }
        if {$status ne ""} { dict set ::failures $name $status }
    }
}

# common mode and filter first, since the pump gain needs the filter's
# capacitors
model::vcm_deck model_vcm
note_times [model::run_jobs [dict create model_vcm [list $ngspice -b $folder/model_vcm.sp]] {} 1]
if {[dict size $failures]} { fail model_vcm [dict get $failures model_vcm] }
if {[catch {model::log_figure model_vcm.log vcm_v} vcm]} { fail model_vcm $vcm }

model::filter_deck model_filter $vcm
note_times [model::run_jobs [dict create model_filter [list $ngspice -b $folder/model_filter.sp]] {} 1]
if {[dict size $failures]} { fail model_filter [dict get $failures model_filter] }
if {[catch {
    set normal [model::filter_sides model_filter_normal.txt]
    set fast [model::filter_sides model_filter_fast.txt]
} message]} {
    fail model_filter $message
}
set filter {}
foreach key {r c1 c2} {
    dict set filter $key [expr {([dict get $normal p $key] + [dict get $normal n $key]) / 2}]
}
dict set filter r_fast [expr {([dict get $fast p r] + [dict get $fast n r]) / 2}]
set fit_error 0.0
foreach mode [list $normal $fast] {
    foreach side {p n} { set fit_error [expr {max($fit_error, [dict get $mode $side error])}] }
}

# every other deck, with the parts, in three lanes
set jobs {}
foreach part $parts {
    dict set jobs $part [list tclsh $root/benches/model/part_job.tcl $part $root $folder \
        $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $corner $folder/$part.result]
}

# A fiftieth of the highest ring period of any band and corner. Each point
# is counted over five periods at 0.75 of the band's lowest frequency at
# typical (0.91 GHz on band 0, about 9% more a band), which leaves five edges
# at slow, where band 0 runs at 0.75 GHz.
set ring_step 8e-12
for {set band 0} {$band < 8} {incr band} {
    set name model_ring_b$band
    set count [expr {5.0 / (0.68e9 * pow(1.09, $band))}]
    dict set windows $band [model::ring_deck $name $band $vcm $controls 3e-9 1.5e-9 $count $ring_step]
    dict set jobs $name [list $ngspice -b $folder/$name.sp]
}

set offsets [list 0 0 $lead $lead 0 [expr {-$lead}] [expr {-$lead}] 0]
foreach mode {normal fast} {
    set name model_pump_$mode
    dict set reference $mode [model::pump_deck $name $vcm $offsets [expr {$mode eq "fast"}]]
    dict set jobs $name [list $ngspice -b $folder/$name.sp]
}

set word 39
set ring_frequency [expr {$word * $fref / 8}]
model::feedback_deck model_feedback $ring_frequency 2
dict set jobs model_feedback [list $ngspice -b $folder/model_feedback.sp]

note_times [model::run_jobs $jobs $lanes $width]

# ring tuning
set bands {}
set drift 0.0
for {set band 0} {$band < 8} {incr band} {
    set name model_ring_b$band
    if {[dict exists $failures $name]} continue
    if {[catch {
        set wave [measure::read_wrdata $name.txt {tap0}]
        set edges [measure::crossings [dict get $wave time] [dict get $wave tap0] 0.0 rise]
        set points [model::ring_points $edges [dict get $windows $band]]
        foreach point $points {
            lassign $point control frequency
            puts "ring_b${band}_[tuning_tag $control]_ghz = [expr {$frequency / 1e9}]"
        }
        set worst [model::worst_drift $points]
        if {abs($worst) > abs($drift)} { set drift $worst }
        dict set bands $band [lmap point $points {lrange $point 0 1}]
    } message]} {
        dict set failures $name $message
    }
}
puts "ring_drift_ppm = [expr {$drift * 1e6}]"
# A point still moving by 1000 ppm between the halves of its window has not
# settled, which is 2% of the change for a step of 0.2 V.
if {abs($drift) > 1e-3} {
    dict set failures ring "a tuning point moved by [expr {$drift * 1e6}] ppm within its window"
}

# pump gain in both modes and the PFD reset
set gain {}
set reset {}
set c1 [dict get $filter c1]
set c2 [dict get $filter c2]
foreach mode {normal fast} {
    set name model_pump_$mode
    if {[dict exists $failures $name]} continue
    if {[catch {
        dict set gain $mode [pump_gain $name [dict get $reference $mode] $offsets $c1 $c2]
        set pfd [measure::read_wrdata ${name}_pfd.txt {up dn}]
        set widths [model::reset_widths [dict get $pfd time] [dict get $pfd up] [dict get $pfd dn] [dict get $reference $mode]]
        dict set reset $mode [model::mean $widths]
    } message]} {
        dict set failures $name $message
    }
}
foreach mode {normal fast} tag {"" _fast} {
    if {![dict exists $gain $mode]} continue
    puts "pump_gain${tag}_ua = [expr {[dict get $gain $mode gain] * 1e6}]"
    puts "pump_gain${tag}_up_ua = [expr {[dict get $gain $mode up] * 1e6}]"
    puts "pump_gain${tag}_dn_ua = [expr {[dict get $gain $mode down] * 1e6}]"
    puts "pfd_reset${tag}_ps = [expr {[dict get $reset $mode] * 1e12}]"
}

# feedback path
if {![dict exists $failures model_feedback] && [catch {
    set wave [measure::read_wrdata model_feedback.txt {fb ph0}]
    set fb [measure::crossings [dict get $wave time] [dict get $wave fb] 0.0 rise]
    set ph0 [measure::crossings [dict get $wave time] [dict get $wave ph0] 0.0 rise]
    set delays [model::feedback_delays $fb $ph0 [expr {1.0 / $ring_frequency}]]
    if {[llength $delays] < 2} {
        error "[llength $delays] feedback edges, two needed"
    }
    set delay [model::mean $delays]
    puts "feedback_delay_ps = [expr {$delay * 1e12}]"
} message]} {
    dict set failures model_feedback $message
}

puts "vcm_v = $vcm"
puts "filter_r_kohm = [expr {[dict get $filter r] / 1e3}]"
puts "filter_r_fast_kohm = [expr {[dict get $filter r_fast] / 1e3}]"
puts "filter_c1_pf = [expr {$c1 * 1e12}]"
puts "filter_c2_pf = [expr {$c2 * 1e12}]"
puts "filter_fit_error_pct = [expr {$fit_error * 100}]"

# the parts' sections and figures
set sections {}
set part_sources {}
foreach part $parts {
    if {[dict exists $failures $part]} continue
    if {[catch {
        set result [model::read_file $part.result]
        foreach key {json figures source} {
            if {![dict exists $result $key]} { error "no $key in $part.result" }
        }
        dict set sections [dict get {noise noise coldstart startup} $part] [dict get $result json]
        dict set part_sources [dict get {noise noise coldstart startup} $part] [dict get $result source]
        dict for {figure value} [dict get $result figures] {
            # a part's own times would clash with the bench's
            if {[regexp {^(cpu|wall)_s(_|$)} $figure]} { set figure ${part}_$figure }
            puts "$figure = $value"
        }
    } message]} {
        dict set failures $part $message
    }
}

# parameter set and the model
if {![dict size $failures]} {
    set run "$corner, schematic, $simulator"
    set sources [dict create \
        ring "ring tuning decks model_ring_b0 to model_ring_b7, ring alone with the control stepped through [join $controls {, }] V, $run" \
        pump "pump gain decks model_pump_normal and model_pump_fast, PFD, pump, cmfb and filter, reset from their UP and DN, $run" \
        filter "filter deck model_filter, ac of the loop filter cell alone fitted on each side, $run" \
        feedback "feedback deck model_feedback, selector alone from driven phases at pointer 0 and [format %.4g [expr {$ring_frequency / 1e9}]] GHz, $run"]
    set sources [dict merge $sources $part_sources]
    set pump [dict create current_a [dict get $gain normal gain] fast_current_a [dict get $gain fast gain] \
        reset_s [dict get $reset normal]]
    set section [dict create r_ohm [dict get $filter r] r_fast_ohm [dict get $filter r_fast] c1_f $c1 c2_f $c2]
    model::write_file params.json [model::parameter_set $corner $fref $limit $bands $pump $section \
        [dict create delay_s $delay] $sections $sources]
    dict for {key text} $sources { puts "source_$key = $text" }

    set command [list sh -c "cd [shell_quote $root] && exec [shell_quote $python] -m model figures [shell_quote $folder/params.json]"]
    note_times [model::run_jobs [dict create model [list {*}$command]] {} 1]
    if {![dict exists $failures model]} {
        set text [model::read_file model.log]
        set figures [model::figures $text]
        if {![dict exists $figures bandwidth_mhz]} {
            dict set failures model "the model printed no bandwidth_mhz (see $folder/model.log)"
        }
        dict for {figure value} $figures { puts "$figure = $value" }
    }
}

# the logic around the model at this corner
if {[file exists $folder/params.json]} {
    source $root/benches/model/logic.tcl
    if {[catch {model::logic $root $folder $python} figures]} {
        dict set failures logic $figures
    } else {
        dict for {figure value} $figures { puts "$figure = $value" }
    }
}

# CPU and wall time
set total 0.0
dict for {name pair} $times {
    lassign $pair cpu wall
    puts [format "cpu_s_%s = %.1f" $name $cpu]
    puts [format "wall_s_%s = %.1f" $name $wall]
    set total [expr {$total + $cpu}]
}
if {$complete} {
    puts [format "cpu_s = %.1f" $total]
    puts [format "wall_s = %.1f" [expr {([clock milliseconds] - $bench_start) / 1000.0}]]
} else {
    puts stderr [format "hand run with parts '%s': %.1f s of CPU, %.1f s of wall time" $parts $total \
        [expr {([clock milliseconds] - $bench_start) / 1000.0}]]
}
puts stderr "every deck ran on $simulator"

dict for {name message} $failures {
    puts stderr "model: $name: $message"
}
exit [expr {[dict size $failures] > 0}]
