#!/usr/bin/env tclsh
# make sim DECK=benches/behavioural/path_check.tcl CORNER=typical
set root [pwd]
source [file join $root benches loop behavioural_settle.tcl]
source [file join $root benches simulator.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_DVDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "path_check: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
set dvdd $env(SIGNOFF_DVDD)
set ring 1.5e9
set release 5e-9
set stop 140e-9

# words in force from each time; a change of the bits is followed one
# reference cycle later by a load strobe of one reference cycle
set words {0 33 40e-9 39 90e-9 40}
set strobes {}
foreach {start word} [lrange $words 2 end] { lappend strobes [expr {$start + 3.2e-9}] }

proc bit_source {words bit dvdd} {
    set points {}
    foreach {start word} $words {
        set level [expr {$word == 40 ? ($bit eq "n5" ? $dvdd : 0) : ($bit eq "n5" ? 0 : ((($word % 8) >> $bit) & 1) * $dvdd)}]
        if {$start > 0} { lappend points $start [lindex $points end] [expr {$start + 50e-12}] $level } else { lappend points 0 $level }
    }
    return "pwl([join $points])"
}

set lines [list "* behavioural feedback path across word changes" ".include $env(SIGNOFF_HEADER)"]
foreach {key value} [list ring_a $ring ring_b 0 ring_c 0 ring_d 0 tff 20e-12 tgate 1e-12 tprobe 100e-12 \
    fb_drop 0.005 fb_swing 0.3 fb_ramp 50e-12 dvdd $dvdd] {
    lappend lines ".param $key=$value"
}
for {set pointer 0} {$pointer < 8} {incr pointer} { lappend lines ".param window_delay$pointer=[expr {(10 + $pointer) * 1e-12}]" }
lappend lines {vavdd avdd 0 {vdd}} "vctl_p vctl_p 0 1.2" "vctl_n vctl_n 0 1.2"
foreach bit {0 1 2} { lappend lines "vk$bit k$bit 0 [bit_source $words $bit $dvdd]" }
lappend lines "vn5 n5 0 [bit_source $words n5 $dvdd]"
set points {0 0}
foreach start $strobes {
    lappend points $start 0 [expr {$start + 50e-12}] $dvdd [expr {$start + 3.2e-9}] $dvdd [expr {$start + 3.25e-9}] 0
}
lappend lines "vload load 0 pwl([join $points])" "vrun run 0 pwl(0 0 $release 0 [expr {$release + 50e-12}] $dvdd)"
lappend lines ".include [file join $root benches behavioural settle_loop.spice]"
lappend lines ".option method=gear" ".control" "tran 1p $stop 0 13e-12" "rusage time" \
    "wrdata path_check.txt v(tap0_probe) v(fb_p)-v(fb_n)" ".endc" ".end"
settle::write_file $folder/path_check.sp [join $lines \n]\n
set settings [dict create ngspice [debian_ngspice] folder $folder]
puts "cpu_s = [settle::run_deck $settings path_check]"

# Every feedback period must be the word in force at its start or the one
# before it, and the word must have taken over by the next change. The window
# delays differ by up to 7 ps between pointer values, so a period may miss its
# word by up to 0.09 of an eighth.
set wave [measure::read_wrdata $folder/path_check.txt {tap0 fb}]
set time [dict get $wave time]
set fb [measure::crossings $time [dict get $wave fb] 0.0 rise]
set period [expr {1.0 / $ring}]
set wrong 0
set cycles 0
set last {}
foreach start [lrange $fb 0 end-1] end [lrange $fb 1 end] {
    set eighths [expr {8.0 * ($end - $start) / $period}]
    set previous ""
    foreach {from word} $words {
        if {$from > $start} { break }
        if {[info exists current]} { set previous $current }
        set current $word
    }
    set right [expr {abs($eighths - $current) < 0.15 || ($previous ne "" && abs($eighths - $previous) < 0.15)}]
    dict set last $current $eighths
    if {!$right} { incr wrong }
    incr cycles
    unset current
    puts [format "period %2d at %7.3f ns: %7.3f eighths%s" $cycles [expr {$start * 1e9}] $eighths [expr {$right ? "" : " (wrong)"}]]
}
dict for {word eighths} $last {
    if {abs($eighths - $word) >= 0.15} {
        puts stderr "path_check: word $word never took over"
        incr wrong
    }
}
if {$cycles < 30} {
    puts stderr "path_check: $cycles feedback periods, 30 expected"
    exit 1
}
puts "first_period_eighths = [expr {8.0 * ([lindex $fb 1] - [lindex $fb 0]) / $period}]"
puts "period_errors = $wrong"
exit [expr {$wrong > 0}]
