package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set start_folder [pwd]
source $root/benches/simulator.tcl
source $root/benches/model/logic.tcl

proc logic_scratch {name} {
    set path [file join [temporaryDirectory] logic_$name]
    file delete -force $path
    return [makeDirectory logic_$name]
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

proc results_text {figures {failed {}}} {
    set items [lmap {name value} $figures { format {"%s": %s} $name $value }]
    set checks [lmap failure $failed {
        lassign $failure case check seen
        format {{"case": "%s", "check": "%s", "seen": "%s"}} $case $check $seen
    }]
    return "{\"case_set\": \"logic\", \"sets\": \[{\"name\": \"typical\", \"ring_s\": 2.688e-07}\],\
        \"figures\": {[join $items {, }]}, \"failed\": \[[join $checks {, }]\], \"records\": \[\]}"
}

# A stand-in for run.py, run by tclsh: it writes the given text as
# results.json into its --build folder and exits with the given status.
proc fake_runner {folder text status} {
    set path [file join $folder fake_run.tcl]
    write_text [file join $folder results.txt] $text
    write_text $path [string map [list @TEXT@ [file join $folder results.txt] @STATUS@ $status] {
        set build [lindex $argv [expr {[lsearch $argv --build] + 1}]]
        file mkdir $build
        if {[file size {@TEXT@}]} { file copy -force {@TEXT@} [file join $build results.json] }
        puts "ran [lrange $argv 2 end]"
        exit @STATUS@
    }]
    return $path
}

proc with_env {values script} {
    set saved {}
    foreach {name value} $values {
        if {[info exists ::env($name)]} { dict set saved $name $::env($name) }
        if {$value eq ""} { unset -nocomplain ::env($name) } else { set ::env($name) $value }
    }
    try {
        uplevel 1 $script
    } finally {
        foreach {name value} $values {
            if {[dict exists $saved $name]} { set ::env($name) [dict get $saved $name] } else { unset -nocomplain ::env($name) }
        }
    }
}

# results

test logic-results-known {figures and failed checks of a results file} -body {
    set folder [logic_scratch known]
    write_text $folder/results.json [results_text {failures 2 cases_run 69 unknown_outputs 0 cal_fail_flagged 9
        coldstart_us_typical 3.7056} {{"bus typical" "read of 6 refused" "pslverr 0"} {"lol typical W=32" "-0.5% error flagged" "not flagged"}}]
    set results [logic::read_results $folder/results.json]
    list [logic::figure_lines $results $logic::leading] [logic::failure_lines $results]
} -result {{{failures = 2} {cal_fail_flagged = 9} {unknown_outputs = 0} {cases_run = 69} {coldstart_us_typical = 3.7056}}\
    {{logic: bus typical: read of 6 refused: pslverr 0} {logic: lol typical W=32: -0.5% error flagged: not flagged}}}

test logic-results-required {a figure that must be present and is not fails} -body {
    set folder [logic_scratch required]
    write_text $folder/results.json [results_text {failures 0 cal_fail_flagged 9}]
    logic::figure_lines [logic::read_results $folder/results.json] $logic::leading
} -returnCodes error -result {no figure unknown_outputs in the results}

test logic-results-missing {a missing results file fails} -body {
    logic::read_results [file join [logic_scratch missing] results.json]
} -returnCodes error -match glob -result {no results file *}

test logic-results-garbled {a file that is not JSON or lacks a section fails} -body {
    set folder [logic_scratch garbled]
    set messages {}
    foreach text [list "\{\"figures\": \{\"failures\": 0" {[1, 2]} {{"case_set": "logic", "figures": {}, "failed": []}}] {
        write_text $folder/results.json $text
        catch {logic::read_results $folder/results.json} message
        lappend messages [lindex [split $message] end]
    }
    set messages
} -result {JSON object records}

test logic-results-figure {a figure that is not a number fails} -body {
    set folder [logic_scratch figure]
    write_text $folder/results.json [results_text {failures \"none\" cal_fail_flagged 9 unknown_outputs 0}]
    logic::read_results $folder/results.json
} -returnCodes error -match glob -result {*figure 'failures' = 'none' is not a number}

test logic-results-failure-keys {a failed check without its case fails} -body {
    set folder [logic_scratch keys]
    set text [results_text {failures 1 cal_fail_flagged 9 unknown_outputs 0}]
    write_text $folder/results.json [string map {{"failed": []} {"failed": [{"check": "x", "seen": ""}]}} $text]
    logic::read_results $folder/results.json
} -returnCodes error -match glob -result {*a failed check without its case}

# running the runner

test logic-run-results {the runner's results come back, with its arguments in its log} -body {
    set folder [logic_scratch run]
    set runner [fake_runner $folder [results_text {failures 0 cal_fail_flagged 9 unknown_outputs 0}] 0]
    set results [logic::run [info nameofexecutable] $runner $folder/build logic {a.json b.json} $folder/run.log]
    set file [open $folder/run.log]
    set log [string trim [read $file]]
    close $file
    list [dict get $results figures cal_fail_flagged] $log
} -result {9 {ran --cases logic a.json b.json}}

test logic-run-crash {a runner that fails is an error even with a results file} -body {
    set folder [logic_scratch crash]
    set runner [fake_runner $folder [results_text {failures 0 cal_fail_flagged 9 unknown_outputs 0}] 1]
    logic::run [info nameofexecutable] $runner $folder/build logic {a.json} $folder/run.log
} -returnCodes error -match glob -result {the logic set did not run*}

test logic-run-no-results {a runner that ends well but writes nothing is an error} -body {
    set folder [logic_scratch nothing]
    set runner [fake_runner $folder "" 0]
    logic::run [info nameofexecutable] $runner $folder/build logic {a.json} $folder/run.log
} -returnCodes error -match glob -result {no results file *}

test logic-run-stale {results left by an earlier run in the folder are not taken} -body {
    set folder [logic_scratch stale]
    write_text $folder/build/results.json [results_text {failures 0 cal_fail_flagged 9 unknown_outputs 0}]
    set runner [fake_runner $folder "" 0]
    logic::run [info nameofexecutable] $runner $folder/build logic {a.json} $folder/run.log
} -returnCodes error -match glob -result {no results file *}

# the model bench's part

proc fake_root {name text status} {
    set folder [logic_scratch $name]
    fake_runner $folder $text $status
    file mkdir $folder/root/benches/logic
    file copy -force $folder/fake_run.tcl $folder/root/benches/logic/run.py
    file mkdir $folder/run
    return $folder
}

test logic-model-figures {the model bench takes its six figures} -body {
    set folder [fake_root model_figures [results_text {failures 0 cases_run 18 cases_unfinished 0 coldstart_us 3.76
        coldstart_word 34 lol_missed 0 lol_false 0 search_span_left_pct 5.43 logic_cpu_s 33.9 logic_wall_s 32.5}] 0]
    model::logic $folder/root $folder/run [info nameofexecutable]
} -result {coldstart_us 3.76 coldstart_word 34 lol_missed 0 lol_false 0 search_span_left_pct 5.43 logic_cpu_s 33.9}

test logic-model-unfinished {a case that did not finish fails the model bench} -body {
    set folder [fake_root model_unfinished [results_text {failures 1 cases_run 18 cases_unfinished 1 coldstart_word 34
        lol_missed 0 lol_false 0 search_span_left_pct 5.43 logic_cpu_s 33.9} {{"coldstart slow W=35" "case finished" "LOCKED after enable: not seen"}}] 0]
    model::logic $folder/root $folder/run [info nameofexecutable]
} -returnCodes error -match glob -result {cases did not finish: logic: coldstart slow W=35: case finished: LOCKED*}

test logic-model-missing {results without a figure or without the file fail the model bench} -body {
    set folder [fake_root model_missing [results_text {failures 0 cases_unfinished 0 coldstart_us 3.76 coldstart_word 34
        lol_missed 0 search_span_left_pct 5.43 logic_cpu_s 33.9}] 0]
    catch {model::logic $folder/root $folder/run [info nameofexecutable]} first
    set folder [fake_root model_none "" 0]
    catch {model::logic $folder/root $folder/run [info nameofexecutable]} second
    list [string match {no figure lol_false in *} $first] [string match {no results file *} $second]
} -result {1 1}

# the command bench

proc logic_bench {environment} {
    with_env $environment {
        set code [catch {exec [info nameofexecutable] $::root/benches/logic.tcl 2>@1} output]
    }
    set lines [split [string trim $output] \n]
    if {[lindex $lines end] eq "child process exited abnormally"} { set lines [lrange $lines 0 end-1] }
    return [list $code [lindex $lines end]]
}

test logic-bench-no-folder {the bench fails without its run folder} -body {
    cd $root
    logic_bench {SIGNOFF_DIR ""}
} -result {1 {logic: SIGNOFF_DIR is not set}}

test logic-bench-missing-set {a parameter set that is missing fails the bench before it runs} -body {
    cd $root
    set folder [logic_scratch missing_set]
    logic_bench [list SIGNOFF_DIR $folder LOGIC_SETS "tests/cases/model/retuned_typical.json tests/cases/logic/nokit.json"]
} -result [list 1 "logic: parameter set [file join $root tests cases logic nokit.json] is missing"]

# the measurements' own tests

test logic-python {the testbench's measurement tests pass on the project's Python} -body {
    cd $root
    set code [catch {exec [model_python] -m unittest discover -s benches/logic -t benches/logic -p test_*.py 2>@1} output]
    list $code [lindex [split [string trim $output] \n] end]
} -result {0 OK}

cd $start_folder
cleanupTests
