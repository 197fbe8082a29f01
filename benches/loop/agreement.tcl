namespace eval agreement {}

# largest difference per reference cycle between the model's offsets and the
# transistors', as a share of the step (the transistors' first offset), in %
proc agreement::step_error_pct {transistor model} {
    if {![llength $transistor]} {
        error "step_error_pct: no transistor offsets"
    }
    if {[llength $model] < [llength $transistor]} {
        error "step_error_pct: [llength $model] model offsets for [llength $transistor] cycles"
    }
    foreach value [concat $transistor $model] {
        if {![string is double -strict $value] || $value != $value} {
            error "step_error_pct: offset '$value' is not a number"
        }
    }
    set step [lindex $transistor 0]
    if {abs($step) < 1e-12} {
        error "step_error_pct: the first offset is [expr {$step * 1e12}] ps, no step"
    }
    set worst 0.0
    foreach measured $transistor modelled [lrange $model 0 [expr {[llength $transistor] - 1}]] {
        set worst [expr {max($worst, abs($modelled - $measured))}]
    }
    return [expr {100.0 * $worst / abs($step)}]
}

# offsets from the lines 'cycle <i> offset_s <value>' that the model's step
# command prints, which must count up from 0
proc agreement::read_step {text} {
    set offsets {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {![regexp {^cycle (\d+) offset_s (\S+)$} $line -> index value]} {
            error "read_step: unparsed line '$line'"
        }
        if {$index != [llength $offsets]} {
            error "read_step: cycle $index where [llength $offsets] was due"
        }
        if {![string is double -strict $value] || $value != $value} {
            error "read_step: offset '$value' of cycle $index is not a number"
        }
        lappend offsets $value
    }
    if {![llength $offsets]} {
        error "read_step: no cycles"
    }
    return $offsets
}

# JSON number, which must be finite
proc agreement::number {value} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "parameter value '$value' is not a finite number"
    }
    return [format %.10g $value]
}

# The parameter set of the model from the loop bench's own measurements:
# curves maps each band to a list of {control frequency} pairs, the other
# arguments are dicts of the sections' values and sources maps each section
# to the run that made it.
proc agreement::parameters {corner reference limit curves pump filter delay sources} {
    set bands {}
    dict for {band curve} $curves {
        set curve [lsort -real -index 0 $curve]
        set controls [lmap point $curve {agreement::number [lindex $point 0]}]
        set frequencies [lmap point $curve {agreement::number [lindex $point 1]}]
        lappend bands [format {"%d": {"control_v": [%s], "frequency_hz": [%s]}} $band \
            [join $controls ", "] [join $frequencies ", "]]
    }
    set lines [list "\{" \
        [format {  "corner": "%s",} $corner] \
        [format {  "reference_hz": %s,} [agreement::number $reference]] \
        [format {  "control_limit_v": %s,} [agreement::number $limit]] \
        [format {  "ring": {"bands": {%s}},} [join $bands ", "]] \
        [format {  "pump": {"current_a": %s, "fast_current_a": %s, "reset_s": %s},} \
            {*}[lmap key {current_a fast_current_a reset_s} {agreement::number [dict get $pump $key]}]] \
        [format {  "filter": {"r_ohm": %s, "r_fast_ohm": %s, "c1_f": %s, "c2_f": %s},} \
            {*}[lmap key {r_ohm r_fast_ohm c1_f c2_f} {agreement::number [dict get $filter $key]}]] \
        [format {  "feedback": {"delay_s": %s},} [agreement::number $delay]]]
    set entries {}
    dict for {section text} $sources {
        lappend entries [format {"%s": "%s"} $section [string map {\\ \\\\ \" \\\"} $text]]
    }
    lappend lines [format {  "sources": {%s}} [join $entries ", "]] "\}"
    return [join $lines \n]
}

# PFD reset pulse: the median time that UP and DN are both high, over every
# UP pulse that a DN pulse overlaps; pulses are given by rising and falling
# edge lists, the first rise before the first fall
proc agreement::reset_width {up_rises up_falls dn_rises dn_falls} {
    set pulses {}
    foreach {name rises falls} [list up $up_rises $up_falls dn $dn_rises $dn_falls] {
        set list {}
        foreach rise $rises {
            set fall ""
            foreach candidate $falls {
                if {$candidate > $rise} { set fall $candidate; break }
            }
            if {$fall eq ""} break
            lappend list [list $rise $fall]
        }
        dict set pulses $name $list
    }
    set overlaps {}
    foreach up [dict get $pulses up] {
        foreach dn [dict get $pulses dn] {
            set overlap [expr {min([lindex $up 1], [lindex $dn 1]) - max([lindex $up 0], [lindex $dn 0])}]
            if {$overlap > 0} { lappend overlaps $overlap }
        }
    }
    if {![llength $overlaps]} {
        error "reset_width: UP and DN are never high together"
    }
    set overlaps [lsort -real $overlaps]
    set middle [expr {[llength $overlaps] / 2}]
    if {[llength $overlaps] % 2} {
        return [lindex $overlaps $middle]
    }
    return [expr {([lindex $overlaps [expr {$middle - 1}]] + [lindex $overlaps $middle]) / 2.0}]
}

# The ring in the whole IP runs slower once run is released than the preset
# from before the release gives. Its trace in a run is the differential C1
# voltage at the first reference edge less its mean over the run's last
# cycle, which holds the step's own charge as well while C1 is still settling.
proc agreement::control_shift {time c1 reference} {
    if {[llength $reference] < 3} {
        error "control_shift: [llength $reference] reference edges, at least three needed"
    }
    set start [measure::value_at $time $c1 [lindex $reference 0]]
    set end [measure::average $time $c1 [lindex $reference end-1] [lindex $reference end]]
    return [expr {$start - $end}]
}
