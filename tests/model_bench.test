package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/benches/measure.tcl
source $root/benches/loop/loop_runs.tcl
source $root/benches/simulator.tcl
source $root/benches/model/blocks.tcl

proc close_to {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))}
}

proc scratch {name} {
    set path [file join [temporaryDirectory] model_bench_$name]
    file delete -force $path
    return [makeDirectory model_bench_$name]
}

proc with_folder {name} {
    set ::folder [scratch $name]
    set ::env(SIGNOFF_HEADER) $::folder/header.spice
    set ::env(SIGNOFF_NETLIST) $::folder/cells.spice
    set ::vdd 2.5
    return $::folder
}

# edges

proc edges_from {start period count} {
    set edges {}
    for {set index 0} {$index < $count} {incr index} { lappend edges [expr {$start + $index * $period}] }
    return $edges
}

test model-ring-points-known {each window's frequency from its own edges} -body {
    set edges [concat [edges_from 1e-9 1e-9 8] [edges_from 10e-9 0.5e-9 12]]
    set points [model::ring_points $edges {{-0.4 0.5e-9 8.5e-9} {0.4 9.5e-9 16e-9}}]
    list [lindex $points 0 0] [close_to [lindex $points 0 1] 1e9] [close_to [lindex $points 0 2] 0.0] \
        [lindex $points 1 0] [close_to [lindex $points 1 1] 2e9]
} -result {-0.4 1 1 0.4 1}

test model-ring-points-order {the points follow the windows, whatever their order} -body {
    set edges [concat [edges_from 1e-9 1e-9 8] [edges_from 10e-9 0.5e-9 12]]
    set points [model::ring_points $edges {{0.4 9.5e-9 16e-9} {-0.4 0.5e-9 8.5e-9}}]
    list [lindex $points 0 0] [close_to [lindex $points 0 1] 2e9] [lindex $points 1 0] [close_to [lindex $points 1 1] 1e9]
} -result {0.4 1 -0.4 1}

test model-ring-points-drift {a ring still speeding up shows a positive drift} -body {
    # four periods of 1.0 ns, then four of 0.99 ns
    set edges [concat [edges_from 0 1e-9 5] [lrange [edges_from 4e-9 0.99e-9 5] 1 end]]
    set point [lindex [model::ring_points $edges {{0.0 -1e-12 8.0e-9}}] 0]
    list [expr {[lindex $point 2] > 0.009 && [lindex $point 2] < 0.011}] [close_to [lindex $point 1] [expr {8 / 7.96e-9}]]
} -result {1 1}

test model-ring-points-slowing {a ring slowing down shows a negative drift} -body {
    set edges [concat [edges_from 0 1e-9 5] [lrange [edges_from 4e-9 1.01e-9 5] 1 end]]
    set drift [lindex [model::ring_points $edges {{0.0 -1e-12 8.1e-9}}] 0 2]
    expr {$drift < -0.009 && $drift > -0.011}
} -result 1

test model-ring-points-few {a window with fewer than five edges fails} -body {
    model::ring_points [edges_from 1e-9 1e-9 4] {{0.0 0 10e-9}}
} -returnCodes error -match glob -result {*4 edges at 0.0 V*}

test model-worst-drift {the largest drift by size, in both orders, with its sign} -body {
    list [model::worst_drift {{-0.4 1e9 1e-5} {0.4 2e9 -3e-4}}] [model::worst_drift {{-0.4 1e9 -3e-4} {0.4 2e9 1e-5}}] \
        [model::worst_drift {{-0.4 1e9 2e-4} {0.4 2e9 -1e-4}}]
} -result {-3e-4 -3e-4 2e-4}

# reset pulse

# UP and DN as square waves of +-0.3 V sampled every picosecond over three
# reference cycles of 3.2 ns from 1 ns; each pulse is given as the rise and
# fall of each signal in every cycle
proc pfd_wave {pulses} {
    set time {}
    set up {}
    set dn {}
    for {set step 0} {$step <= 10600} {incr step 2} {
        set t [expr {$step * 1e-12}]
        lappend time $t
        set u -0.3
        set d -0.3
        foreach pulse $pulses {
            lassign $pulse up_rise up_fall dn_rise dn_fall
            if {$t > $up_rise && $t < $up_fall} { set u 0.3 }
            if {$t > $dn_rise && $t < $dn_fall} { set d 0.3 }
        }
        lappend up $u
        lappend dn $d
    }
    return [list $time $up $dn]
}

set reference {1e-9 4.2e-9 7.4e-9 10.6e-9}

test model-reset-known {overlap of UP and DN in every cycle} -body {
    lassign [pfd_wave {{1.001e-9 1.2e-9 1.001e-9 1.2e-9} {4.201e-9 4.5e-9 4.281e-9 4.5e-9} {7.481e-9 7.7e-9 7.401e-9 7.7e-9}}] time up dn
    set widths [model::reset_widths $time $up $dn $::reference]
    lmap width $widths {expr {round($width * 1e12)}}
} -result {198 218 218}

test model-reset-orders {the later of the two rises starts the overlap, in either order} -body {
    lassign [pfd_wave {{1.001e-9 1.3e-9 1.101e-9 1.3e-9} {4.301e-9 4.6e-9 4.201e-9 4.6e-9} {7.401e-9 7.6e-9 7.401e-9 7.6e-9}}] time up dn
    lmap width [model::reset_widths $time $up $dn $::reference] {expr {round($width * 1e12)}}
} -result {198 298 198}

test model-reset-early-fall {the earlier of the two falls ends the overlap} -body {
    lassign [pfd_wave {{1.001e-9 1.2e-9 1.001e-9 1.4e-9} {4.201e-9 4.6e-9 4.201e-9 4.4e-9} {7.401e-9 7.6e-9 7.401e-9 7.6e-9}}] time up dn
    lmap width [model::reset_widths $time $up $dn $::reference] {expr {round($width * 1e12)}}
} -result {198 198 198}

test model-reset-missing {a cycle without a DN pulse fails} -body {
    lassign [pfd_wave {{1.001e-9 1.2e-9 1.001e-9 1.2e-9} {4.201e-9 4.4e-9 0 0} {7.401e-9 7.6e-9 7.401e-9 7.6e-9}}] time up dn
    model::reset_widths $time $up $dn $::reference
} -returnCodes error -match glob -result {*0 rises of dn*}

test model-reset-double {two UP pulses in one cycle fail} -body {
    lassign [pfd_wave {{1.001e-9 1.2e-9 1.001e-9 1.2e-9} {4.201e-9 4.4e-9 4.201e-9 4.4e-9} {5.001e-9 5.2e-9 0 0}
        {7.401e-9 7.6e-9 7.401e-9 7.6e-9}}] time up dn
    model::reset_widths $time $up $dn $::reference
} -returnCodes error -match glob -result {*2 rises of up*}

test model-reset-apart {pulses that never overlap fail} -body {
    lassign [pfd_wave {{1.001e-9 1.2e-9 1.001e-9 1.2e-9} {4.201e-9 4.4e-9 4.501e-9 4.7e-9} {7.401e-9 7.6e-9 7.401e-9 7.6e-9}}] time up dn
    model::reset_widths $time $up $dn $::reference
} -returnCodes error -match glob -result {*never both high*}

test model-reset-stuck {an UP that never falls within its cycle fails} -body {
    lassign [pfd_wave {{1.001e-9 1.2e-9 1.001e-9 1.2e-9} {4.201e-9 7.0e-9 4.201e-9 4.4e-9} {7.401e-9 7.6e-9 7.401e-9 7.6e-9}}] time up dn
    model::reset_widths $time $up $dn $::reference
} -returnCodes error -match glob -result {*up does not fall*}

test model-reset-garbled {a value that is not a number fails} -body {
    lassign [pfd_wave {{1.001e-9 1.2e-9 1.001e-9 1.2e-9} {4.201e-9 4.4e-9 4.201e-9 4.4e-9} {7.401e-9 7.6e-9 7.401e-9 7.6e-9}}] time up dn
    lset up 100 x
    model::reset_widths $time $up $dn $::reference
} -returnCodes error -match glob -result *

test model-mean {mean of a list, and none fails} -body {
    list [model::mean {1 2 6}] [catch {model::mean {}}]
} -result {3.0 1}

# loop filter

proc admittances {r c1 c2 {extra 0.0}} {
    set frequencies {}
    set reals {}
    set imaginaries {}
    for {set exponent 40} {$exponent <= 83} {incr exponent} {
        set f [expr {10 ** ($exponent / 10.0)}]
        lassign [model::filter_admittance $r $c1 $c2 $f] real imaginary
        lappend frequencies $f
        lappend reals $real
        lappend imaginaries [expr {$imaginary + 2 * acos(-1) * $f * $extra}]
    }
    return [list $frequencies $reals $imaginaries]
}

test model-filter-admittance {the admittance at the zero and far above it} -body {
    # at w R C1 = 1 the series branch gives (1 + j) / 2R
    set f [expr {1.0 / (2 * acos(-1) * 6300 * 31e-12)}]
    lassign [model::filter_admittance 6300 31e-12 0 $f] real imaginary
    list [close_to $real [expr {0.5 / 6300}] 1e-12] [close_to $imaginary [expr {0.5 / 6300}] 1e-12]
} -result {1 1}

test model-filter-fit-known {R, C1 and C2 come back from their admittance} -body {
    set fit [model::filter_fit {*}[admittances 6300 31.15e-12 1.206e-12]]
    list [close_to [dict get $fit r] 6300 1e-6] [close_to [dict get $fit c1] 31.15e-12 1e-6] \
        [close_to [dict get $fit c2] 1.206e-12 1e-6] [expr {[dict get $fit error] < 1e-6}]
} -result {1 1 1 1}

test model-filter-fit-tenfold {a resistor ten times as large comes back ten times as large} -body {
    set fit [model::filter_fit {*}[admittances 63000 31.15e-12 1.206e-12]]
    list [close_to [dict get $fit r] 63000 1e-6] [close_to [dict get $fit c1] 31.15e-12 1e-6] [close_to [dict get $fit c2] 1.206e-12 1e-6]
} -result {1 1 1}

test model-filter-fit-halved {capacitors of half the size come back halved} -body {
    set fit [model::filter_fit {*}[admittances 3150 15.575e-12 0.603e-12]]
    list [close_to [dict get $fit r] 3150 1e-6] [close_to [dict get $fit c1] 15.575e-12 1e-6] [close_to [dict get $fit c2] 0.603e-12 1e-6]
} -result {1 1 1}

test model-filter-fit-swapped {C2 larger than C1 is told apart from the usual order} -body {
    set fit [model::filter_fit {*}[admittances 6300 2e-12 20e-12]]
    list [close_to [dict get $fit c1] 2e-12 1e-5] [close_to [dict get $fit c2] 20e-12 1e-5]
} -result {1 1}

test model-filter-fit-other {a resistor alone in series with C1 and no C2 fails} -body {
    lassign [admittances 6300 31e-12 0] frequencies reals imaginaries
    model::filter_fit $frequencies $reals $imaginaries
} -returnCodes error -match glob -result *

test model-filter-fit-topology {a leak across the filter beyond the limit fails} -body {
    # 1 uS is half the admittance of the capacitors at 10 kHz
    lassign [admittances 6300 31e-12 1.2e-12] frequencies reals imaginaries
    model::filter_fit $frequencies [lmap value $reals {expr {$value + 1e-6}}] $imaginaries
} -returnCodes error -match glob -result {*beyond 0.01*}

test model-filter-fit-small-leak {a leak well inside the limit is fitted} -body {
    lassign [admittances 6300 31e-12 1.2e-12] frequencies reals imaginaries
    set fit [model::filter_fit $frequencies [lmap value $reals {expr {$value + 1e-9}}] $imaginaries]
    close_to [dict get $fit r] 6300 1e-3
} -result 1

test model-filter-fit-garbled {a value that is not a number fails} -body {
    lassign [admittances 6300 31e-12 1.2e-12] frequencies reals imaginaries
    lset reals 3 nan
    model::filter_fit $frequencies $reals $imaginaries
} -returnCodes error -match glob -result {*not a number*}

test model-filter-fit-short {unequal or too few columns fail} -body {
    lassign [admittances 6300 31e-12 1.2e-12] frequencies reals imaginaries
    list [catch {model::filter_fit $frequencies [lrange $reals 1 end] $imaginaries}] \
        [catch {model::filter_fit [lrange $frequencies 0 3] [lrange $reals 0 3] [lrange $imaginaries 0 3]}]
} -result {1 1}

test model-solve3 {a known system, and a singular one fails} -body {
    set x [model::solve3 {{2 1 0} {0 3 1} {1 0 4}} {4 9 13}]
    list [lmap value $x {format %.6f $value}] [catch {model::solve3 {{1 2 3} {2 4 6} {1 0 1}} {1 2 3}}]
} -result {{1.000000 2.000000 3.000000} 1}

test model-filter-sides {both sides of a wrdata file, and a missing file fails} -body {
    set folder [scratch sides]
    lassign [admittances 6300 31e-12 1.2e-12] frequencies reals imaginaries
    set file [open $folder/filter.txt w]
    foreach f $frequencies yr $reals yi $imaginaries {
        puts $file "$f $yr $f $yi $f [expr {1.1 * $yr}] $f [expr {1.1 * $yi}]"
    }
    close $file
    set sides [model::filter_sides $folder/filter.txt]
    list [close_to [dict get $sides p r] 6300 1e-6] [close_to [dict get $sides n r] [expr {6300 / 1.1}] 1e-6] \
        [close_to [dict get $sides n c1] [expr {31e-12 * 1.1}] 1e-6] [catch {model::filter_sides $folder/none.txt}]
} -result {1 1 1 1}

# feedback delay

test model-feedback-known {each feedback edge after the phase edge before it} -body {
    set phase [edges_from 1e-9 656e-12 10]
    set feedback [list [expr {1e-9 + 656e-12 + 42e-12}] [expr {1e-9 + 5 * 656e-12 + 40e-12}]]
    lmap delay [model::feedback_delays $feedback $phase 656e-12] {expr {round($delay * 1e12)}}
} -result {42 40}

test model-feedback-late {a feedback edge a quarter period or more after its phase fails} -body {
    model::feedback_delays [list [expr {1e-9 + 200e-12}]] [edges_from 1e-9 656e-12 4] 656e-12
} -returnCodes error -match glob -result {*outside 0 to a quarter period*}

test model-feedback-before {a feedback edge ahead of every phase edge fails} -body {
    model::feedback_delays {0.5e-9} [edges_from 1e-9 656e-12 4] 656e-12
} -returnCodes error -match glob -result {*no phase edge before*}

test model-feedback-none {no feedback edge fails} -body {
    model::feedback_delays {} [edges_from 1e-9 656e-12 4] 656e-12
} -returnCodes error -match glob -result {*no feedback edge*}

# decks

test model-ring-deck {the stepped control, its windows and the stop} -body {
    set folder [with_folder ring]
    set windows [model::ring_deck ring_b2 2 1.2 {-0.4 0.0 0.4} 3e-9 1.5e-9 5e-9 8e-12]
    set text [model::read_file $folder/ring_b2.sp]
    list [lmap window $windows {lmap value $window {format %.3g $value}}] \
        [regexp -line {^vcp ctl_p 0 pwl\(0 1.0 9.49+\d*e-9 1.0 9.519+\d*e-9 1.2 1.59+\d*e-8 1.2 1.6019+\d*e-8 1.4\)$} $text] \
        [regexp -line {^vcn ctl_n 0 pwl\(0 1.4 9.49+\d*e-9 1.4 9.519+\d*e-9 1.2 1.59+\d*e-8 1.2 1.6019+\d*e-8 1.0\)$} $text] \
        [regexp -line {^tran 1p 2.249+\d*e-8 0 8e-12$} $text] [regexp -line {^\* serfrac model: ring tuning, band 2$} $text] \
        [regexp -line {^vband1 band1 0 \{vdd\}$} $text]
} -result {{{-0.4 4.5e-09 9.5e-09} {0 1.1e-08 1.6e-08} {0.4 1.75e-08 2.25e-08}} 1 1 1 1 1}

test model-replace-line {one match is replaced, none or two fail} -body {
    list [model::replace_line "a 1\nb 2\n" {^b \S+$} "b 3"] [catch {model::replace_line "a 1\n" {^b \S+$} "b 3"}] \
        [catch {model::replace_line "b 1\nb 2\n" {^b \S+$} "b 3"}]
} -result [list "a 1\nb 3\n" 1 1]

test model-pump-deck {fast high, and the PFD outputs written} -body {
    set folder [with_folder pump]
    set ::tref 3.2e-9
    set reference [model::pump_deck pump_fast 1.2 {0 80e-12 -80e-12} 1]
    set text [model::read_file $folder/pump_fast.sp]
    list [llength $reference] [regexp -line {^vfast fast 0 \{vdd\}$} $text] [regexp -line {^vfast fast 0 0$} $text] \
        [regexp -line {^\.save .* v\(up_p\) v\(up_n\) v\(dn_p\) v\(dn_n\)$} $text] \
        [regexp -line {^wrdata pump_fast_pfd.txt v\(up_p\)-v\(up_n\) v\(dn_p\)-v\(dn_n\)$} $text]
} -result {3 1 0 1 1}

test model-pump-deck-normal {fast stays low in normal mode} -body {
    set folder [with_folder pump_normal]
    set ::tref 3.2e-9
    model::pump_deck pump_normal 1.2 {0 80e-12 -80e-12} 0
    regexp -line {^vfast fast 0 0$} [model::read_file $folder/pump_normal.sp]
} -result 1

test model-filter-deck {opposite drives, both modes written} -body {
    set folder [with_folder filter]
    model::filter_deck filter 1.2
    set text [model::read_file $folder/filter.sp]
    list [regexp -line {^vp vctl_p 0 dc 1.2 ac 1$} $text] [regexp -line {^vn vctl_n 0 dc 1.2 ac 1 180$} $text] \
        [regexp -line {^alter vfast dc = 2.5$} $text] [regexp -line {^wrdata filter_fast.txt } $text] \
        [regexp -line {^xfilter avdd 0 vcm fast hold vctl_p vctl_n cmn cmg loop_filter$} $text]
} -result {1 1 1 1 1}

test model-feedback-deck {pointer 0, the stop and the step} -body {
    set folder [with_folder feedback]
    set ::root /nowhere
    model::feedback_deck feedback 1.5e9 2
    set text [model::read_file $folder/feedback.sp]
    list [regexp -line {^vp0p p0_p 0 \{low\}$} $text] [regexp -line {^vp2n p2_n 0 \{high\}$} $text] \
        [regexp -line {^tran 1p 6.(5|49)\d*e-9 0 3.333333\d*e-12$} $text]
} -result {1 1 1}

test model-log-figure {a figure from a log, a missing or garbled one fails} -body {
    set folder [scratch log]
    model::write_file $folder/a.log "something\nvcm_v = 1.2013\n"
    model::write_file $folder/b.log "vcm_v = nan\n"
    list [model::log_figure $folder/a.log vcm_v] [catch {model::log_figure $folder/a.log other}] \
        [catch {model::log_figure $folder/b.log vcm_v}] [catch {model::log_figure $folder/none.log vcm_v}]
} -result {1.2013 1 1 1}

# parameter set

test model-json-values {numbers, arrays, objects and strings} -body {
    list [model::json 2.5e-9] [model::json {1 2 3}] [model::json {{1 2} {3 4}}] [model::json "said \"no\" twice"] \
        [string map {\n "" " " ""} [model::json {a 1 b {2 3}}]]
} -result {2.5e-09 {[1, 2, 3]} {[[1, 2], [3, 4]]} {"said \"no\" twice"} {{"a":1,"b":[2,3]}}}

test model-json-number {a number that is not finite fails} -body {
    list [catch {model::json_number nan}] [catch {model::json_number inf}] [model::json_number 312.5e6]
} -result {1 1 312500000}

test model-parameter-set {the interface's sections, bands in order} -body {
    set bands [dict create 1 {{-0.4 1.1e9} {0.4 1.3e9}} 0 {{-0.4 1.0e9} {0.4 1.2e9}}]
    set text [model::parameter_set typical 312.5e6 0.4 $bands {current_a 2.6e-05 fast_current_a 1e-4 reset_s 2e-10} \
        {r_ohm 6300 r_fast_ohm 3150 c1_f 3.1e-11 c2_f 1.2e-12} {delay_s 4.2e-11} \
        [dict create startup {{"time_s": 3e-07}}] {ring "decks, typical"}]
    list [regexp {"corner": "typical"} $text] [regexp {"reference_hz": 312500000,} $text] \
        [regexp {"0": \{"control_v": \[-0.4, 0.4\], "frequency_hz": \[1000000000, 1200000000\]\},\s+"1":} $text] \
        [regexp {"pump": \{\s+"current_a": 2.6e-05,\s+"fast_current_a": 0.0001,\s+"reset_s": 2e-10\s+\}} $text] \
        [regexp {"startup": \{"time_s": 3e-07\}} $text] [regexp {"sources": \{\s+"ring": "decks, typical"\s+\}\s*\}\s*$} $text]
} -result {1 1 1 1 1 1}

test model-figures {name = value lines only} -body {
    model::figures "bandwidth_mhz = 5.1\nnote: no jitter\npeaking_db = 0.9\nbad line = \nfit_r = 6300"
} -result {bandwidth_mhz 5.1 peaking_db 0.9 fit_r 6300}

# jobs

test model-run-jobs {CPU, wall time and failures of each job, lanes respected} -body {
    set ::folder [scratch jobs]
    set results [model::run_jobs [dict create good {sh -c {exit 0}} bad {sh -c {exit 3}} wide {sh -c {exit 0}}] {wide 2} 2]
    list [lsort [dict keys $results]] [lindex [dict get $results good] 2] [expr {[lindex [dict get $results bad] 2] ne ""}] \
        [string is double -strict [lindex [dict get $results wide] 0]]
} -result {{bad good wide} {} 1 1}

test model-python {the project's Python or an error naming make venv} -body {
    if {[file executable [file join $::project_root .venv bin python]]} {
        expr {[model_python] eq [file join $::project_root .venv bin python]}
    } else {
        expr {[catch {model_python} message] && [string match {*make venv*} $message]}
    }
} -result 1

cleanupTests
