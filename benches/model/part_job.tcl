# One part of the model bench (noise or coldstart) in a process of its own,
# so that its decks share the bench's lanes with the block decks. Writes the
# part's section as JSON, its figures and its source into the result file.
lassign $argv part root folder header netlist corner result
source [file join $root benches measure.tcl]
source [file join $root benches simulator.tcl]
source [file join $root benches model $part.tcl]
source [file join $root benches model blocks.tcl]

set section [dict get {noise noise coldstart startup} $part]
set value [${part}::measure $folder $header $netlist $corner]
set figures [expr {[dict exists $value figures] ? [dict get $value figures] : {}}]
if {![dict exists $value source]} {
    error "$part returned no source"
}
set source [dict get $value source]
if {[dict exists $value $section]} {
    set value [dict get $value $section]
} else {
    set value [dict remove $value figures source]
}
if {[info procs ${part}::json] ne ""} {
    set json [${part}::json $value]
} else {
    set json [model::json_object $value]
}
set file [open $result w]
puts $file [list json $json figures $figures source $source]
close $file
