namespace eval stress {
    # terminal order of the kit devices that the checks read
    variable pins {
        npn13G2 {c b e bn}
        sg13_lv_nmos {d g s b}
        sg13_lv_pmos {d g s b}
        sg13_hv_nmos {d g s b}
        sg13_hv_pmos {d g s b}
    }
}

# joins continuation lines and drops comments and control blocks, in lower case
proc stress::lines {text} {
    set result {}
    set inside 0
    foreach line [split [string map [list "\r" ""] $text] \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.control} $line]} { set inside 1; continue }
        if {[regexp -nocase {^\.endc} $line]} { set inside 0; continue }
        if {$inside || $line eq "" || [string index $line 0] eq "*"} { continue }
        if {[string index $line 0] eq "+"} {
            if {![llength $result]} { error "lines: continuation with no line before it" }
            lset result end "[lindex $result end] [string range $line 1 end]"
            continue
        }
        lappend result $line
    }
    return [lmap line $result { string tolower [regsub -all {\s+} $line " "] }]
}

# subcircuit name to ports and body lines, and the top-level lines outside any subcircuit
proc stress::parse {text} {
    set cells [dict create]
    set top {}
    set name ""
    foreach line [lines $text] {
        set words [split $line " "]
        switch -glob -- [lindex $words 0] {
            .subckt {
                if {$name ne ""} { error "parse: .subckt [lindex $words 1] inside $name" }
                set name [lindex $words 1]
                set ports [lsearch -all -inline -not -glob [lrange $words 2 end] *=*]
                dict set cells $name [dict create ports $ports body {}]
            }
            .ends* {
                if {$name eq ""} { error "parse: .ends outside a subcircuit" }
                set name ""
            }
            default {
                if {$name eq ""} {
                    lappend top $line
                } else {
                    dict with cells $name { lappend body $line }
                }
            }
        }
    }
    if {$name ne ""} { error "parse: subcircuit $name has no .ends" }
    return [list $cells $top]
}

# every kit device and leaf instance below the x lines of body, with ngspice's node names
proc stress::flatten {cells body {prefix ""} {map {}}} {
    variable pins
    set kit [dict keys $pins]
    set result {}
    foreach line $body {
        set words [split $line " "]
        set instance [lindex $words 0]
        if {[string index $instance 0] ne "x"} { continue }
        set fields [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
        set cell [lindex $fields end]
        set nets {}
        foreach net [lrange $fields 0 end-1] {
            if {[dict exists $map $net]} {
                lappend nets [dict get $map $net]
            } elseif {$net eq "0" || $prefix eq ""} {
                lappend nets $net
            } else {
                lappend nets $prefix.$net
            }
        }
        set path [expr {$prefix eq "" ? $instance : "$prefix.$instance"}]
        set kit_cell [lsearch -exact -nocase -inline $kit $cell]
        if {$kit_cell ne ""} {
            set names [dict get $pins $kit_cell]
            if {[llength $nets] != [llength $names]} { error "flatten: $path has [llength $nets] nodes, $kit_cell takes [llength $names]" }
            lappend result [list $kit_cell $path [lmap name $names net $nets { list $name $net }]]
            continue
        }
        if {![dict exists $cells $cell]} { continue }
        set ports [dict get $cells $cell ports]
        if {[llength $ports] != [llength $nets]} { error "flatten: $path has [llength $nets] nodes, $cell takes [llength $ports]" }
        set inner {}
        foreach port $ports net $nets { dict set inner $port $net }
        lappend result [list $cell $path [lmap port $ports net $nets { list $port $net }]]
        lappend result {*}[flatten $cells [dict get $cells $cell body] $path $inner]
    }
    return $result
}

proc stress::voltage {voltages net} {
    if {$net eq "0"} { return 0.0 }
    if {![dict exists $voltages v($net)]} { error "voltage: no node $net in the operating point" }
    return [dict get $voltages v($net)]
}

# worst figures of the devices under prefix, and the least q_n - q_p of every cleared cell
proc stress::figures {devices voltages prefix cleared} {
    set lv 0.0; set lv_at ""
    set vce 0.0; set vce_at ""
    set reverse -1e9; set reverse_at ""
    set tail_vce 1e9; set tail_vce_at ""
    set tail 0.0; set tail_at ""
    set drain_vds 1e9; set drain_at ""
    set swing 1e9; set swing_at ""
    set hv_vdb 0.0; set hv_at ""
    set tails {}
    foreach device $devices {
        lassign $device cell path nodes
        if {![string match $prefix* $path]} { continue }
        if {$cell eq "sg13_lv_nmos"} { dict set tails [dict get [concat {*}$nodes] d] 1 }
    }
    foreach device $devices {
        lassign $device cell path nodes
        if {![string match $prefix* $path]} { continue }
        set node [concat {*}$nodes]
        set value [dict create]
        dict for {pin net} $node { dict set value $pin [voltage $voltages $net] }
        switch -glob -- $cell {
            sg13_lv_* {
                set pins [dict keys $value]
                foreach first $pins {
                    foreach second $pins {
                        set difference [expr {abs([dict get $value $first] - [dict get $value $second])}]
                        if {$difference > $lv} { set lv $difference; set lv_at "$path $first-$second" }
                    }
                }
                if {$cell eq "sg13_lv_nmos" && [dict exists $tails [dict get $node d]]} {
                    set difference [expr {[dict get $value d] - [dict get $value s]}]
                    if {$difference < $drain_vds} { set drain_vds $difference; set drain_at $path }
                }
            }
            sg13_hv_* {
                set difference [expr {abs([dict get $value d] - [dict get $value b])}]
                if {$difference > $hv_vdb} { set hv_vdb $difference; set hv_at $path }
            }
            npn13G2 {
                set collector [expr {[dict get $value c] - [dict get $value e]}]
                if {$collector > $vce} { set vce $collector; set vce_at $path }
                set backward [expr {[dict get $value e] - [dict get $value b]}]
                if {$backward > $reverse} { set reverse $backward; set reverse_at $path }
                if {[dict exists $tails [dict get $node e]]} {
                    if {$collector < $tail_vce} { set tail_vce $collector; set tail_vce_at $path }
                    if {[dict get $value e] > $tail} { set tail [dict get $value e]; set tail_at $path }
                }
            }
            default {
                if {$cell in $cleared} {
                    set low [expr {[voltage $voltages [dict get $node q_n]] - [voltage $voltages [dict get $node q_p]]}]
                    if {$low < $swing} { set swing $low; set swing_at $path }
                }
            }
        }
    }
    if {$vce_at eq "" || $lv_at eq ""} { error "figures: no hbt or lv mos under '$prefix'" }
    if {$tail_vce_at eq ""} { error "figures: no tail hbt under '$prefix'" }
    set result [dict create lv_max_v $lv lv_at $lv_at hbt_vce_max_v $vce hbt_vce_at $vce_at \
                    reverse_vbe_max_v $reverse reverse_vbe_at $reverse_at tail_vce_min_v $tail_vce tail_vce_at $tail_vce_at \
                    tail_max_v $tail tail_at $tail_at tail_vds_min_v $drain_vds tail_vds_at $drain_at]
    if {$hv_at ne ""} { dict set result hv_vdb_max_v $hv_vdb; dict set result hv_vdb_at $hv_at }
    if {[llength $cleared]} {
        if {$swing_at eq ""} { error "figures: no instance of [join $cleared {, }] under '$prefix'" }
        dict set result cleared_swing_min_v $swing
        dict set result cleared_swing_at $swing_at
    }
    return $result
}

# clear above the highest clock (asserted) or below the lowest clock (released)
proc stress::clear_margin {voltages clear pattern count asserted} {
    set clocks {}
    dict for {name value} $voltages {
        if {[string match $pattern $name]} { lappend clocks $value }
    }
    if {[llength $clocks] != $count} { error "clear_margin: [llength $clocks] clock nodes match $pattern, expected $count" }
    set level [voltage $voltages $clear]
    if {$asserted} {
        return [expr {$level - [tcl::mathfunc::max {*}$clocks]}]
    }
    return [expr {[tcl::mathfunc::min {*}$clocks] - $level}]
}

# names of the figures beyond their limits, each limit given as name, max or min, value
proc stress::failures {figures limits} {
    set failed {}
    foreach {name sense limit} $limits {
        if {![dict exists $figures $name]} { continue }
        set value [dict get $figures $name]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} { error "failures: $name is '$value', not a number" }
        switch -- $sense {
            max { if {$value > $limit} { lappend failed $name } }
            min { if {$value < $limit} { lappend failed $name } }
            default { error "failures: sense of $name is '$sense', not max or min" }
        }
    }
    return $failed
}
