#!/usr/bin/env tclsh
# Writes the model header of one corner for decks run by hand, in the form that
# signoff gives its benches through $SIGNOFF_HEADER.

proc corners {limits} {
    set corners {}
    set current {}
    set file [open $limits]
    foreach line [split [read $file] \n] {
        set line [string trim $line]
        if {$line eq {[[corner]]}} {
            if {[dict size $current]} { lappend corners $current }
            set current [dict create res typ cap typ hbt typ]
            continue
        }
        if {[string match {\[*} $line]} {
            if {[dict size $current]} { lappend corners $current }
            set current {}
            continue
        }
        if {![dict size $current] || ![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} { continue }
        if {$key eq "params"} {
            foreach {whole name number} [regexp -all -inline {(\w+)\s*=\s*([-0-9.eE+]+)} $value] {
                dict set current param $name $number
            }
        } else {
            dict set current $key [string trim $value {"}]
        }
    }
    close $file
    if {[dict size $current]} { lappend corners $current }
    return $corners
}

proc header {corner mismatch} {
    set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
    set end [expr {$mismatch ? "_mismatch" : ""}]
    set process [dict get $corner process]
    set diode [expr {$process in {ss ff} ? $process : "tt"}]
    set lines {}
    foreach {file section} [list MOSlv mos_$process$end MOShv mos_$process$end RES res_[dict get $corner res]$end \
                                CAP cap_[dict get $corner cap]$end HBT hbt_[dict get $corner hbt]$end DIO dio_$diode] {
        lappend lines ".lib $models/corner$file.lib $section"
    }
    lappend lines ".include $models/sg13g2_bondpad.lib"
    lappend lines ".option seed=1" ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    if {[dict exists $corner param]} {
        dict for {name value} [dict get $corner param] { lappend lines ".param $name=$value" }
    }
    return [join $lines \n]\n
}

if {[info exists argv0] && [file tail $argv0] eq "header.tcl"} {
    lassign $argv name limits
    if {$limits eq ""} { set limits signoff/serfrac.limits.toml }
    foreach corner [corners $limits] {
        if {[dict get $corner name] eq $name} {
            puts -nonewline [header $corner 0]
            exit 0
        }
    }
    puts stderr "header.tcl: no corner named '$name' in $limits"
    exit 1
}
