package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# element letters that the IP may hold: subcircuits of leaves and kit devices
proc ideal_elements {text} {
    set found {}
    set inside 0
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* .}} {
            if {[regexp -nocase {^\.control} $line]} { set inside 1 }
            if {[regexp -nocase {^\.endc} $line]} { set inside 0 }
            continue
        }
        if {$inside} { continue }
        if {[string toupper [string index $line 0]] ne "X"} { lappend found [lindex $line 0] }
    }
    return $found
}

proc netlists {root} {
    return [concat [glob -nocomplain $root/build/netlist/*.spice] [glob -nocomplain $root/spice/*.spice]]
}

test netlist-1 {a plain resistor and a behavioural source are found} -body {
    ideal_elements "* x\nr1 a b 1k\nx1 a b c cell\nB1 a 0 v=1\n+ extra\n.ends"
} -result {r1 B1}

test netlist-2 {subcircuits and kit devices pass, control blocks are skipped} -body {
    ideal_elements "x1 a b c npn13G2 Nx=1\n.control\nlet a = 1\n.endc\nXR1 a b vss rppd w=1u l=2u"
} -result {}

test netlist-3 {the IP's netlists exist} -body {
    expr {[llength [netlists $root]] > 0}
} -result 1

test netlist-4 {the IP holds nothing but leaves and kit devices} -body {
    set found {}
    foreach path [netlists $root] {
        set file [open $path]
        foreach name [ideal_elements [read $file]] { lappend found "[file tail $path]:$name" }
        close $file
    }
    set found
} -result {}

cleanupTests
