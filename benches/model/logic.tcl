namespace eval model {
    variable logic_figures {coldstart_us coldstart_word lol_missed lol_false search_span_left_pct logic_cpu_s}
}
source [file join [file dirname [file dirname [file normalize [info script]]]] logic results.tcl]

# The logic testbench's model set around the parameter set in folder: cold
# start at every word, then loss of lock at each. Returns its figures; a case
# that did not finish is an error.
proc model::logic {root folder python} {
    variable logic_figures
    set results [logic::run $python [file join $root benches logic run.py] [file join $folder logic] model \
        [list [file join $folder params.json]] [file join $folder logic.log]]
    set figures [dict get $results figures]
    if {![dict exists $figures cases_unfinished] || [dict get $figures cases_unfinished] != 0} {
        error "cases did not finish: [join [logic::failure_lines $results] {; }]"
    }
    foreach line [logic::failure_lines $results] { puts stderr $line }
    set found {}
    foreach name $logic_figures {
        if {![dict exists $figures $name]} {
            error "no figure $name in [file join $folder logic results.json]"
        }
        dict set found $name [dict get $figures $name]
    }
    return $found
}
