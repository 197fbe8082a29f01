# Decks, presets and waveform reading of the loop bench. The caller sets root,
# folder, blocks, dvdd and tref.

proc deck_text {name options} {
    global root env blocks dvdd tref
    set body [dict get $options body]
    set lines [list "* serfrac loop: $name" ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
    foreach block $blocks { lappend lines ".include $root/spice/$block.spice" }
    if {[dict exists $options startup]} {
        lappend lines {vavdd avdd 0 pwl(0 0 1n {vdd})} {vdvdd dvdd 0 pwl(0 0 1n {dvdd})}
    } else {
        lappend lines {vavdd avdd 0 {vdd}} {vdvdd dvdd 0 {dvdd}}
    }
    lappend lines "xdut avdd dvdd 0 ref_in reset_n clk_p clk_n clk_logic ring_div16 band0 band1 band2 k0 k1 k2 n5 hold fast run bias_en serfrac"

    # loads at the ports
    lappend lines "cclk_p clk_p 0 150f" "cclk_n clk_n 0 150f" "cclk_logic clk_logic 0 10f" "cring_div16 ring_div16 0 10f"

    # logic inputs, held as the logic holds them in the run
    set word [dict get $options word]
    set band [dict get $options band]
    set k [expr {$word % 8}]
    set n5 [expr {$word == 40}]
    foreach bit {0 1 2} {
        lappend lines "vband$bit band$bit 0 [expr {($band >> $bit) & 1 ? $dvdd : 0}]"
        lappend lines "vk$bit k$bit 0 [expr {($k >> $bit) & 1 ? $dvdd : 0}]"
    }
    set hold [expr {[dict exists $options startup] ? $dvdd : 0}]
    lappend lines "vn5 n5 0 [expr {$n5 ? $dvdd : 0}]" "vhold hold 0 $hold" "vfast fast 0 0"
    lappend lines "vbias_en bias_en 0 $dvdd" "vreset_n reset_n 0 $dvdd"
    set release [dict get $options release]
    if {$release eq "never"} {
        lappend lines "vrun run 0 0"
    } else {
        lappend lines "vrun run 0 pwl(0 0 $release 0 [expr {$release + 50e-12}] $dvdd)"
    }

    # reference through the source's 50 ohm, first edge at the given time
    set first [dict get $options reference]
    if {$first eq "none"} {
        lappend lines "vref ref_source 0 0"
    } else {
        set high [expr {$tref / 2 - 50e-12}]
        lappend lines "vref ref_source 0 pulse(0 $dvdd $first 50p 50p $high $tref)"
    }
    lappend lines "rref ref_source ref_in 50"

    # the state after start-up, then the preset control voltages
    if {[info exists ::state_file] && ![dict exists $options startup]} {
        lappend lines ".include $::state_file"
    }
    set common [dict get $options common]
    set differential [dict get $options differential]
    set vp [expr {$common + $differential / 2.0}]
    set vn [expr {$common - $differential / 2.0}]
    set ic ".ic v(xdut.vctl_p)=$vp v(xdut.vctl_n)=$vn"
    foreach side {p n} value [list $vp $vn] {
        append ic " v(xdut.xpump.xfilter.c1_$side)=$value v(xdut.xpump.xfilter.mid_$side)=$value"
    }
    append ic " v(xdut.xring.r0_p)=[expr {$::vring + 0.02}] v(xdut.xring.r0_n)=[expr {$::vring - 0.02}]"
    if {![dict exists $options startup]} { lappend lines $ic }

    # A slightly damped trapezoidal rule, since the HBT models stop on a time
    # step that is too small under the plain one. The power-up from zero needs
    # tighter tolerances as well.
    if {[dict exists $options startup]} {
        lappend lines ".option method=trap xmu=0.49 reltol=1e-4 trtol=1 klu"
    } else {
        lappend lines ".option method=trap xmu=0.49 klu"
    }
    if {[dict exists $options startup]} {
        lappend lines ".tran 1p [dict get $options stop] [dict get $options from] [dict get $options step] uic"
    } else {
        lappend lines ".tran 1p [dict get $options stop] 0 [dict get $options step] uic"
    }
    lappend lines {*}$body
    lappend lines ".end"
    return [join $lines \n]\n
}

# runs one deck and returns its CPU time; any ngspice error stops the bench
proc simulate {name options} {
    global folder
    set file [open $folder/$name.sp w]
    puts -nonewline $file [deck_text $name $options]
    close $file
    set status [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    set file [open $folder/$name.log]
    set log [read $file]
    close $file
    if {$status} {
        error "ngspice failed on $name: $message (see $folder/$name.log)"
    }
    foreach pattern {{(?m)^\s*Error\y} {Timestep too small} {simulation\(s\) aborted} {(?m)^Fatal}} {
        if {[regexp $pattern $log]} {
            error "ngspice reported a fault in $name (see $folder/$name.log)"
        }
    }
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $log -> seconds]} {
        error "no analysis time in $name.log"
    }
    return $seconds
}

# control block that saves the given vectors and writes them to NAME.txt
proc saved_body {name saves vectors} {
    return [list ".save [join $saves]" ".control" "run" "rusage time" "wrdata $name.txt [join $vectors]" ".endc"]
}

proc waveform_body {name} {
    return [saved_body $name \
        {v(xdut.tap0_p) v(xdut.tap0_n) v(xdut.fb_p) v(xdut.fb_n) v(xdut.ref_p) v(xdut.ref_n) v(xdut.vctl_p) v(xdut.vctl_n) i(vavdd) i(vdvdd)} \
        {v(xdut.tap0_p)-v(xdut.tap0_n) v(xdut.fb_p)-v(xdut.fb_n) v(xdut.ref_p)-v(xdut.ref_n) v(xdut.vctl_p)-v(xdut.vctl_n) i(vavdd) i(vdvdd)}]
}

# edges of the ring, the feedback and the reference; the rest as waveforms
proc read_waves {name} {
    set wave [measure::read_wrdata $name.txt {ring fb ref vdiff iavdd idvdd}]
    set time [dict get $wave time]
    foreach signal {ring fb ref} {
        dict set wave $signal [measure::crossings $time [dict get $wave $signal] 0.0 rise]
    }
    return $wave
}

proc negate {values} {
    set result {}
    foreach value $values { lappend result [expr {-$value}] }
    return $result
}

# pump corrections of the wrong sign: the differential control sampled in the
# middle of each reference cycle must move with the sign of the phase error
proc correction_errors {wave reference sign} {
    set time [dict get $wave time]
    set vdiff [dict get $wave vdiff]
    if {[llength $reference] < 2} {
        error "correction_errors: fewer than two reference edges"
    }
    set period [expr {[lindex $reference 1] - [lindex $reference 0]}]
    set samples {}
    set early [expr {[lindex $reference 0] - 0.3 * $period}]
    lappend samples [measure::average $time $vdiff [expr {$early - 0.05 * $period}] [expr {$early + 0.05 * $period}]]
    foreach edge $reference {
        set middle [expr {$edge + 0.5 * $period}]
        if {$middle + 0.05 * $period > [lindex $time end]} { break }
        lappend samples [measure::average $time $vdiff [expr {$middle - 0.05 * $period}] [expr {$middle + 0.05 * $period}]]
    }
    if {[llength $samples] < 3} {
        error "correction_errors: fewer than two reference cycles inside the run"
    }
    set wrong 0
    foreach before [lrange $samples 0 end-1] after [lrange $samples 1 end] {
        if {$sign * ($after - $before) <= 0} { incr wrong }
    }
    return $wrong
}

# the ring's frequency at one band and control voltage, with the divider held
# in reset and no reference, so that nothing moves the control
proc ring_frequency {word band common differential step} {
    set name ring_b${band}_[format %+.0f [expr {$differential * 1e3}]]mv
    set body [saved_body $name {v(xdut.tap0_p) v(xdut.tap0_n) v(xdut.vcm)} {v(xdut.tap0_p)-v(xdut.tap0_n) v(xdut.vcm)}]
    set cpu [simulate $name [dict create word $word band $band common $common differential $differential \
        release never reference none stop 8e-9 step $step body $body]]
    set wave [measure::read_wrdata $name.txt {ring vcm}]
    set time [dict get $wave time]
    set edges [measure::crossings $time [dict get $wave ring] 0.0 rise]
    set vcm [lindex [dict get $wave vcm] end]
    return [dict create frequency [measure::frequency $edges 3e-9 8e-9] vcm $vcm cpu $cpu]
}

# band by the search's rule (nearest centre), then the control by secant steps
proc find_preset {word step} {
    set target [expr {$word * 312.5e6 / 8}]
    set cpu 0.0
    set common $::vcm
    set band 0
    foreach bit {2 1 0} {
        set trial [expr {$band | (1 << $bit)}]
        set result [ring_frequency $word $trial $common 0.0 $step]
        set cpu [expr {$cpu + [dict get $result cpu]}]
        set common [dict get $result vcm]
        set centre($trial) [dict get $result frequency]
        if {$centre($trial) < 1.0375 * $target} { set band $trial }
    }
    if {![info exists centre($band)]} {
        set result [ring_frequency $word $band $common 0.0 $step]
        set cpu [expr {$cpu + [dict get $result cpu]}]
        set centre($band) [dict get $result frequency]
    }

    set points [list [list 0.0 $centre($band)]]
    set differential [expr {$centre($band) < $target ? 0.2 : -0.2}]
    for {set round 0} {$round < 4} {incr round} {
        set result [ring_frequency $word $band $common $differential $step]
        set cpu [expr {$cpu + [dict get $result cpu]}]
        lappend points [list $differential [dict get $result frequency]]
        set error [expr {[dict get $result frequency] / $target - 1.0}]
        if {abs($error) < 2e-4} { break }
        lassign [lindex $points end-1] v0 f0
        lassign [lindex $points end] v1 f1
        if {$f1 == $f0} {
            error "find_preset: the ring does not tune at band $band"
        }
        set differential [expr {$v1 + ($target - $f1) * ($v1 - $v0) / ($f1 - $f0)}]
        set differential [expr {max(-0.6, min(0.6, $differential))}]
    }
    lassign [lindex $points end] differential frequency
    puts "preset_error_ppm_w$word = [measure::ppm $frequency $target]"
    return [dict create band $band differential $differential common $common cpu $cpu]
}

# the first two feedback edges after the divider is released, with no
# reference, and the delay from ref_in to the PFD's reference input
proc first_feedback {word band common differential release step} {
    set name first_w$word
    set body [saved_body $name {v(xdut.fb_p) v(xdut.fb_n)} {v(xdut.fb_p)-v(xdut.fb_n)}]
    set cpu [simulate $name [dict create word $word band $band common $common differential $differential \
        release $release reference none stop [expr {$release + 3.0 * $tref}] step $step body $body]]
    set wave [measure::read_wrdata $name.txt fb]
    set edges [measure::crossings [dict get $wave time] [dict get $wave fb] 0.0 rise]
    set after {}
    foreach edge $edges {
        if {$edge > $release} { lappend after $edge }
    }
    set edges $after
    if {[llength $edges] < 2} {
        error "first_feedback: fewer than two feedback edges after the release at word $word"
    }

    set name reference_w$word
    set source 1e-9
    set body [saved_body $name {v(xdut.ref_p) v(xdut.ref_n)} {v(xdut.ref_p)-v(xdut.ref_n)}]
    set cpu [expr {$cpu + [simulate $name [dict create word $word band $band common $common differential $differential \
        release never reference $source stop 2e-9 step $step body $body]]}]
    set wave [measure::read_wrdata $name.txt ref]
    set crossing [measure::crossings [dict get $wave time] [dict get $wave ref] 0.0 rise]
    if {![llength $crossing]} {
        error "first_feedback: the reference never reached the PFD"
    }
    # the source crosses half its swing halfway up its 50 ps edge
    set delay [expr {[lindex $crossing 0] - $source - 25e-12}]
    return [dict create first [lindex $edges 0] second [lindex $edges 1] delay $delay cpu $cpu]
}

# A dc operating point of the CML latches often fails to converge, so every
# run is meant to start with uic from the node voltages at the end of one
# power-up of the whole IP, with hold set so that the control settles to vcm.
# Device-internal nodes cannot be given this way and start at zero, which
# still stops the first time point, so this start does not work yet.
# The control nodes, which the runs preset, are left out.
proc startup_state {word band step} {
    set name startup
    set stop 80e-9
    set body [list ".control" "run" "rusage time" "set filetype=ascii" "write $name.raw all" ".endc"]
    set cpu [simulate $name [dict create word $word band $band common 0 differential 0 release never reference none \
        startup 1 from [expr {$stop - 5 * $step}] stop $stop step $step body $body]]
    return [dict replace [write_state $name.raw] cpu $cpu]
}

proc write_state {raw} {
    set values [last_point $raw]

    # with no edge on either input the PFD keeps whatever state the power-up
    # left, so both flip-flops are set to their idle state
    foreach signal {up dn} {
        set p [dict get $values xdut.${signal}_p]
        set n [dict get $values xdut.${signal}_n]
        dict set values xdut.${signal}_p [expr {min($p, $n)}]
        dict set values xdut.${signal}_n [expr {max($p, $n)}]
    }

    set lines {}
    dict for {node value} $values {
        if {[string first # $node] >= 0 || [regexp {^xdut\.(vctl_|xpump\.xfilter\.)} $node]} { continue }
        lappend lines ".ic v($node)=$value"
    }
    if {[llength $lines] < 100} {
        error "write_state: only [llength $lines] nodes in $raw"
    }
    set file [open state.ic w]
    puts $file [join $lines \n]
    close $file
    set ring [expr {([dict get $values xdut.xring.r0_p] + [dict get $values xdut.xring.r0_n]) / 2.0}]
    return [dict create file [file normalize state.ic] vcm [dict get $values xdut.vcm] ring $ring]
}

# node voltages at the last point of an ascii rawfile
proc last_point {path} {
    set file [open $path]
    set text [read $file]
    close $file
    set head [string first "\nVariables:\n" $text]
    set split [string first "\nValues:\n" $text]
    if {![regexp {No. Variables: (\d+)} $text -> count] || $head < 0 || $split < $head} {
        error "last_point: $path is not an ascii rawfile"
    }
    set names [string range $text [expr {$head + 12}] [expr {$split - 1}]]
    set values [string range $text [expr {$split + 9}] end]
    set columns {}
    foreach line [split $names \n] {
        lappend columns [lindex $line 1]
    }
    set numbers [regexp -all -inline {\S+} $values]
    set width [expr {$count + 1}]
    if {[llength $numbers] < $width || [llength $numbers] % $width} {
        error "last_point: $path holds [llength $numbers] numbers, not whole points of $count variables"
    }
    set last [lrange $numbers end-[expr {$count - 1}] end]
    set result {}
    foreach column $columns value $last {
        if {[regexp {^v\((.*)\)$} $column -> node]} {
            if {![string is double -strict $value]} {
                error "last_point: $column reads '$value'"
            }
            dict set result $node $value
        }
    }
    return $result
}
