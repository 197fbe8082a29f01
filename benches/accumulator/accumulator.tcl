#!/usr/bin/env tclsh
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source $root/benches/measure.tcl
source $root/benches/simulator.tcl
source $root/benches/pump/measure.tcl
source $root/benches/accumulator/measure.tcl

# highest ring frequency of any band on the schematic
set ring_ghz [dict create typical 2.136 slow 1.682 fast 2.692]
set words {39 40 33}
set lv_limit 1.32
set vce_limit 1.6
set hv_vdb_limit 1.6
set settled_from 10e-9
set stop 68e-9

proc fail {message} {
    puts stderr "accumulator: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
set corner $env(SIGNOFF_CORNER)
if {![dict exists $ring_ghz $corner]} { fail "no ring frequency for corner '$corner'" }
set period [expr {1e-9 / [dict get $ring_ghz $corner]}]
set folder $env(SIGNOFF_DIR)
file mkdir $folder

# every LV MOS, HBT and HV MOS of the accumulator and the word shifter, bulk included
set subcircuits [pump::subcircuits [join [list [read_text $env(SIGNOFF_NETLIST)] \
    [read_text $root/spice/shift.spice] [read_text $root/spice/accumulator.spice]] \n]]
set devices [concat \
    [pump::flatten $subcircuits xdut {avdd_acc 0 ib_acc w7_p w7_n k0_p k0_n k1_p k1_n k2_p k2_n n5_p n5_n
        load_p load_n run_hv p0_p p0_n p1_p p1_n p2_p p2_n m5_p m5_n} accumulator] \
    [pump::flatten $subcircuits xshift_word {avdd dvdd 0 ib_shift k0 k1 k2 n5 load
        k0_p k0_n k1_p k1_n k2_p k2_n n5_p n5_n load_p load_n} cml_shift] \
    [pump::flatten $subcircuits xshift_run {dvdd avdd 0 run run_hv} hv_shift]]
if {[llength $devices] < 100} { fail "only [llength $devices] devices found below the benches' instances" }

# The deck starts from zero with a 1 ns supply ramp, which is no real power-up,
# so its first 10 ns are printed apart and not judged.
set stress [concat [accumulator::stress_lines $devices 1e-9 $settled_from start] \
    [accumulator::stress_lines $devices $settled_from $stop stress]]

# the corner's deck
set deck [read_text $root/benches/accumulator/accumulator_tran.sp]
set count 0
incr count [regsub -line {^\.param period=\S+} $deck ".param period=$period" deck]
incr count [regsub -line {^\.include header\.spice$} $deck ".include $env(SIGNOFF_HEADER)" deck]
# the kit's logic cells drive the word bits; signoff adds them to its netlist
# only for leaves that use them
set cells ".include $env(SIGNOFF_NETLIST)"
if {![regexp -nocase -line {^\.subckt\s+sg13g2_inv_1\s} [read_text $env(SIGNOFF_NETLIST)]]} {
    append cells "\n.include $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
}
incr count [regsub -line {^\.include cells\.spice$} $deck $cells deck]
incr count [regsub -all -line {^\.include spice/} $deck ".include $root/spice/" deck]
set marker "* device stress\n"
set at [string first $marker $deck]
if {$count != 5 || $at < 0} { fail "the deck template has changed" }
set deck "[string range $deck 0 [expr {$at + [string length $marker] - 1}]][join $stress \n]\n[string range $deck [expr {$at + [string length $marker]}] end]"
set file [open $folder/accumulator_$corner.sp w]
puts -nonewline $file $deck
close $file

# shifter and accumulator, on Debian's ngspice 44.2 like other decks of several CML blocks
set start [clock milliseconds]
set wave_path $folder/accumulator_wave.txt
file delete -force $wave_path
cd $folder
set status [catch {exec [debian_ngspice] -b accumulator_$corner.sp > accumulator_$corner.log 2>@1} message]
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
if {$status} { fail "ngspice failed ($message), see $folder/accumulator_$corner.log" }
set log [read_text $folder/accumulator_$corner.log]
puts "accumulator_run_s = $seconds"

# figures the deck printed
if {[catch {accumulator::stress_worst $log [llength $devices] stress} stress_worst]} { fail $stress_worst }
if {[catch {accumulator::stress_worst $log [llength $devices] start} start_worst]} { fail $start_worst }
foreach name {accumulator_avdd_ma shift_avdd_ma shift_dvdd_ma} {
    if {![regexp -line "^$name = (\\S+)$" $log -> value] || ![string is double -strict $value]} {
        fail "no figure $name in the log"
    }
    puts "$name = $value"
}

# feedback periods from the pointer and modulus sequence
set names {w7 p0 p1 p2 m5 load run}
set raw [measure::read_wrdata $wave_path [lmap name $names {string cat wave_ $name}]]
set wave [dict create time [dict get $raw time]]
foreach name $names { dict set wave $name [dict get $raw wave_$name] }
if {![regexp -line {^\.param dvdd=(\S+)$} [read_text $env(SIGNOFF_HEADER)] -> dvdd] || ![string is double -strict $dvdd]} {
    fail "no dvdd in the corner header"
}
set loads [measure::crossings [dict get $wave time] [dict get $wave load] [expr {$dvdd / 2}] rise]
if {[llength $loads] != 2} { fail "[llength $loads] load strobes found, the deck makes 2" }
set samples [accumulator::samples $wave $period]
set periods [accumulator::periods $samples]
set result [accumulator::judge $periods $words [accumulator::change_windows $samples $loads]]
set settle [accumulator::worst_settle $samples]

puts "acc_ring_ghz = [dict get $ring_ghz $corner]"
puts "acc_periods_eighths = [join $periods ,]"
puts "acc_first_period_eighths = [dict get $result first]"
foreach name {errors mixed unsettled misplaced missing first_error} {
    puts "acc_period_$name = [dict get $result $name]"
}
puts "acc_changes_at = [join [dict get $result changes] ,]"
puts "acc_settle_ps = [format %.1f [expr {$settle * 1e12}]]"
puts "acc_ring_period_ps = [format %.1f [expr {$period * 1e12}]]"
foreach kind {lv vce hv_vdb} {
    lassign [dict get $stress_worst $kind] value path
    puts "acc_worst_${kind}_v = $value ($path)"
    lassign [dict get $start_worst $kind] value path
    puts "acc_start_worst_${kind}_v = $value ($path)"
}

# HV devices are rated 3.3 V, so each one above the model's VDB_MAX is listed
foreach pair [accumulator::stress_above $log stress hv_vdb $hv_vdb_limit] {
    puts "acc_hv_above_vdb_max = [join $pair { }]"
}

set failed 0
if {[dict get $result errors]} { incr failed }
if {!($settle < $period)} { incr failed }
if {[lindex [dict get $stress_worst lv] 0] > $lv_limit} { incr failed }
if {[lindex [dict get $stress_worst vce] 0] > $vce_limit} { incr failed }
puts "acc_failed_checks = $failed"
exit [expr {$failed > 0}]
