namespace eval accumulator {}

proc accumulator::bit {value threshold} {
    if {$value >= $threshold} { return 1 }
    if {$value <= -$threshold} { return 0 }
    return ""
}

# P and m5 as the divider and selector use them: one sample before the first
# window, then one for every fall of w7, read a ring period after the fall and
# again a ring period before the next window opens
proc accumulator::samples {wave period {threshold 0.15}} {
    foreach name {time w7 p0 p1 p2 m5} {
        if {![dict exists $wave $name]} { error "samples: no vector $name" }
    }
    set time [dict get $wave time]
    foreach name {w7 p0 p1 p2 m5} {
        if {[llength [dict get $wave $name]] != [llength $time]} {
            error "samples: $name has [llength [dict get $wave $name]] points against [llength $time] times"
        }
    }
    if {!($period > 0)} { error "samples: ring period '$period' is not positive" }
    set rises [measure::crossings $time [dict get $wave w7] 0 rise]
    set falls [measure::crossings $time [dict get $wave w7] 0 fall]
    if {[llength $rises] < 2 || [llength $falls] < 2} { error "samples: fewer than two windows" }
    if {[lindex $falls 0] < [lindex $rises 0]} { error "samples: w7 falls before its first rise" }

    # the last fall is judged only with a window after it
    set instants [list [list [expr {[lindex $rises 0] - $period}] [expr {[lindex $rises 0] - $period}] 0]]
    foreach fall $falls next [lrange $rises 1 end] {
        if {$next eq ""} { break }
        set late [expr {$next - $period}]
        if {$late < $fall + $period} { error "samples: windows less than two ring periods apart" }
        lappend instants [list [expr {$fall + $period}] $late $fall]
    }

    set result {}
    foreach instant $instants {
        lassign $instant early late fall
        set values {}
        set settled 1
        set settle 0.0
        foreach name {p0 p1 p2 m5} {
            set wave_values [dict get $wave $name]
            set first [accumulator::bit [measure::value_at $time $wave_values $early] $threshold]
            set last [accumulator::bit [measure::value_at $time $wave_values $late] $threshold]
            if {$first eq "" || $last eq "" || $first != $last} { set settled 0 }
            lappend values $last
            if {$fall > 0 && $last ne ""} {
                set level [expr {$last ? $threshold : -$threshold}]
                set direction [expr {$last ? "rise" : "fall"}]
                foreach edge [measure::crossings $time $wave_values $level $direction] {
                    if {$edge > $fall && $edge <= $late && $edge - $fall > $settle} {
                        set settle [expr {$edge - $fall}]
                    }
                }
            }
        }
        lassign $values p0 p1 p2 m5
        set pointer [expr {$settled ? $p0 + 2 * $p1 + 4 * $p2 : ""}]
        lappend result [dict create fall $fall pointer $pointer m5 [expr {$settled ? $m5 : ""}] \
            settled $settled settle $settle]
    }
    return $result
}

# feedback periods in eighths of a ring period: the modulus taken at one
# terminal count and the pointer step that the next fall of w7 makes
proc accumulator::periods {samples} {
    set result {}
    foreach before [lrange $samples 0 end-1] after [lrange $samples 1 end] {
        if {![dict get $before settled] || ![dict get $after settled]} {
            lappend result ""
            continue
        }
        lappend result [expr {8 * (4 + [dict get $before m5]) + [dict get $after pointer] - [dict get $before pointer]}]
    }
    return $result
}

# worst settling after a fall of w7; the first sample has no fall
proc accumulator::worst_settle {samples} {
    set worst 0.0
    foreach sample [lrange $samples 1 end] {
        if {[dict get $sample settle] > $worst} { set worst [expr {double([dict get $sample settle])}] }
    }
    return $worst
}

# Periods must run through words in order. The change to word i + 1 must come
# at a period index in element i of windows; anything else counts as an error.
proc accumulator::judge {periods words windows} {
    if {![llength $periods]} { error "judge: no periods" }
    if {[llength $windows] != [llength $words] - 1} {
        error "judge: [llength $words] words need [expr {[llength $words] - 1}] change windows"
    }
    set state 0
    set mixed 0
    set unsettled 0
    set misplaced 0
    set changes {}
    set index 0
    foreach period $periods {
        if {$period eq ""} {
            incr unsettled
        } elseif {$period == [lindex $words $state]} {
        } elseif {$state + 1 < [llength $words] && $period == [lindex $words [expr {$state + 1}]]} {
            lassign [lindex $windows $state] earliest latest
            if {$index < $earliest || $index > $latest} { incr misplaced }
            lappend changes $index
            incr state
        } else {
            incr mixed
        }
        incr index
    }
    set first [lindex $periods 0]
    set first_error [expr {$first eq "" || $first != [lindex $words 0]}]
    set missing [expr {[llength $words] - 1 - $state}]
    set errors [expr {$mixed + $unsettled + $misplaced + $missing + $first_error}]
    return [dict create errors $errors mixed $mixed unsettled $unsettled misplaced $misplaced \
        missing $missing first $first first_error $first_error changes $changes]
}

# The strobe's two stages take load at the first fall of w7 after its rise, or
# at the next when it misses the master's setup, and the word moves after the
# fall that follows, so the first period of the new word has index i + 2 or
# i + 3 for the fall of index i.
proc accumulator::change_windows {samples loads} {
    set windows {}
    foreach load $loads {
        set index ""
        set i 0
        foreach sample [lrange $samples 1 end] {
            if {$index eq "" && [dict get $sample fall] > $load} { set index $i }
            incr i
        }
        if {$index eq ""} { error "change_windows: no fall of w7 after the load at $load" }
        lappend windows [list [expr {$index + 2}] [expr {$index + 3}]]
    }
    return $windows
}

# control lines that echo each device's worst stress from one time to another,
# tagged: every terminal pair of an LV MOS, bulk included, collector to emitter
# of an HBT, drain to bulk of an HV MOS
proc accumulator::stress_lines {devices from to tag} {
    set lines [list "let window = (time ge $from) * (time le $to)"]
    foreach device $devices {
        lassign $device model path pins
        set net [dict create {*}[concat {*}$pins]]
        switch -glob -- $model {
            npn13g2 { set kind vce; set pairs {{c e}} }
            sg13_lv_* { set kind lv; set pairs {{g s} {d s} {g d} {b d} {b s} {b g}} }
            sg13_hv_* { set kind hv_vdb; set pairs {{d b}} }
            default { error "stress_lines: no rule for $model" }
        }
        set terms {}
        foreach pair $pairs {
            set expression [pump::difference [dict get $net [lindex $pair 0]] [dict get $net [lindex $pair 1]]]
            if {$expression ne ""} { lappend terms "vecmax(abs($expression) * window)" }
        }
        if {![llength $terms]} { continue }
        lappend lines "let each = vector([llength $terms]) * 0"
        set i 0
        foreach term $terms {
            lappend lines "let each\[$i\] = $term"
            incr i
        }
        lappend lines "let worst = vecmax(each)" "echo \"$tag $kind $path = \$&worst\""
    }
    return $lines
}

# worst of each kind as {value path}; every device must have reported
proc accumulator::stress_worst {log count tag} {
    set worst [dict create lv {0 none} vce {0 none} hv_vdb {0 none}]
    set found 0
    foreach line [split $log \n] {
        if {![regexp "^$tag (\\w+) (\\S+) = (.*)\$" $line -> kind path value]} { continue }
        if {![dict exists $worst $kind]} { error "stress_worst: unknown kind $kind" }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "stress_worst: $path reads '$value'"
        }
        incr found
        if {$value > [lindex [dict get $worst $kind] 0]} { dict set worst $kind [list $value $path] }
    }
    if {$found != $count} { error "stress_worst: $found figures for $count devices" }
    return $worst
}

# devices of one kind above a limit, as {path value} pairs, worst first
proc accumulator::stress_above {log tag kind limit} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp "^$tag $kind (\\S+) = (\\S+)\$" $line -> path value] && $value > $limit} {
            lappend found [list $path $value]
        }
    }
    return [lsort -real -decreasing -index 1 $found]
}
