#!/usr/bin/env tclsh
# The closed loop on transistors: presets from the ring at this corner, a
# settling run with a reference phase error, ten-cycle runs with a lead and a
# lag, and the power at the highest word.

set root [pwd]
source $root/benches/measure.tcl
source $root/benches/loop/loop_runs.tcl

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_DVDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "loop: $name is not set"
        exit 1
    }
}
set corner $env(SIGNOFF_CORNER)
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set dvdd $env(SIGNOFF_DVDD)

set fref 312.5e6
set tref [expr {1.0 / $fref}]
set blocks {bias shift refbuf pfd pump_filter ring divider selector accumulator out_driver div16 cml2cmos serfrac}

# word of the settling and ten-cycle runs: odd k, so that every pointer value
# and both moduli occur
set word 39
set power_word 40
set lead 80e-12
set settle_cycles 320
set ten_cycles 10

cd $folder
set cpu {}
set ring_step [expr {1.0 / (50 * $word * $fref / 8)}]

# state after power-up, and presets at this corner
set state [startup_state $word 4 $ring_step]
set state_file [dict get $state file]
set vcm [dict get $state vcm]
set vring [dict get $state ring]
dict set cpu startup [dict get $state cpu]
puts "vcm_v = $vcm"
set preset [find_preset $word $ring_step]
set band [dict get $preset band]
set differential [dict get $preset differential]
set common [dict get $preset common]
dict set cpu presets [dict get $preset cpu]

# feedback edge of the first cycle and the reference buffer's delay
set release 2e-9
set timing [first_feedback $word $band $common $differential $release $ring_step]
dict set cpu timing [dict get $timing cpu]
set delay [dict get $timing delay]

# The first feedback period after the release is 4T at every word, because
# the accumulator clears its k and n5 synchronisers with run. The runs are
# therefore lined up on the second feedback edge, with one reference edge
# ahead of the first.
set aligned [dict get $timing second]
puts "first_period_ratio = [expr {([dict get $timing second] - [dict get $timing first]) / ($tref * 8.0 / $word)}]"

puts "preset_band = $band"
puts "preset_vctl_v = $differential"
puts "reference_delay_ps = [expr {$delay * 1e12}]"

# settling run at the typical corner
if {$corner eq "typical"} {
    set start [expr {$aligned - $lead - $delay - $tref}]
    set stop [expr {$start + $settle_cycles * $tref}]
    set name settle
    dict set cpu settle [simulate $name [dict create word $word band $band common $common differential $differential \
        release $release reference $start stop $stop step $ring_step body [waveform_body $name]]]
    set wave [read_waves $name]
    set fb [dict get $wave fb]
    set ref [dict get $wave ref]
    set errors [measure::phase_errors $ref [lrange $fb 0 3]]
    puts "initial_phase_error_ps = [expr {[lindex $errors 1] * 1e12}]"
    puts "lock_ppm = [measure::lock_ppm $fb 16 $fref 4]"
    puts "settle_us = [expr {([measure::settling_time $fb 16 $fref 100] - $start) * 1e6}]"
    puts "settle_period_errors = [measure::period_errors $fb [dict get $wave ring] [expr {$word / 8.0}] [expr {$stop - 64 * $tref}]]"
    puts "final_phase_error_ps = [expr {[lindex [measure::phase_errors $ref [lrange $fb end-3 end]] end] * 1e12}]"
}

# ten reference cycles from lock with a lead and with a lag
set count_errors 0
set sign_errors 0
foreach case {lead lag} sign {1 -1} {
    set start [expr {$aligned - $sign * $lead - $delay - $tref}]
    set stop [expr {$start + ($ten_cycles + 1.5) * $tref}]
    set name ten_$case
    dict set cpu $name [simulate $name [dict create word $word band $band common $common differential $differential \
        release $release reference $start stop $stop step $ring_step body [waveform_body $name]]]
    set wave [read_waves $name]
    set fb [dict get $wave fb]
    set ring [dict get $wave ring]
    incr count_errors [measure::period_errors $fb $ring [expr {$word / 8.0}] [expr {$start + 0.5 * $tref}]]
    set wrong [correction_errors $wave [lrange [dict get $wave ref] 1 end] $sign]
    incr sign_errors $wrong
    puts "sign_errors_$case = $wrong"
}
puts "count_errors = $count_errors"
puts "sign_errors = $sign_errors"

# power at the highest word, in lock
set preset [find_preset $power_word [expr {1.0 / (50 * $power_word * $fref / 8)}]]
dict set cpu power_presets [dict get $preset cpu]
set step [expr {1.0 / (50 * $power_word * $fref / 8)}]
set timing [first_feedback $power_word [dict get $preset band] [dict get $preset common] [dict get $preset differential] $release $step]
set start [expr {[dict get $timing second] - [dict get $timing delay] - $tref}]
set stop [expr {$start + 12 * $tref}]
dict set cpu power [simulate power [dict create word $power_word band [dict get $preset band] common [dict get $preset common] \
    differential [dict get $preset differential] release $release reference $start stop $stop step $step body [waveform_body power]]]
set wave [read_waves power]
set supplies [list $vdd [negate [dict get $wave iavdd]] $dvdd [negate [dict get $wave idvdd]]]
puts "power_mw = [expr {1e3 * [measure::average_power [dict get $wave time] $supplies [expr {$stop - 8 * $tref}] $stop]}]"

dict for {run seconds} $cpu {
    puts "cpu_s_$run = $seconds"
}
