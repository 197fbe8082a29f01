# The behavioural settling run in a process of its own: reads its settings
# from one file and writes the result dict to another.
lassign $argv settings_path result_path
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source $root/benches/measure.tcl
set file [open $settings_path]
set settings [read $file]
close $file
set script $root/benches/loop/behavioural_settle.tcl
if {![file readable $script]} {
    puts stderr "behavioural_job: no $script"
    exit 1
}
source $script
set result [behavioural_settle $settings]
set file [open $result_path w]
puts $file $result
close $file
