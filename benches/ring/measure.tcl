namespace eval ring {}

# Tcl takes nan and inf for doubles, ngspice prints them for a failed vector
proc ring::number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# two numeric columns (time, value) as written by ngspice wrdata
proc ring::read_wave {path} {
    if {![file readable $path]} {
        error "ring: no waveform $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set samples {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} { continue }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 2} {
            error "ring: garbled line in $path: $line"
        }
        lassign $fields time value
        if {![ring::number $time] || ![ring::number $value]} {
            error "ring: garbled line in $path: $line"
        }
        lappend samples $time $value
    }
    if {[llength $samples] < 4} {
        error "ring: waveform $path is empty"
    }
    return $samples
}

# Rising zero crossings, interpolated. A crossing counts only after the signal
# has been below -hysteresis, so ripple near zero is not taken for an edge.
proc ring::rising_edges {samples {hysteresis 0.05}} {
    set edges {}
    set armed 0
    set previous_time {}
    foreach {time value} $samples {
        if {$previous_time ne "" && $armed && $previous_value < 0 && $value >= 0} {
            set fraction [expr {-$previous_value / ($value - $previous_value)}]
            lappend edges [expr {$previous_time + $fraction * ($time - $previous_time)}]
            set armed 0
        }
        if {$value < -$hysteresis} { set armed 1 }
        set previous_time $time
        set previous_value $value
    }
    return $edges
}

# Frequency over the last periods after settle. The swing must reach
# min_swing peak to peak in that window, or the ring is taken as stopped.
proc ring::frequency {samples settle {periods 20} {min_swing 0.2}} {
    set late {}
    foreach {time value} $samples {
        if {$time >= $settle} { lappend late $time $value }
    }
    if {[llength $late] < 4} {
        error "ring: no samples after $settle s"
    }
    set low Inf
    set high -Inf
    foreach {time value} $late {
        set low [expr {min($low, $value)}]
        set high [expr {max($high, $value)}]
    }
    if {$high - $low < $min_swing} {
        error "ring: not oscillating (swing [format %.3g [expr {$high - $low}]] V)"
    }
    set edges [ring::rising_edges $late]
    if {[llength $edges] < $periods + 1} {
        error "ring: only [llength $edges] rising edges after $settle s, $periods periods needed"
    }
    set edges [lrange $edges end-$periods end]
    return [expr {$periods / ([lindex $edges end] - [lindex $edges 0])}]
}

# tuning slope in Hz/V from frequencies at -step, 0 and +step; ratio of the
# steeper to the shallower half
proc ring::slope {low centre high step} {
    foreach value [list $low $centre $high $step] {
        if {![ring::number $value]} {
            error "ring: slope needs numbers, got '$value'"
        }
    }
    set lower [expr {($centre - $low) / $step}]
    set upper [expr {($high - $centre) / $step}]
    if {$lower <= 0 || $upper <= 0} {
        error "ring: tuning not monotonic ($low, $centre, $high)"
    }
    return [list [expr {($high - $low) / (2.0 * $step)}] [expr {max($lower, $upper) / min($lower, $upper)}]]
}

# Least overlap of adjacent bands in percent of the narrower span. spans is a
# list of {low high} pairs in band order. The overlap is the common part of two
# spans, so a gap, or two bands out of order, gives a negative figure.
proc ring::overlap {spans} {
    if {[llength $spans] < 2} {
        error "ring: overlap needs two bands or more"
    }
    set least {}
    for {set band 0} {$band < [llength $spans] - 1} {incr band} {
        lassign [lindex $spans $band] low high
        lassign [lindex $spans $band+1] next_low next_high
        foreach value [list $low $high $next_low $next_high] {
            if {![ring::number $value]} {
                error "ring: band $band span is not numeric"
            }
        }
        set narrower [expr {min($high - $low, $next_high - $next_low)}]
        if {$narrower <= 0} {
            error "ring: band $band or [expr {$band + 1}] has no tuning span"
        }
        set common [expr {min($high, $next_high) - max($low, $next_low)}]
        set share [expr {100.0 * $common / $narrower}]
        if {$least eq "" || $share < $least} { set least $share }
    }
    return $least
}

# largest of name = value lines whose name matches pattern
proc ring::worst {log pattern} {
    set worst {}
    foreach {whole name value} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(\S+)} $log] {
        if {![string match $pattern $name]} { continue }
        if {![ring::number $value]} {
            error "ring: $name is not a number ($value)"
        }
        if {$worst eq "" || $value > $worst} { set worst $value }
    }
    if {$worst eq ""} {
        error "ring: no value named $pattern"
    }
    return $worst
}

# one value of a name = value line
proc ring::value {log name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $log -> value] || ![ring::number $value]} {
        error "ring: no value for $name"
    }
    return $value
}

# Flattens subcircuit text from top down and returns {model path nets} for
# every device line whose model is in models. Nets inside are named the way
# ngspice names them (path.net); ports take the net of the caller.
proc ring::devices {text top instance ports models} {
    set cells [dict create]
    set name {}
    foreach line [split [string tolower $text] \n] {
        set line [string trim $line]
        if {[regexp {^\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
            dict set cells $name pins [regexp -all -inline {\S+} [regsub -all {\S+=\S+} $pins {}]]
            dict set cells $name lines {}
            continue
        }
        if {[string match .ends* $line]} { set name {}; continue }
        if {$name ne "" && [string match x* $line]} {
            dict with cells $name { lappend lines [regsub -all {\S+=\S+} $line {}] }
        }
    }
    if {![dict exists $cells $top]} {
        error "ring: no subcircuit $top"
    }
    return [ring::expand $cells $top $instance $ports $models]
}

proc ring::expand {cells cell path nets models} {
    set pins [dict get $cells $cell pins]
    if {[llength $pins] != [llength $nets]} {
        error "ring: $path has [llength $nets] nets for [llength $pins] pins of $cell"
    }
    set map [dict create]
    foreach pin $pins net $nets { dict set map $pin $net }
    set found {}
    foreach line [dict get $cells $cell lines] {
        set fields [regexp -all -inline {\S+} $line]
        set child [lindex $fields end]
        set local {}
        foreach net [lrange $fields 1 end-1] {
            if {[dict exists $map $net]} {
                lappend local [dict get $map $net]
            } else {
                lappend local $path.$net
            }
        }
        set name $path.[lindex $fields 0]
        if {$child in $models} {
            lappend found [list $child $name $local]
        } elseif {[dict exists $cells $child]} {
            lappend found {*}[ring::expand $cells $child $name $local $models]
        }
    }
    return $found
}
