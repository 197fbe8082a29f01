namespace eval coldstart {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # supply deck: avdd ramp, hold released where the plan's earliest
    # acquisition starts (ramp, 16 cycles of bias, three search counts of
    # 72 cycles of clk_logic)
    variable ramp 100e-9
    variable logic_period 12.8e-9
    variable bias_cycles 16
    variable release [expr {$ramp + ($bias_cycles + 3 * 72) * $logic_period}]
    variable stop 4.5e-6
    variable supply_step 2e-9

    # ring deck at the centre band, at 1/100 of its period or finer
    variable band 4
    variable ring_stop 30e-9
    variable shifted_stop 16e-9
    variable ring_step 5e-12
    variable kick 0.2e-9

    # tolerances
    variable bias_fraction 0.01
    variable vcm_tolerance 5e-3
    variable cm_tolerance 5e-3
    variable cmn_tolerance 5e-3
    variable frequency_fraction 0.01
    variable amplitude_fraction 0.02

    # final windows: the last 0.4 us with hold high, the last 8 ns of the ring
    variable hold_window 0.4e-6
    variable ring_window 8e-9
}

if {[info commands measure::read_wrdata] eq ""} {
    source [file join $coldstart::root benches measure.tcl]
}
if {[info commands pump::flatten] eq ""} {
    source [file join $coldstart::root benches pump measure.tcl]
}
if {[info commands debian_ngspice] eq ""} {
    source [file join $coldstart::root benches simulator.tcl]
}

# Time after which every sample stays within tolerance of the target. With no
# target, the target is the mean over the final window and the samples there
# must span less than one tolerance; with one, they must all lie within it.
# Either way a signal that has not settled by the end is an error.
proc coldstart::settling_time {times values tolerance window {target ""}} {
    set count [llength $times]
    if {$count != [llength $values]} {
        error "settling_time: $count times against [llength $values] values"
    }
    if {$count < 2} {
        error "settling_time: fewer than two samples"
    }
    if {!($tolerance > 0) || !($window > 0)} {
        error "settling_time: tolerance and window must be positive"
    }
    set end [lindex $times end]
    set from [expr {$end - $window}]
    if {$from < [lindex $times 0]} {
        error "settling_time: the run is shorter than the window of $window s"
    }
    set final {}
    foreach t $times v $values {
        if {$t >= $from} { lappend final $v }
    }
    if {[llength $final] < 2} {
        error "settling_time: fewer than two samples in the final window"
    }
    set low [tcl::mathfunc::min {*}$final]
    set high [tcl::mathfunc::max {*}$final]
    if {$target eq ""} {
        set target [expr {[tcl::mathop::+ {*}$final] / double([llength $final])}]
        if {$high - $low > $tolerance} {
            error "settling_time: not settled, spans [format %.4g [expr {$high - $low}]] over the final window against [format %.4g $tolerance]"
        }
    } elseif {$high - $target > $tolerance || $target - $low > $tolerance} {
        error "settling_time: not settled, leaves $target by more than [format %.4g $tolerance] in the final window"
    }

    # last sample outside, then the crossing into the band
    set index -1
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $values $i] - $target) > $tolerance} {
            set index $i
            break
        }
    }
    if {$index < 0} { return [lindex $times 0] }
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [expr {[lindex $values $index] - $target}]
    set v1 [expr {[lindex $values [expr {$index + 1}]] - $target}]
    set edge [expr {$v0 > 0 ? $tolerance : -$tolerance}]
    if {$v1 == $v0} { return $t1 }
    return [expr {$t0 + ($edge - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
}

# settling to a fraction of the final value
proc coldstart::relative_settling {times values fraction window} {
    set final {}
    set from [expr {[lindex $times end] - $window}]
    foreach t $times v $values {
        if {$t >= $from} { lappend final $v }
    }
    if {![llength $final]} {
        error "relative_settling: no sample in the final window"
    }
    set mean [expr {[tcl::mathop::+ {*}$final] / double([llength $final])}]
    if {$mean == 0} {
        error "relative_settling: the final value is zero"
    }
    return [settling_time $times $values [expr {$fraction * abs($mean)}] $window]
}

# mean over the samples from a time to the end
proc coldstart::final_mean {times values from} {
    set inside {}
    foreach t $times v $values {
        if {$t >= $from} { lappend inside $v }
    }
    if {![llength $inside]} {
        error "final_mean: no sample after $from"
    }
    return [expr {[tcl::mathop::+ {*}$inside] / double([llength $inside])}]
}

# largest magnitude between two times
proc coldstart::largest {times values from to} {
    set peak ""
    foreach t $times v $values {
        if {$t < $from || $t > $to} { continue }
        if {$peak eq "" || abs($v) > $peak} { set peak [expr {abs($v)}] }
    }
    if {$peak eq ""} {
        error "largest: no sample between $from and $to"
    }
    return $peak
}

# samples before a time, as two lists
proc coldstart::before {times values to} {
    set kept_times {}
    set kept_values {}
    foreach t $times v $values {
        if {$t > $to} { break }
        lappend kept_times $t
        lappend kept_values $v
    }
    return [list $kept_times $kept_values]
}

# each whole cycle between rising zero crossings: its end, frequency and
# half its peak-to-peak swing
proc coldstart::cycles {times values} {
    set edges [measure::crossings $times $values 0.0 rise]
    if {[llength $edges] < 3} {
        error "cycles: fewer than three rising crossings"
    }
    set result {}
    set index 0
    set count [llength $times]
    foreach start [lrange $edges 0 end-1] end [lrange $edges 1 end] {
        set low ""
        set high ""
        while {$index < $count && [lindex $times $index] < $start} { incr index }
        for {set i $index} {$i < $count && [lindex $times $i] <= $end} {incr i} {
            set v [lindex $values $i]
            if {$low eq "" || $v < $low} { set low $v }
            if {$high eq "" || $v > $high} { set high $v }
        }
        if {$low eq ""} {
            error "cycles: no sample between crossings at $start and $end"
        }
        lappend result [list $end [expr {1.0 / ($end - $start)}] [expr {($high - $low) / 2.0}]]
    }
    return $result
}

# Frequency change of a ring wave against a reference wave over the same
# window, the last ring_window before the given stop, because the ring still
# drifts slowly as its devices warm.
proc coldstart::shift_ppm {reference wave stop} {
    variable ring_window
    set from [expr {$stop - $ring_window}]
    foreach name {reference wave} {
        set data [set $name]
        set edges [measure::crossings [dict get $data time] [dict get $data tap] 0.0 rise]
        set frequency($name) [measure::frequency $edges $from $stop]
    }
    return [expr {($frequency(wave) / $frequency(reference) - 1) * 1e6}]
}

proc coldstart::fill {template map} {
    set file [open $template]
    set text [read $file]
    close $file
    set text [string map $map $text]
    if {[regexp {@[A-Z_0-9]+@} $text placeholder]} {
        error "fill: $placeholder left in [file tail $template]"
    }
    return $text
}

# CPU time of ngspice, from the two lines that the shell's times writes
proc coldstart::cpu_seconds {text} {
    set lines [split [string trim $text] \n]
    set pattern {^(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s$}
    if {![regexp $pattern [lindex $lines end] -> user_m user_s system_m system_s]} {
        error "cpu_seconds: no CPU time at the end of the log"
    }
    return [expr {60 * $user_m + $user_s + 60 * $system_m + $system_s}]
}

# one deck on Debian's ngspice; returns its CPU time
proc coldstart::run_deck {folder name} {
    set ngspice [debian_ngspice]
    set script "cd '$folder' && '$ngspice' -b $name.sp > $name.log 2>&1; status=\$?; times >> $name.log; exit \$status"
    set status [catch {exec sh -c $script} message]
    set file [open [file join $folder $name.log]]
    set log [read $file]
    close $file
    if {$status} { error "ngspice $name failed: $message (see $folder/$name.log)" }
    foreach pattern {{(?m)^\s*[Ee]rror\y.*$} {Timestep too small.*} {simulation\(s\) aborted} {(?m)^Fatal.*$} {no convergence.*}} {
        if {[regexp -nocase $pattern $log line]} {
            error "ngspice $name: $line (see $folder/$name.log)"
        }
    }
    return [cpu_seconds $log]
}

proc coldstart::number {value} {
    return [format %.6g $value]
}

# Control lines that leave the largest voltage over the run on every terminal
# pair of an LV MOS (bulk included), collector to emitter of an HBT and drain
# to bulk of an HV MOS, as ramp_worst_lv_v, ramp_worst_vce_v and
# ramp_worst_hv_vdb_v, and the same over the settled window (from, to) as
# held_worst_*, and echo each device over its limit in either.
proc coldstart::stress_lines {devices from to} {
    set body [dict create worst_lv_v {} worst_vce_v {} worst_hv_vdb_v {}]
    foreach device $devices {
        lassign $device model path pins
        set net [dict create {*}[concat {*}$pins]]
        switch -glob -- $model {
            npn13g2 { set figure worst_vce_v; set pairs {{c e}} }
            sg13_lv_* { set figure worst_lv_v; set pairs {{g s} {d s} {g d} {g b} {d b} {s b}} }
            sg13_hv_* { set figure worst_hv_vdb_v; set pairs {{d b}} }
            default { continue }
        }
        foreach pair $pairs {
            set expression [pump::difference [dict get $net [lindex $pair 0]] [dict get $net [lindex $pair 1]]]
            if {$expression ne ""} { dict lappend body $figure [list $path $expression] }
        }
    }
    set lines [list "let held_window = (time ge [number $from]) * (time le [number $to])"]
    dict for {figure entries} $body {
        if {![llength $entries]} {
            error "stress_lines: no device for $figure"
        }
        set limit [dict get {worst_lv_v 1.32 worst_vce_v 1.6 worst_hv_vdb_v 1.6} $figure]
        lappend lines "let ramp_$figure = 0" "let held_$figure = 0"
        foreach entry $entries {
            lassign $entry path expression
            foreach scope {ramp held} weight {"" " * held_window"} prefix {over held_over} {
                lappend lines "let stress_value = vecmax(abs($expression)$weight)" \
                    "if stress_value > ${scope}_$figure" "let ${scope}_$figure = stress_value" "end" \
                    "if stress_value > $limit" "echo \"$prefix $path $expression \$&stress_value\"" "end"
            }
        }
        lappend lines "echo \"ramp_$figure = \$&ramp_$figure\"" "echo \"held_$figure = \$&held_$figure\""
    }
    return $lines
}

# kit devices of the supply deck
proc coldstart::supply_devices {netlist} {
    variable root
    set text {}
    foreach path [list $netlist [file join $root spice bias.spice] [file join $root spice pump_filter.spice]] {
        set file [open $path]
        append text [read $file] \n
        close $file
    }
    set cells [pump::subcircuits $text]
    return [concat \
        [pump::flatten $cells xbias {avdd 0 en ib_ring ib_sel ib_div ib_acc ib_pfd ib_pump ib_out ib_div16 ib_c2c ib_ref ib_shift vcm} bias] \
        [pump::flatten $cells xring_bias {ring_ib 0} ring_bias] \
        [pump::flatten $cells xdut {avdd 0 ib_pump vcm up_p up_n dn_p dn_n fast hold vctl_p vctl_n} pump_filter]]
}

# figures printed as "name = number", each of which must be there
proc coldstart::log_figures {text names} {
    set result {}
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value] || ![string is double -strict $value]} {
            error "log_figures: no $name in the log"
        }
        if {[string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "log_figures: $name is $value"
        }
        dict set result $name $value
    }
    return $result
}

# devices over their limit, as echoed by the stress lines
proc coldstart::over_lines {text} {
    return [regexp -all -line -inline {^(?:held_)?over \S+ \S+ \S+$} $text]
}

proc coldstart::write_supply {folder header netlist} {
    variable root
    variable hold_window
    variable ramp
    variable release
    variable stop
    variable supply_step
    set map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root @NAME@ coldstart_supply \
        @RAMP@ [number $ramp] @RELEASE@ [number $release] @RELEASE_END@ [number [expr {$release + 100e-12}]] \
        @STEP@ [number [expr {$supply_step / 4}]] @STOP@ [number $stop] @MAXSTEP@ [number $supply_step] \
        @STOP_CHECK@ [number [expr {$stop * 0.9999}]] \
        @STRESS@ [join [stress_lines [supply_devices $netlist] [expr {$release - $hold_window}] $release] \n]]
    set file [open [file join $folder coldstart_supply.sp] w]
    puts -nonewline $file [fill [file join $root benches model coldstart supply.sp] $map]
    close $file
}

proc coldstart::write_ring {folder header netlist name stop offset} {
    variable root
    variable band
    variable ring_step
    variable kick
    set loads {}
    foreach net {ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n tap0_p tap0_n} {
        set inputs [expr {[string match tap* $net] ? 3 : 2}]
        for {set i 1} {$i <= $inputs} {incr i} {
            lappend loads "xqload_${net}_$i load_supply $net efload_${net}_$i 0 npn13G2 Nx=1" \
                "rload_${net}_$i efload_${net}_$i 0 5k" "xcload_${net}_$i $net 0 cparasitic C=20f"
        }
    }
    set loads [linsert $loads 0 "vload_supply load_supply 0 {vdd}"]
    set map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root @NAME@ $name @OFFSET@ [number $offset] \
        @LOADS@ [join $loads \n] @STOP@ [number $stop] @MAXSTEP@ [number $ring_step] \
        @STOP_CHECK@ [number [expr {$stop * 0.9999}]] \
        @KICK@ [number $kick] @KICK_ON@ [number [expr {$kick + 10e-12}]] \
        @KICK_END@ [number [expr {$kick + 100e-12}]] @KICK_OFF@ [number [expr {$kick + 110e-12}]]]
    foreach bit {0 1 2} {
        lappend map @BAND$bit@ [expr {($band >> $bit) & 1 ? "{vdd}" : 0}]
    }
    set file [open [file join $folder $name.sp] w]
    puts -nonewline $file [fill [file join $root benches model coldstart ring.sp] $map]
    close $file
}

# bias, common mode and cmfb sink from the supply deck's waveforms
proc coldstart::supply_figures {wave} {
    variable release
    variable stop
    variable ramp
    variable bias_cycles
    variable logic_period
    variable bias_fraction
    variable vcm_tolerance
    variable cm_tolerance
    variable cmn_tolerance
    variable hold_window
    set time [dict get $wave time]
    if {[lindex $time end] < 0.9999 * $stop} {
        error "supply_figures: the waveform ends at [lindex $time end] s, before $stop s"
    }
    foreach name {cm c1} {
        set error_$name {}
        foreach value [dict get $wave $name] vcm [dict get $wave vcm] { lappend error_$name [expr {$value - $vcm}] }
    }

    # with hold high
    foreach name {ib vcm cm cmn cmg} { lassign [before $time [dict get $wave $name] $release] held_time held($name) }
    lassign [before $time $error_cm $release] -> held(error_cm)
    lassign [before $time $error_c1 $release] -> held(error_c1)
    set bias [relative_settling $held_time $held(ib) $bias_fraction $hold_window]
    set vcm [settling_time $held_time $held(vcm) $vcm_tolerance $hold_window]
    set cm [settling_time $held_time $held(error_cm) $cm_tolerance $hold_window 0.0]
    set c1 [settling_time $held_time $held(error_c1) $cm_tolerance $hold_window 0.0]
    set cmn [settling_time $held_time $held(cmn) $cmn_tolerance $hold_window]
    set from [expr {$release - $hold_window}]
    set bias_end [expr {$ramp + $bias_cycles * $logic_period}]

    # after the release
    set release_error [largest $time $error_cm $release $stop]
    set release_final [final_mean $time $error_cm [expr {$stop - $hold_window}]]
    set kept_times {}
    set kept_errors {}
    foreach t $time v $error_cm {
        if {$t >= $release} {
            lappend kept_times $t
            lappend kept_errors $v
        }
    }
    set release_settled [settling_time $kept_times $kept_errors $cm_tolerance $hold_window 0.0]

    return [dict create \
        startup_bias_us [expr {max($bias, $vcm) * 1e6}] \
        startup_ib_us [expr {$bias * 1e6}] \
        startup_vcm_us [expr {$vcm * 1e6}] \
        startup_cm_us [expr {$cm * 1e6}] \
        startup_c1_us [expr {$c1 * 1e6}] \
        startup_cmn_us [expr {$cmn * 1e6}] \
        settled_ib_ua [expr {[final_mean $held_time $held(ib) $from] * 1e6}] \
        settled_vcm_v [final_mean $held_time $held(vcm) $from] \
        settled_cm_v [final_mean $held_time $held(cm) $from] \
        settled_cm_error_mv [expr {[final_mean $held_time $held(error_cm) $from] * 1e3}] \
        settled_cmn_v [final_mean $held_time $held(cmn) $from] \
        settled_cmg_v [final_mean $held_time $held(cmg) $from] \
        bias_end_cm_error_mv [expr {[measure::value_at $time $error_cm $bias_end] * 1e3}] \
        release_us [expr {$release * 1e6}] \
        release_cm_error_mv [expr {$release_error * 1e3}] \
        release_cm_settled_ns [expr {($release_settled - $release) * 1e9}] \
        release_cm_final_mv [expr {$release_final * 1e3}]]
}

# the ring's own start from the settled bias
proc coldstart::ring_figures {wave {ring_stop ""}} {
    variable ring_window
    variable frequency_fraction
    variable amplitude_fraction
    if {$ring_stop eq ""} { set ring_stop $coldstart::ring_stop }
    set time [dict get $wave time]
    if {[lindex $time end] < 0.9999 * $ring_stop} {
        error "ring_figures: the waveform ends at [lindex $time end] s, before $ring_stop s"
    }
    set ends {}
    set frequencies {}
    set amplitudes {}
    foreach cycle [cycles $time [dict get $wave tap]] {
        lassign $cycle end frequency amplitude
        lappend ends $end
        lappend frequencies $frequency
        lappend amplitudes $amplitude
    }
    set frequency [relative_settling $ends $frequencies $frequency_fraction $ring_window]
    set amplitude [relative_settling $ends $amplitudes $amplitude_fraction $ring_window]
    set from [expr {$ring_stop - $ring_window}]
    return [dict create \
        ring_frequency_ns [expr {$frequency * 1e9}] \
        ring_amplitude_ns [expr {$amplitude * 1e9}] \
        settled_ring_ghz [expr {[final_mean $ends $frequencies $from] * 1e-9}] \
        settled_ring_amplitude_mv [expr {[final_mean $ends $amplitudes $from] * 1e3}]]
}

# The ring decks start with the bias settled. The ring is ready once the bias
# has settled and its own start is over, unless the common-mode error left at
# the end of the bias state moves its frequency by more than the tolerance,
# in which case it waits for the common mode too. The start-up is the largest
# of the three.
proc coldstart::combine {figures} {
    variable ramp
    variable logic_period
    variable frequency_fraction
    foreach name {startup_bias_us startup_cm_us ring_frequency_ns ring_amplitude_ns ring_bias_end_shift_ppm} {
        if {![dict exists $figures $name]} {
            error "combine: no $name"
        }
    }
    set own [expr {max([dict get $figures ring_frequency_ns], [dict get $figures ring_amplitude_ns]) * 1e-3}]
    set ready [dict get $figures startup_bias_us]
    if {abs([dict get $figures ring_bias_end_shift_ppm]) > $frequency_fraction * 1e6} {
        set ready [expr {max($ready, [dict get $figures startup_cm_us])}]
    }
    set ring [expr {$ready + $own}]
    set time_us [expr {max([dict get $figures startup_bias_us], [dict get $figures startup_cm_us], $ring)}]
    dict set figures startup_ring_own_ns [expr {$own * 1e3}]
    dict set figures startup_ring_us $ring
    dict set figures startup_settled_us $time_us
    foreach name {startup_settled_us startup_ring_us} cycles {bias_cycles_needed ring_cycles_needed} {
        dict set figures $cycles [expr {int(ceil(([dict get $figures $name] * 1e-6 - $ramp) / $logic_period))}]
    }
    return $figures
}

# wrdata columns, with time rising
proc coldstart::read_wave {path names} {
    set wave [measure::read_wrdata $path $names]
    set last ""
    foreach t [dict get $wave time] {
        if {$last ne "" && $t <= $last} {
            error "read_wave: time does not rise at $t in [file tail $path]"
        }
        set last $t
    }
    return $wave
}

# Runs the supply deck and the ring decks one after the other and returns the
# startup section (time_s), the figures, the source of the section and the
# devices over their limit during the ramp (lines of the ngspice log).
proc coldstart::measure {folder header netlist corner} {
    variable band
    variable ring_stop
    variable shifted_stop
    set folder [file normalize $folder]
    write_supply $folder $header $netlist
    write_ring $folder $header $netlist coldstart_ring $ring_stop 0
    set cpu [dict create supply [run_deck $folder coldstart_supply] ring [run_deck $folder coldstart_ring]]
    set supply [read_wave [file join $folder coldstart_supply.txt] {ib vcm cm diff c1 cmn cmg avdd}]
    set ring [read_wave [file join $folder coldstart_ring.txt] {tap vcm}]
    set figures [dict merge [supply_figures $supply] [ring_figures $ring]]
    set file [open [file join $folder coldstart_supply.log]]
    set log [read $file]
    close $file
    set figures [dict merge $figures [log_figures $log {ramp_worst_lv_v ramp_worst_vce_v ramp_worst_hv_vdb_v
                                                        held_worst_lv_v held_worst_vce_v held_worst_hv_vdb_v}]]

    # the ring at the common mode that the end of the bias state leaves
    set offset [expr {[dict get $figures bias_end_cm_error_mv] * 1e-3}]
    write_ring $folder $header $netlist coldstart_ring_shifted $shifted_stop $offset
    dict set cpu shifted [run_deck $folder coldstart_ring_shifted]
    set shifted [read_wave [file join $folder coldstart_ring_shifted.txt] {tap vcm}]
    ring_figures $shifted $shifted_stop
    dict set figures ring_bias_end_shift_ppm [shift_ppm $ring $shifted $shifted_stop]
    set figures [combine $figures]

    dict set figures ring_band $band
    set total 0.0
    dict for {name seconds} $cpu {
        dict set figures cpu_${name}_s $seconds
        set total [expr {$total + $seconds}]
    }
    dict set figures cpu_s $total
    return [dict create startup [dict create time_s [expr {[dict get $figures startup_settled_us] * 1e-6}] \
        ring_s [expr {[dict get $figures startup_ring_us] * 1e-6}]] figures $figures \
        over [over_lines $log] \
        source "cold-start decks coldstart_supply.sp, coldstart_ring.sp and coldstart_ring_shifted.sp, $corner, schematic, ngspice-44.2"]
}

# by hand: tclsh benches/sim.tcl benches/model/coldstart.tcl CORNER
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            puts stderr "coldstart.tcl: $name is not set"
            exit 1
        }
    }
    if {[catch {coldstart::measure $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) \
                    $::env(SIGNOFF_CORNER)} result]} {
        puts stderr "coldstart.tcl: $result"
        exit 1
    }
    puts "startup_time_s = [dict get $result startup time_s]"
    dict for {name value} [dict get $result figures] { puts "$name = $value" }
    foreach line [dict get $result over] { puts "# $line" }
}
