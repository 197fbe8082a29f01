#!/usr/bin/env tclsh
# Writes the device stress lines of a deck's .control block from the netlists, so
# that every device of the checked instances is covered. Run from the worktree:
#   tclsh benches/divider/stress.tcl DECK INSTANCE CELL ?INSTANCE CELL ...?
# and the lines between the deck's stress markers are replaced.

namespace eval stress {}

proc stress::parse {text} {
    set subckts [dict create]
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} { continue }
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set current [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] < 0} { lappend ports $word }
            }
            dict set subckts $current [dict create ports $ports instances {}]
        } elseif {$head eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string index $head 0] eq "x"} {
            set nets {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] < 0} { lappend nets $word }
            }
            if {[llength $nets] < 2} { error "stress: instance '[lindex $words 0]' in $current has no model" }
            dict with subckts $current {
                lappend instances [list [string tolower [lindex $words 0]] [lrange $nets 0 end-1] [lindex $nets end]]
            }
        }
    }
    return $subckts
}

# kit devices below CELL as {model path nets}, nets named as ngspice names them
proc stress::flatten {subckts cell path mapping} {
    if {![dict exists $subckts $cell]} { error "stress: no subcircuit '$cell'" }
    set ports [dict get $subckts $cell ports]
    set devices {}
    foreach instance [dict get $subckts $cell instances] {
        lassign $instance name nets model
        set mapped {}
        foreach net $nets {
            if {$net eq "0"} {
                lappend mapped 0
            } elseif {[dict exists $mapping $net]} {
                lappend mapped [dict get $mapping $net]
            } else {
                lappend mapped $path.$net
            }
        }
        if {[dict exists $subckts $model]} {
            set inner [dict get $subckts $model ports]
            if {[llength $inner] != [llength $mapped]} {
                error "stress: $path.$name has [llength $mapped] nets, $model has [llength $inner] ports"
            }
            set map {}
            foreach port $inner net $mapped { dict set map $port $net }
            lappend devices {*}[flatten $subckts $model $path.$name $map]
        } else {
            lappend devices [list $model $path.$name $mapped]
        }
    }
    return $devices
}

proc stress::node {net} {
    if {$net eq "0"} { return 0 }
    return "v($net)"
}

# running maximum of a vector in ngspice, which has no elementwise max
proc stress::raise {vector expression} {
    return "let $vector = ($vector+($expression)+abs($vector-($expression)))/2"
}

proc stress::lower {vector expression} {
    return "let $vector = ($vector+($expression)-abs($vector-($expression)))/2"
}

# lv: any two terminals of an lv mos; vce and vbe_reverse: every hbt; hv_vdb: hv
# mos drain to bulk; tail_vce and tail_vds: hbts with their emitter and lv mos
# with their drain on a leaf's net t
proc stress::lines {devices} {
    set lines {}
    set kinds {}
    foreach device $devices {
        lassign $device model path nets
        switch -- $model {
            sg13_lv_nmos - sg13_lv_pmos {
                set terminals [lmap net $nets { node $net }]
                foreach {a b} {0 1 0 2 0 3 1 2 1 3 2 3} {
                    if {[lindex $terminals $a] eq [lindex $terminals $b]} { continue }
                    lappend lines [raise lv "abs([lindex $terminals $a]-[lindex $terminals $b])"]
                }
                if {[string match *.t [lindex $nets 0]]} {
                    lappend lines [lower tail_vds "[node [lindex $nets 0]]-[node [lindex $nets 2]]"]
                }
                dict set kinds lv 1
            }
            npn13G2 {
                lassign [lmap net $nets { node $net }] collector base emitter
                lappend lines [raise vce "$collector-$emitter"]
                lappend lines [raise vbe_reverse "$emitter-$base"]
                if {[string match *.t [lindex $nets 2]]} {
                    lappend lines [lower tail_vce "$collector-$emitter"]
                }
                dict set kinds hbt 1
            }
            sg13_hv_nmos - sg13_hv_pmos {
                lappend lines [raise hv_vdb "abs([node [lindex $nets 0]]-[node [lindex $nets 3]])"]
            }
            rppd - cparasitic - cap_cmim {}
            default { error "stress: no rule for model '$model' at $path" }
        }
    }
    if {![dict exists $kinds lv] || ![dict exists $kinds hbt]} { error "stress: no lv mos or no hbt found" }
    return [lsort -unique $lines]
}

proc stress::text_of {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# the deck's lines between the markers, replaced by LINES
proc stress::splice {text lines} {
    set begin "* stress lines from benches/divider/stress.tcl"
    set end "* end of stress lines"
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} { error "stress: the deck has no stress markers" }
    set head [string range $text 0 [expr {$first + [string length $begin]}]]
    return "$head[join $lines \n]\n[string range $text $last end]"
}

# ports of a top-level instance of the deck, mapped to the deck's nets
proc stress::top_mapping {deck instance cell subckts} {
    foreach line [split $deck \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] ne [string tolower $instance]} { continue }
        set nets {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] < 0} { lappend nets $word }
        }
        if {[lindex $nets end] ne $cell} { error "stress: $instance is no $cell" }
        set ports [dict get $subckts $cell ports]
        if {[llength $ports] != [llength $nets] - 1} { error "stress: $instance has [expr {[llength $nets] - 1}] nets, $cell has [llength $ports] ports" }
        set mapping {}
        foreach port $ports net [lrange $nets 0 end-1] { dict set mapping $port [string tolower $net] }
        return $mapping
    }
    error "stress: the deck has no instance $instance"
}

proc stress::deck_lines {root deck pairs} {
    set text ""
    foreach path [lsort [glob -nocomplain $root/build/netlist/*.spice]] { append text [text_of $path] \n }
    foreach path [lsort [glob -nocomplain $root/spice/*.spice]] { append text [text_of $path] \n }
    if {$text eq ""} { error "stress: no netlists under $root (make all)" }
    set subckts [parse $text]
    set lines {}
    foreach {instance cell} $pairs {
        set mapping [top_mapping $deck $instance $cell $subckts]
        lappend lines {*}[lines [flatten $subckts $cell [string tolower $instance] $mapping]]
    }
    return $lines
}

if {[info exists argv0] && [file tail $argv0] eq "stress.tcl"} {
    set pairs [lassign $argv deck]
    if {$deck eq "" || [llength $pairs] == 0 || [llength $pairs] % 2} {
        puts stderr "usage: stress.tcl DECK INSTANCE CELL ?INSTANCE CELL ...?"
        exit 1
    }
    set text [stress::text_of $deck]
    set text [stress::splice $text [stress::deck_lines [pwd] $text $pairs]]
    set file [open $deck w]
    puts -nonewline $file $text
    close $file
}
