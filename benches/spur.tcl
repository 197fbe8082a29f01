#!/usr/bin/env tclsh
set root [pwd]
source [file join $root benches spur deck.tcl]
source [file join $root benches simulator.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_DVDD SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "spur: $name is not set"
        exit 1
    }
}
if {[catch {debian_ngspice} ngspice]} {
    puts stderr "spur: $ngspice"
    exit 1
}
set folder $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set vdd $env(SIGNOFF_VDD)
set seed [expr {[info exists env(SIGNOFF_SEED)] ? $env(SIGNOFF_SEED) : ""}]
set file [open $env(SIGNOFF_HEADER)]
set header [read $file]
close $file
if {[catch {spur::check_sample $header $seed} message]} {
    puts stderr "spur: $message"
    exit 1
}

# W = 36 at 1.40625 GHz, on the band whose centre the ring bench put nearest
# in a sign-off run (schematic: 1.423 GHz on band 4 at typical, 1.389 GHz on
# band 6 at slow, 1.376 GHz on band 1 at fast); the control is solved here
set fref 312.5e6
set word 36
set target [expr {$word * $fref / 8}]
set bands [dict create typical 4 slow 6 fast 1]
if {![dict exists $bands $corner]} {
    puts stderr "spur: no band for the $corner corner"
    exit 1
}
set band [dict get $bands $corner]
set limit 0.4
set settings [dict create root $root header $env(SIGNOFF_HEADER) netlist $env(SIGNOFF_NETLIST) \
    vdd $vdd dvdd $env(SIGNOFF_DVDD) band $band release never]
set cpu [dict create]

# The operating point of a deck can fail with KLU where the sparse solver's
# gmin stepping reaches it (ring bench, and here the ring tuning at typical
# sample 3 and the mux at slow sample 2), so a failed deck runs once more on
# the sparse solver.
proc run {name text} {
    global ngspice folder cpu
    spur::write_file $folder/$name.sp $text
    if {[catch {spur::run_deck $ngspice $folder $name} seconds]} {
        if {![regexp -line {^\.option .*\mklu\M} $text]} { error $seconds }
        file rename -force $folder/$name.log $folder/$name.klu.log
        regsub -line {^(\.option .*)\mklu\M} $text {\1sparse} text
        spur::write_file $folder/$name.sp $text
        set seconds [spur::run_deck $ngspice $folder $name]
    }
    dict set cpu $name $seconds
    set file [open $folder/$name.log]
    set log [read $file]
    close $file
    return $log
}

proc rising {file names} {
    set wave [measure::read_wrdata $file $names]
    set result [dict create time [dict get $wave time]]
    foreach name $names {
        dict set result $name [measure::crossings [dict get $wave time] [dict get $wave $name] 0.0 rise]
    }
    return $result
}

if {[catch {
    # tuning of the band at two controls, ring alone
    set controls {-0.1 0.1}
    set change 3e-9
    set stop 5.5e-9
    run spur_tuning [spur::tuning_text spur_tuning $settings $controls $change $stop klu]
    set edges [dict get [rising $folder/spur_tuning.txt {tap0}] tap0]
    set points [list [list [lindex $controls 0] [measure::frequency $edges 1e-9 $change]] \
                     [list [lindex $controls 1] [measure::frequency $edges [expr {$change + 0.5e-9}] $stop]]]
    lassign [spur::lock_control $points $target $limit] control slope
    dict set settings control $control

    # pump current and filter
    set log [run spur_pump [spur::pump_text spur_pump $settings]]
    set names {pump_up_a pump_dn_a}
    foreach side {p n} {
        foreach part {low_im high_re high_im} { lappend names y_${side}_$part }
    }
    set values [spur::log_values $log $names]
    set current [spur::pump_current [dict get $values pump_up_a] [dict get $values pump_dn_a]]
    set filter {}
    foreach side {p n} {
        lappend filter [spur::filter_values [list 1e3 [dict get $values y_${side}_low_im]] \
            [list 1e9 [dict get $values y_${side}_high_re] [dict get $values y_${side}_high_im]]]
    }
    set r [spur::mean [lmap side $filter { dict get $side r }]]
    set c1 [spur::mean [lmap side $filter { dict get $side c1 }]]
    set c2 [spur::mean [lmap side $filter { dict get $side c2 }]]

    # feedback path from the dc state with run low
    set name spur_sweep
    run $name [spur::deck_text $name $settings [list ".option method=trap sparse" ".control" \
        "dc vavdd 0.5 $vdd [measure::sweep_step $vdd 0.5 0.05]" "write $name.raw" ".endc"]]
    set point [measure::raw_last_point $folder/$name.raw]
    file delete $folder/$name.raw

    # One pass of the terminal count down the window chain after the
    # release, at a hundredth of the ring period like every run of the whole
    # IP: at a fiftieth and at a seventieth runs stopped with NaN in an
    # npn13G2 model about 0.7 ns after the release.
    set period [expr {1.0 / $target}]
    set release 1.2e-9
    set stop [expr {$release + 3.2e-9}]
    dict set settings release $release
    set driven {v-sweep avdd dvdd follow ctl_p ctl_n band0 band1 band2 run vbg bg_sense}
    foreach net {m5 p0 p1 p2} {
        foreach side {p n} { lappend driven drive_${net}_$side }
    }
    set saves {v(tap0_p) v(tap0_n) v(fb_p) v(fb_n)}
    set vectors {v(tap0_p)-v(tap0_n) v(fb_p)-v(fb_n) v(xselector.window0_p)}
    set names {tap0 fb level}
    for {set i 0} {$i < 8} {incr i} {
        lappend saves v(xselector.window${i}_p) v(xselector.window${i}_n)
        lappend vectors v(xselector.window${i}_p)-v(xselector.window${i}_n)
        lappend names window$i
    }
    set name spur_path
    run $name [spur::deck_text $name $settings [concat [spur::start_lines $point $driven] \
        [list ".option method=trap xmu=0.49 klu noopiter" ".save [join $saves]" ".control" \
        "tran 1p [format %.6g $stop] 0 [format %.6g [expr {$period / 100}]]" "wrdata $name.txt [join $vectors]" ".endc"]]]
    set wave [measure::read_wrdata $folder/$name.txt $names]
    set time [dict get $wave time]
    set tap0 [measure::crossings $time [dict get $wave tap0] 0.0 rise]
    set windows {}
    for {set i 0} {$i < 8} {incr i} {
        lappend windows [measure::crossings $time [dict get $wave window$i] 0.0 rise]
    }
    set window_delays [spur::window_delays $tap0 $windows $release]
    set late [lmap edge $tap0 { expr {$edge > $release ? $edge : [continue]} }]
    set ring_period [expr {([lindex $late end] - [lindex $late 0]) / ([llength $late] - 1)}]

    # window levels and edge for the mux deck, from window 0
    set rise0 [spur::first_after [lindex $windows 0] $release]
    set high [measure::value_at $time [dict get $wave level] [expr {$rise0 + $ring_period / 2}]]
    set low [measure::value_at $time [dict get $wave level] [expr {$rise0 - $ring_period / 4}]]
    set swing [expr {$high - $low}]
    if {$swing < 0.15} { error "window 0 swings [format %.3f $swing] V" }
    set later [spur::first_after [measure::crossings $time [dict get $wave window0] [expr {0.6 * $swing}] rise] $release]
    set early [spur::last_before [measure::crossings $time [dict get $wave window0] [expr {-0.6 * $swing}] rise] $later]
    set edge [expr {($later - $early) / 0.6}]
    if {$edge >= $ring_period / 4} {
        error "window 0 rises over [format %.1f [expr {$edge * 1e12}]] ps, a quarter period or more"
    }

    # mux delay of every pointer value
    set cycle [expr {3.0 * $ring_period}]
    set start [expr {0.5e-9 + $cycle}]
    run spur_mux [spur::mux_text spur_mux $settings $ring_period $cycle 2.1 $start [list $high $low] $edge]
    set names {fb}
    for {set i 0} {$i < 8} {incr i} { lappend names w$i }
    set mux [rising $folder/spur_mux.txt $names]
    set mux_delays [spur::mux_delays [lmap i {0 1 2 3 4 5 6 7} { dict get $mux w$i }] [dict get $mux fb] $start $cycle $ring_period]
} message]} {
    puts stderr "spur: $message"
    exit 1
}

set offsets [lmap window $window_delays mux $mux_delays { expr {$window + $mux} }]
foreach offset $offsets {
    if {$offset <= 0 || $offset >= $ring_period / 4} {
        puts stderr "spur: a feedback edge offset of [format %.1f [expr {$offset * 1e12}]] ps lies outside 0 to a quarter of the ring period"
        exit 1
    }
}
set pointer 0
foreach offset $offsets window $window_delays mux $mux_delays {
    puts [format "offset_p%d_ps = %.4f" $pointer [expr {$offset * 1e12}]]
    puts [format "window_p%d_ps = %.4f" $pointer [expr {$window * 1e12}]]
    puts [format "mux_p%d_ps = %.4f" $pointer [expr {$mux * 1e12}]]
    incr pointer
}
puts [format "offset_mean_ps = %.4f" [expr {[spur::mean $offsets] * 1e12}]]
puts [format "offset_rms_ps = %.4f" [expr {[spur::rms $offsets] * 1e12}]]
puts [format "band = %d" $band]
puts [format "control_v = %.4f" $control]
puts [format "ring_ghz = %.5f" [expr {1e-9 / $ring_period}]]
puts [format "kvco_mhz_v = %.2f" [expr {$slope / 1e6}]]
puts [format "pump_current_ua = %.3f" [expr {$current * 1e6}]]
puts [format "filter_r_ohm = %.1f" $r]
puts [format "filter_c1_pf = %.4f" [expr {$c1 * 1e12}]]
puts [format "filter_c2_pf = %.4f" [expr {$c2 * 1e12}]]

# loop response and spur in the model
if {![regexp {ngspice-[0-9.]+} [exec $ngspice -v] simulator]} { set simulator $ngspice }
set sources "$corner sample $seed, schematic, $simulator"
set params [format {{
  "corner": "%s",
  "reference_hz": %.10g,
  "control_limit_v": %g,
  "ring": {"bands": {"%d": {"control_v": [%.6g, %.6g], "frequency_hz": [%.10g, %.10g]}}},
  "pump": {"current_a": %.6g},
  "filter": {"r_ohm": %.6g, "c1_f": %.6g, "c2_f": %.6g},
  "feedback": {"delay_s": %.6g},
  "sources": {"ring": "spur_tuning.sp, %s", "pump": "spur_pump.sp, %s", "filter": "spur_pump.sp, %s", "feedback": "spur_path.sp and spur_mux.sp, %s"}
}
} $corner $fref $limit $band [lindex $points 0 0] [lindex $points 1 0] [lindex $points 0 1] [lindex $points 1 1] \
    $current $r $c1 $c2 [spur::mean $offsets] $sources $sources $sources $sources]
set file [open $folder/spur_params.json w]
puts -nonewline $file $params
close $file

dict for {name seconds} $cpu { puts [format "cpu_s_%s = %.1f" $name $seconds] }
puts [format "cpu_s = %.1f" $spur::spent]

# the model bench's interpreter, where benches/simulator.tcl does not yet give it
if {[info procs model_python] eq ""} {
    proc model_python {} {
        set path [file join $::root .venv bin python]
        if {![file executable $path]} { error "no $path (run make venv)" }
        return $path
    }
}
if {[catch {model_python} python]} {
    puts stderr "spur: $python"
    exit 1
}
set arguments [lmap offset $offsets { format %.6e $offset }]
if {[catch {exec $python -m model.spur $folder/spur_params.json --offsets-s {*}$arguments 2>@1} output]} {
    puts stderr "spur: the model failed: $output"
    exit 1
}
puts $output
