package require json

namespace eval logic {
    variable here [file dirname [file normalize [info script]]]
    variable leading {failures cal_fail_flagged unknown_outputs}
}

# Runs the testbench's runner on a case set in build, its output in log, and
# returns the results. A runner that fails or leaves no readable results is an
# error, whatever the checks found.
proc logic::run {python runner build cases sets log} {
    file mkdir $build
    file delete -force [file join $build results.json]
    if {[catch {exec $python $runner --build $build --cases $cases {*}$sets >& $log} message]} {
        error "the $cases set did not run ($message, see $log)"
    }
    return [read_results [file join $build results.json]]
}

proc logic::read_results {path} {
    if {[catch {open $path} file]} {
        error "no results file $path"
    }
    set text [read $file]
    close $file
    if {[catch {json::json2dict $text} results]} {
        error "$path is not JSON"
    }
    if {[string index [string trim $text] 0] ne "\{" || [catch {dict size $results}]} {
        error "$path is not an object"
    }
    foreach key {case_set figures failed records} {
        if {![dict exists $results $key]} {
            error "$path has no $key"
        }
    }
    dict for {name value} [dict get $results figures] {
        if {![regexp {^[a-z][a-z0-9_]*$} $name] || ![string is double -strict $value]} {
            error "$path: figure '$name' = '$value' is not a number"
        }
    }
    foreach failure [dict get $results failed] {
        foreach key {case check seen} {
            if {[catch {dict get $failure $key}]} {
                error "$path: a failed check without its $key"
            }
        }
    }
    return $results
}

# the figures that must be present, then the rest by name
proc logic::figure_lines {results required} {
    set figures [dict get $results figures]
    foreach name $required {
        if {![dict exists $figures $name]} {
            error "no figure $name in the results"
        }
    }
    set lines {}
    foreach name [concat $required [lsort [dict keys $figures]]] {
        if {[info exists printed($name)]} continue
        set printed($name) 1
        lappend lines "$name = [dict get $figures $name]"
    }
    return $lines
}

proc logic::failure_lines {results} {
    set lines {}
    foreach failure [dict get $results failed] {
        lappend lines "logic: [dict get $failure case]: [dict get $failure check]: [dict get $failure seen]"
    }
    return $lines
}

