namespace eval pump {}

# figures printed as "name = number" in an ngspice log
proc pump::figures {text names} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            set name [string tolower $name]
            if {![dict exists $found $name]} { dict set found $name $value }
        }
    }
    set result {}
    foreach name $names {
        if {![dict exists $found $name]} { error "figure $name missing" }
        set value [dict get $found $name]
        if {![string is double -strict $value]} { error "figure $name is not a number: $value" }
        dict set result $name $value
    }
    return $result
}

# offset where a charge that rises with the offset crosses zero, from the two
# points that bracket it, or from the two nearest to zero when none does
proc pump::zero_offset {points} {
    if {[llength $points] < 2} { error "need two points, got [llength $points]" }
    foreach point $points {
        if {[llength $point] != 2} { error "point '$point' is not an offset and a charge" }
        foreach value $point {
            if {![string is double -strict $value]} { error "point '$point' is not numeric" }
        }
    }
    set points [lsort -real -index 0 $points]
    set pair {}
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] x0 q0
        lassign [lindex $points $i] x1 q1
        if {$q0 <= 0 && $q1 >= 0 && $q1 > $q0} {
            set pair [list $x0 $q0 $x1 $q1]
            break
        }
    }
    if {$pair eq ""} {
        set nearest [lrange [lsort -command {apply {{a b} {
            expr {abs([lindex $a 1]) < abs([lindex $b 1]) ? -1 : 1}
        }}} $points] 0 1]
        set nearest [lsort -real -index 0 $nearest]
        set pair [concat {*}$nearest]
    }
    lassign $pair x0 q0 x1 q1
    if {$x1 == $x0 || $q1 <= $q0} { error "charge does not rise with the offset: $points" }
    return [expr {$x0 - $q0 * ($x1 - $x0) / ($q1 - $q0)}]
}

# refine point for an estimated zero: on a 0.5 ps grid, and 0.5 ps aside
# from any offset already simulated. A feedback edge a few femtoseconds from
# its reference edge put two breakpoints so close that ngspice stopped with a
# time step too small, while edges at one instant run, and a refine point on
# a bracket point leaves the zero search two points at one offset.
proc pump::refine_point {estimate offsets} {
    if {![string is double -strict $estimate] || [catch {expr {abs($estimate)}} magnitude] || $magnitude == Inf} {
        error "estimate '$estimate' is not a finite number"
    }
    set point [expr {round($estimate / 0.5e-12) * 0.5e-12}]
    foreach offset $offsets {
        if {![string is double -strict $offset]} { error "offset '$offset' is not numeric" }
        if {abs($point - $offset) < 0.25e-12} {
            set point [expr {$estimate >= $offset ? $offset + 0.5e-12 : $offset - 0.5e-12}]
        }
    }
    return $point
}

# the largest magnitude of a list of offsets, which must be finite numbers
proc pump::largest_magnitude {values} {
    if {![llength $values]} { error "no values" }
    set worst 0.0
    foreach value $values {
        if {![string is double -strict $value] || [catch {expr {abs($value)}} magnitude] || $magnitude == Inf} {
            error "value '$value' is not a finite number"
        }
        if {$magnitude > $worst} { set worst $magnitude }
    }
    return $worst
}

# pump gain as the slope of the net charge between two offsets
proc pump::slope {first second} {
    foreach point [list $first $second] {
        if {[llength $point] != 2} { error "point '$point' is not an offset and a charge" }
        foreach value $point {
            if {![string is double -strict $value]} { error "point '$point' is not numeric" }
        }
    }
    lassign $first x0 q0
    lassign $second x1 q1
    if {$x1 == $x0} { error "both points at offset $x0" }
    return [expr {($q1 - $q0) / ($x1 - $x0)}]
}

# pwl text of one side of a cml pair: rising edges centred on the given
# times, high for half a period
proc pump::cml_pwl {edges period high low rise} {
    set points [list 0 $low]
    foreach t $edges {
        set fall [expr {$t + $period / 2.0}]
        foreach {time value} [list [expr {$t - $rise / 2}] $low [expr {$t + $rise / 2}] $high \
                                  [expr {$fall - $rise / 2}] $high [expr {$fall + $rise / 2}] $low] {
            lappend points [format %.9g $time] $value
        }
    }
    return $points
}

# netlist text as subcircuits: name -> {ports instances}
proc pump::subcircuits {text} {
    set lines {}
    foreach line [split [string tolower $text] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set result {}
    set current {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            .subckt {
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] < 0} { lappend ports $word }
                }
                set current [lindex $words 1]
                dict set result $current [list $ports {}]
            }
            .ends { set current {} }
            default {
                if {$current eq "" || [string index [lindex $words 0] 0] ne "x"} { continue }
                set plain {}
                foreach word $words {
                    if {[string first = $word] < 0} { lappend plain $word }
                }
                lassign [dict get $result $current] ports instances
                lappend instances [list [lindex $plain 0] [lrange $plain 1 end-1] [lindex $plain end]]
                dict set result $current [list $ports $instances]
            }
        }
    }
    return $result
}

set pump::primitives {npn13g2 {c b e s} sg13_lv_nmos {d g s b} sg13_lv_pmos {d g s b}
                      sg13_hv_nmos {d g s b} sg13_hv_pmos {d g s b}}
set pump::passives {rppd rhigh rsil cap_cmim cparasitic}

# kit devices below one instance, each as {model path pins}, nets named as ngspice saves them
proc pump::flatten {subcircuits instance nets cell {path ""}} {
    set cell [string tolower $cell]
    set name [string tolower $instance]
    set here [expr {$path eq "" ? $name : "$path.$name"}]
    if {[dict exists $pump::primitives $cell]} {
        set pins [dict get $pump::primitives $cell]
        if {[llength $pins] != [llength $nets]} { error "$here: $cell takes [llength $pins] nets" }
        return [list [list $cell $here [lmap pin $pins net $nets {list $pin $net}]]]
    }
    if {$cell in $pump::passives} { return {} }
    if {![dict exists $subcircuits $cell]} { error "$here: no subcircuit $cell" }
    lassign [dict get $subcircuits $cell] ports instances
    if {[llength $ports] != [llength $nets]} {
        error "$here: $cell has [llength $ports] ports, given [llength $nets]"
    }
    set map {}
    foreach port $ports net $nets { dict set map $port $net }
    set devices {}
    foreach inner $instances {
        lassign $inner inner_name inner_nets inner_cell
        set mapped {}
        foreach net $inner_nets {
            if {[dict exists $map $net]} {
                lappend mapped [dict get $map $net]
            } elseif {$net eq "0"} {
                lappend mapped 0
            } else {
                lappend mapped $here.$net
            }
        }
        lappend devices {*}[pump::flatten $subcircuits $inner_name $mapped $inner_cell $here]
    }
    return $devices
}

proc pump::difference {a b} {
    if {$a eq $b} { return "" }
    if {$b eq "0"} { return "v($a)" }
    if {$a eq "0"} { return "v($b)" }
    return "v($a)-v($b)"
}

# ngspice control lines that leave worst_lv_v, worst_vce_v and worst_hv_vdb_v,
# each only when such devices are present
proc pump::stress_lines {devices} {
    set body [dict create worst_lv_v {} worst_vce_v {} worst_hv_vdb_v {}]
    foreach device $devices {
        lassign $device model path pins
        set net [dict create {*}[concat {*}$pins]]
        switch -glob -- $model {
            npn13g2 { set figure worst_vce_v; set pairs {{c e}} }
            sg13_lv_* { set figure worst_lv_v; set pairs {{g s} {d s} {g d}} }
            sg13_hv_* { set figure worst_hv_vdb_v; set pairs {{d b}} }
        }
        foreach pair $pairs {
            set expression [pump::difference [dict get $net [lindex $pair 0]] [dict get $net [lindex $pair 1]]]
            if {$expression ne ""} { dict lappend body $figure $expression }
        }
    }
    set lines {}
    dict for {figure expressions} $body {
        if {![llength $expressions]} { continue }
        lappend lines "let ${figure}_each = vector([llength $expressions]) * 0"
        set i 0
        foreach expression $expressions {
            lappend lines "let ${figure}_each\[$i\] = vecmax(abs($expression))"
            incr i
        }
        lappend lines "let $figure = vecmax(${figure}_each)" "echo \"$figure = \$&$figure\""
    }
    return $lines
}

# node voltages of an ascii raw file at one time point of a transient, which
# must reach that time with the supply node at the supply; device-internal
# nodes and currents are left out
proc pump::raw_state {text at supply_node supply} {
    set lines [split $text \n]
    set variables {}
    set inside 0
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {[regexp {^No\. Points:\s*(\d+)} $line -> count]} { continue }
        if {[string match Variables:* $line]} { set inside 1; continue }
        if {[string match Values:* $line]} {
            set values [regexp -all -inline {\S+} [join [lrange $lines [expr {$i + 1}] end] " "]]
            break
        }
        if {$inside} {
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] >= 3} { lappend variables [lindex $words 1] [lindex $words 2] }
        }
    }
    if {![info exists count] || ![info exists values] || ![llength $variables]} {
        error "state: not an ascii raw file"
    }
    if {[lindex $variables 0] ne "time"} { error "state: not a transient" }
    set width [expr {[llength $variables] / 2 + 1}]
    if {[llength $values] != $count * $width} { error "state: [llength $values] values for $count points of $width" }
    set row {}
    for {set point 0} {$point < $count} {incr point} {
        set time [lindex $values [expr {$point * $width + 1}]]
        if {[string is double -strict $time] && abs($time - $at) <= 1e-6 * $at} {
            set row [lrange $values [expr {$point * $width + 1}] [expr {($point + 1) * $width - 1}]]
            break
        }
    }
    if {![llength $row]} { error "state: no point at $at s" }
    set state {}
    foreach {name kind} $variables value $row {
        if {![string is double -strict $value] || [string tolower $value] in {nan -nan inf -inf}} {
            error "state: $name is not a number at $at s: $value"
        }
        if {$kind ne "voltage" || [string first # $name] >= 0} { continue }
        regexp {^v\((.*)\)$} $name -> name
        dict set state [string tolower $name] $value
    }
    if {![dict exists $state $supply_node]} { error "state: no node $supply_node" }
    set level [dict get $state $supply_node]
    if {abs($level - $supply) > 1e-3} { error "state: $supply_node at $level V of $supply V at $at s" }
    return $state
}

# the largest change of the given nodes between two states, which must stay
# under the limit
proc pump::settled {earlier later nodes limit} {
    set worst 0
    set where {}
    foreach node $nodes {
        foreach state [list $earlier $later] {
            if {![dict exists $state $node]} { error "settled: no node $node" }
        }
        set change [expr {abs([dict get $later $node] - [dict get $earlier $node])}]
        if {$change > $worst} { set worst $change; set where $node }
    }
    if {$worst > $limit} {
        error [format "settled: %s moved by %.3g V, more than %.3g V" $where $worst $limit]
    }
    return $worst
}

# .ic or .nodeset lines for every node of a state but those left out
proc pump::state_lines {keyword state {omit {}}} {
    set result {}
    set line $keyword
    dict for {name value} $state {
        if {$name in $omit} { continue }
        append line " v($name)=$value"
        if {[string length $line] > 200} {
            lappend result $line
            set line $keyword
        }
    }
    if {$line ne $keyword} { lappend result $line }
    if {![llength $result]} { error "state: no node voltages" }
    return $result
}

# both pfd outputs must start low by the given margin, or the deck began
# in a pump pulse or on a latch's balance point
proc pump::outputs_low {figures margin} {
    foreach name {up_start dn_start} {
        if {![dict exists $figures $name]} { error "figure $name missing" }
        set value [dict get $figures $name]
        if {$value > -$margin} {
            error [format "%s is %.4f V, not below -%.3g V" $name $value $margin]
        }
    }
}
