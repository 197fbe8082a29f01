# The caller gives the run folder, the corner's header and netlist, and the
# corner name. noise::measure writes and runs the noise decks there and
# returns the noise section of the parameter set (model/jitter.py).

namespace eval noise {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # ring point and kicks
    variable band 4
    variable common 1.2
    variable kicks 32
    variable charge 3e-15
    variable kick_width 10e-12
    variable kick_edge 2e-12
    variable spacing 3.618
    variable settle 3e-9
    variable recover 1.5
    variable steps 200
    variable ib_step 1e-6

    # held points of one stage over its cycle
    variable points 16

    # CML gates whose edge jitter reaches the PFD each reference cycle:
    # refbuf (two), the two PFD flip-flops, phase buffer, window flip-flop and
    # mux. The divider is retimed by the window chain, so it adds none.
    variable gates 7

    # band 4 at the centre of the control range, from the ring bench
    variable guesses {typical 1.42e9 slow 1.15e9 fast 1.77e9}
}

if {![llength [info procs ::debian_ngspice]]} {
    source [file join $noise::root benches simulator.tcl]
}

proc noise::decks {} {
    return {noise_isf noise_pump noise_bias noise_stage noise_edge}
}

proc noise::guess {corner} {
    variable guesses
    if {[dict exists $guesses $corner]} { return [dict get $guesses $corner] }
    return [dict get $guesses fast]
}

# kick centres, spread over the phase of the cycle by a spacing of a whole
# number of periods and a golden fraction
proc noise::kick_times {period} {
    variable kicks
    variable spacing
    variable settle
    set times {}
    for {set index 0} {$index < $kicks} {incr index} {
        lappend times [expr {$settle + 4 * $period + $index * $spacing * $period}]
    }
    return $times
}

proc noise::kick_source {times current} {
    variable kick_width
    variable kick_edge
    set points {0 0}
    foreach centre $times {
        set start [expr {$centre - $kick_width / 2.0 - $kick_edge}]
        lappend points $start 0 [expr {$start + $kick_edge}] $current \
            [expr {$start + $kick_edge + $kick_width}] $current [expr {$start + 2 * $kick_edge + $kick_width}] 0
    }
    return "pwl([join $points])"
}

proc noise::include_lines {title header netlist blocks} {
    variable root
    set lines [list "* serfrac noise: $title" ".include $header" ".include $netlist"]
    foreach block $blocks { lappend lines ".include [file join $root spice $block.spice]" }
    return $lines
}

# next-stage loads of the ring, as in the ring block testbench
proc noise::ring_loads {} {
    set lines {}
    set loads {}
    foreach net {ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n} { lappend loads $net 1 $net 2 }
    foreach net {tap0_p tap0_n} { lappend loads $net 1 $net 2 $net 3 }
    foreach {net index} $loads {
        lappend lines "xqload_${net}_$index vload $net efload_${net}_$index 0 npn13G2 Nx=1" \
            "rload_${net}_$index efload_${net}_$index 0 5k" "xcload_${net}_$index $net 0 cparasitic C=20f"
    }
    return $lines
}

# The ring alone with charge kicks across stage 0's outputs and a small step
# of ib at the end, which gives the frequency's sensitivity to the bias.
proc noise::isf_deck {folder header netlist corner {charge ""}} {
    variable band
    variable common
    variable steps
    variable ib_step
    variable kick_width
    variable kick_edge
    if {$charge eq ""} { set charge $noise::charge }
    set period [expr {1.0 / [guess $corner]}]
    set times [kick_times $period]
    set step_at [expr {[lindex $times end] + 3 * $period}]
    set stop [expr {$step_at + 5e-9 + 12 * $period}]
    set current [expr {$charge / ($kick_width + $kick_edge)}]

    set lines [include_lines "ring impulse sensitivity, band $band" $header $netlist ring]
    lappend lines {vavdd avdd 0 {vdd}} {vload vload 0 {vdd}}
    lappend lines "vbg vbg 0 1.04" "xrbg vbg bg_sense 0 rppd w=1e-6 l=80.7e-6 m=1 b=0" \
        "vbg_sense bg_sense 0 0" "fib vload ib vbg_sense 1"
    lappend lines "istep vload ib pwl(0 0 $step_at 0 [expr {$step_at + 1e-9}] $ib_step)"
    lappend lines "vcp ctl_p 0 $common" "vcn ctl_n 0 $common" "rcp ctl_p vctl_p 6k" "rcn ctl_n vctl_n 6k"
    foreach bit {0 1 2} {
        lappend lines "vband$bit band$bit 0 [expr {($band >> $bit) & 1 ? "{vdd}" : 0}]"
    }
    lappend lines "xring avdd 0 ib vctl_p vctl_n band0 band1 band2 ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n tap0_p tap0_n ring"
    lappend lines {*}[ring_loads]
    lappend lines "ikick xring.r0_n xring.r0_p [kick_source $times $current]"
    lappend lines {.ic v(xring.r0_p)={vdd-0.14} v(xring.r0_n)={vdd-0.18}}
    lappend lines ".option method=trap klu"
    set vectors {v(xring.r0_p) v(xring.r0_n) v(xring.r3_p) v(xring.r3_n) v(tap0_p) v(tap0_n)}
    lappend lines ".save $vectors v(ib) v(xring.capsel0) v(xring.capsel1) v(xring.capsel2)"
    lappend lines ".control" "tran 1p $stop 0 [expr {$period / $steps}]" "rusage time"
    lappend lines "wrdata noise_isf.txt $vectors"

    # bias before the kicks and the ib step
    foreach {name vector} {nbias_v v(ib) capsel0_v v(xring.capsel0) capsel1_v v(xring.capsel1) capsel2_v v(xring.capsel2)} {
        lappend lines "meas tran $name avg $vector from=[expr {[lindex $times 0] - 3 * $period}] to=[expr {[lindex $times 0] - $period}]"
    }
    lappend lines ".endc" ".end"
    write_file [file join $folder noise_isf.sp] [join $lines \n]\n
    return [dict create times $times step_at $step_at stop $stop charge $charge period $period]
}

# The pump, cmfb and filter with their control lines shorted to ac ground
# through 1 F. The current in each short is the noise current that the
# filter sees. 100 ohm to the common mode holds the dc point with a branch
# on (2.5 mV per 25 uA); its noise is taken out again.
proc noise::pump_deck {folder header netlist} {
    variable common
    set vdd [supply $header]
    set lines [include_lines "pump and filter output noise" $header $netlist pump_filter]
    lappend lines {vavdd avdd 0 {vdd}} "ipump avdd ib_pump 50u"
    lappend lines "vcm vcm_source 0 $common" "rcm vcm_source vcm 200"
    foreach name {up_p up_n dn_p dn_n} {
        lappend lines "v$name $name 0 dc [pump_level $name idle $vdd][expr {$name eq "up_p" ? " ac 1" : ""}]"
    }
    lappend lines "vfast fast 0 0" "vhold hold 0 0"
    lappend lines "xdut avdd 0 ib_pump vcm up_p up_n dn_p dn_n fast hold vctl_p vctl_n pump_filter"
    foreach side {p n} {
        lappend lines "vshort_$side vctl_$side short_$side 0" "cshort_$side short_$side 0 1" \
            "rtie_$side vctl_$side vcm_source 100"
    }
    lappend lines "hsense_p sense_p 0 vshort_p 1" "hsense sense sense_p vshort_n -1"

    # without a start on the reference diode the operating point at fast
    # stopped on a NaN in an HBT's thermal node
    lappend lines ".nodeset v(ib_pump)=0.75"
    lappend lines ".control" "set filetype=ascii"
    set run 0
    foreach state {idle reset up} {
        foreach name {up_p up_n dn_p dn_n} {
            lappend lines "alter v$name dc=[pump_level $name $state $vdd]"
        }
        lappend lines "op" "echo vctl_${state}_v = \$&v(vctl_p) \$&v(vctl_n)"
        lappend lines "noise v(sense) vup_p dec 5 1e3 1e9 1"
        incr run
        lappend lines "setplot noise[expr {2 * $run - 1}]" "write noise_pump_$state.raw"
    }
    lappend lines "rusage time" ".endc" ".end"
    write_file [file join $folder noise_pump.sp] [join $lines \n]\n
}

# PFD outputs at the pump: high at avdd, low 0.3 V below
proc noise::pump_level {name state vdd} {
    set on [switch -- $state {
        idle { expr 0 }
        reset { expr 1 }
        up { expr {[string match up_* $name]} }
    }]
    set high [expr {[string match *_p $name] ? $on : !$on}]
    return [expr {$high ? $vdd : $vdd - 0.3}]
}

# The bias block into the ring's reference. The noise at the reference,
# referred to a current source beside ib, is the ib noise that the ring's
# tails follow.
proc noise::bias_deck {folder header netlist} {
    set lines [include_lines "bias current noise into the ring" $header $netlist {bias ring}]
    lappend lines {vavdd avdd 0 {vdd}} {ven en 0 {vdd}}
    lappend lines "xbias avdd 0 en ib_ring ib_sel ib_div ib_acc ib_pfd ib_pump ib_out ib_div16 ib_c2c ib_ref ib_shift vcm bias"
    lappend lines "vload load 0 0.7"
    foreach name {sel div acc pfd pump out div16 c2c ref shift} {
        lappend lines "vout_$name ib_$name load 0"
    }
    lappend lines "vring ib_ring nbias 0" "xreference nbias 0 ring_bias" "iprobe 0 nbias dc 0 ac 1"
    lappend lines "rvcm vcm 0 1g"
    lappend lines ".control" "op" "let ib_ring_a = i(vring)" "echo ib_ring_a = \$&ib_ring_a"
    lappend lines "noise v(nbias) iprobe dec 5 1e3 1e9" "wrdata noise_bias.txt noise1.inoise_spectrum"
    lappend lines "rusage time" ".endc" ".end"
    write_file [file join $folder noise_bias.sp] [join $lines \n]\n
}

# One ring stage held at the terminal voltages of each point of its cycle
# (values: list of in_p in_n out_p out_n), its outputs shorted by sources
# whose currents give the differential noise current (i_p - i_n) / 2.
proc noise::stage_deck {folder header netlist held values} {
    set lines [include_lines "ring stage held over its cycle" $header $netlist {}]
    lappend lines {vavdd avdd 0 {vdd}}
    lassign [lindex $values 0] in_p in_n out_p out_n
    lappend lines "vin_p in_p 0 dc $in_p ac 1" "vin_n in_n 0 $in_n" "vout_p out_p 0 $out_p" "vout_n out_n 0 $out_n"
    foreach name {vctl_p vctl_n nbias capsel0 capsel1 capsel2} {
        lappend lines "v$name $name 0 [dict get $held $name]"
    }
    lappend lines "xstage in_p in_n out_p out_n vctl_p vctl_n nbias capsel0 capsel1 capsel2 avdd 0 ring_stage"
    lappend lines "hsense_p sense_p 0 vout_p 0.5" "hsense sense sense_p vout_n -0.5"
    lappend lines ".control"
    set run 0
    foreach point $values {
        foreach name {in_p in_n out_p out_n} value $point {
            lappend lines "alter v$name dc=$value"
        }
        lappend lines "noise v(sense) vin_p dec 5 1e3 1e10"
        incr run
        lappend lines "wrdata noise_stage_$run.txt noise[expr {2 * $run - 1}].onoise_spectrum"
    }
    lappend lines "rusage time" ".endc" ".end"
    write_file [file join $folder noise_stage.sp] [join $lines \n]\n
}

# A tap buffer held at its input crossing, loaded like tap0; its output
# noise voltage over its edge slope is the edge jitter of one CML gate.
proc noise::edge_deck {folder header netlist held crossing} {
    set lines [include_lines "CML gate edge noise" $header $netlist {}]
    lappend lines {vavdd avdd 0 {vdd}} {vload vload 0 {vdd}}
    lappend lines "vin_p in_p 0 dc $crossing ac 1" "vin_n in_n 0 $crossing" "vnbias nbias 0 [dict get $held nbias]"
    lappend lines "xbuffer in_p in_n tap0_p tap0_n nbias avdd 0 ring_buffer"
    foreach line [ring_loads] {
        if {[string match *tap0_* $line]} { lappend lines $line }
    }
    lappend lines ".control" "noise v(tap0_p,tap0_n) vin_p dec 10 1e4 1e11" "print noise2.onoise_total"
    lappend lines "rusage time" ".endc" ".end"
    write_file [file join $folder noise_edge.sp] [join $lines \n]\n
}

proc noise::supply {header} {
    if {![regexp {(?m)^\.param\s+vdd\s*=\s*(\S+)} [read_file $header] -> vdd] || ![string is double -strict $vdd]} {
        error "noise: no vdd in $header"
    }
    return $vdd
}

proc noise::write_file {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

proc noise::read_file {path} {
    if {![file readable $path]} {
        error "noise: cannot read $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# Runs each deck (name to path) on Debian's ngspice, at most width at once,
# and returns each one's CPU time from the shell's times.
proc noise::run {folder decks {width 2}} {
    set ngspice [debian_ngspice]
    set waiting [dict keys $decks]
    set ::noise::running 0
    set ::noise::finished {}
    set results {}
    while {[llength $waiting] || $::noise::running} {
        while {[llength $waiting] && $::noise::running < $width} {
            set waiting [lassign $waiting name]
            set script "cd '$folder' && '$ngspice' -b '[dict get $decks $name]'; status=\$?; times; exit \$status"
            set pipe [open |[list sh -c $script 2>@1] r]
            fconfigure $pipe -blocking 0
            set log [open [file join $folder $name.log] w]
            fileevent $pipe readable [list noise::collect $pipe $log $name]
            incr ::noise::running
        }
        vwait ::noise::running
        foreach {name status} $::noise::finished {
            set text [read_file [file join $folder $name.log]]
            if {$status ne ""} {
                error "noise: $name failed: $status (see [file join $folder $name.log])"
            }
            check_log $name $text
            dict set results $name [cpu_time $name $text]
        }
        set ::noise::finished {}
    }
    return $results
}

proc noise::collect {pipe log name} {
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} { return }
    fconfigure $pipe -blocking 1
    set status ""
    if {[catch {close $pipe} message]} { set status $message }
    close $log
    lappend ::noise::finished $name $status
    incr ::noise::running -1
}

proc noise::check_log {name text} {
    foreach pattern {{(?m)^\s*Error\y} {Timestep too small} {simulation\(s\) aborted} {(?m)^Fatal} {no convergence}} {
        if {[regexp -nocase $pattern $text]} {
            error "noise: ngspice reported a fault in $name ($pattern)"
        }
    }
}

# user and system time of the job and its children, the last line of times
proc noise::cpu_time {name text} {
    set lines [split [string trim $text] \n]
    if {![regexp {^(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s$} [lindex $lines end] -> user_m user_s system_m system_s]} {
        error "noise: no CPU time at the end of the log of $name"
    }
    return [expr {60 * $user_m + $user_s + 60 * $system_m + $system_s}]
}

# wrdata columns: time (or frequency) and one value for each vector
proc noise::read_columns {path count} {
    set text [read_file $path]
    set rows {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} { continue }
        if {[llength $fields] != 2 * $count} {
            error "noise: $path has a row of [llength $fields] fields, expected [expr {2 * $count}]"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
                error "noise: $path holds '$field', not a number"
            }
        }
        set row [list [lindex $fields 0]]
        for {set index 1} {$index < 2 * $count} {incr index 2} { lappend row [lindex $fields $index] }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "noise: $path holds fewer than two rows"
    }
    return $rows
}

# spectral density (V or A per root hertz) from wrdata, squared
proc noise::read_spectrum {path} {
    set frequency {}
    set density {}
    foreach row [read_columns $path 1] {
        lassign $row f value
        if {$f <= 0 || $value < 0} {
            error "noise: $path has a point at $f Hz of $value"
        }
        lappend frequency $f
        lappend density [expr {$value * $value}]
    }
    return [list $frequency $density]
}

# an ngspice ascii raw file of real vectors, as name to list of values
proc noise::read_ascii_raw {path} {
    set lines [split [read_file $path] \n]
    set count -1
    set points -1
    set names {}
    set index 0
    set total [llength $lines]
    while {$index < $total} {
        set line [lindex $lines $index]
        incr index
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> count]} { continue }
        if {[regexp {^No\. Points:\s*(\d+)} $line -> points]} { continue }
        if {[regexp {^Flags:\s*(.*)$} $line -> flags] && [string trim $flags] ne "real"} {
            error "noise: $path is not real data"
        }
        if {$line eq "Variables:"} {
            for {set number 0} {$number < $count} {incr number} {
                if {![regexp {^\s+(\d+)\s+(\S+)\s+\S+} [lindex $lines $index] -> position name] || $position != $number} {
                    error "noise: $path has a garbled variable list"
                }
                lappend names $name
                incr index
            }
        }
        if {$line eq "Values:"} { break }
    }
    if {$count < 1 || $points < 1 || [llength $names] != $count} {
        error "noise: $path is not an ascii raw file"
    }
    set values {}
    while {$index < $total} {
        foreach field [regexp -all -inline {\S+} [lindex $lines $index]] { lappend values $field }
        incr index
    }
    if {[llength $values] != ($count + 1) * $points} {
        error "noise: $path holds [llength $values] fields, not $points points of $count vectors"
    }
    # ngspice repeats the names of some parts of a device's noise; the first
    # of each name is kept
    set result {}
    set keep {}
    foreach name $names {
        lappend keep [expr {![dict exists $result $name]}]
        dict set result $name {}
    }
    for {set point 0} {$point < $points} {incr point} {
        set base [expr {$point * ($count + 1)}]
        if {[lindex $values $base] != $point} {
            error "noise: $path point $point is out of order"
        }
        foreach name $names first $keep field [lrange $values [expr {$base + 1}] [expr {$base + $count}]] {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]} {
                error "noise: $path holds '$field' in $name"
            }
            if {$first} { dict lappend result $name $field }
        }
    }
    return $result
}

# Squared spectrum of the pump deck's output split into the filter
# resistors' part and the rest; the bench's own resistors (the dc ties and
# the common-mode source) are left out.
proc noise::pump_split {vectors} {
    foreach name {frequency onoise_spectrum} {
        if {![dict exists $vectors $name]} {
            error "noise: the pump spectrum has no $name"
        }
    }
    set frequency [dict get $vectors frequency]
    set total [lmap value [dict get $vectors onoise_spectrum] {expr {$value * $value}}]
    set filter [lmap value $total {expr 0.0}]
    set bench $filter
    set resistors 0
    set ties 0
    dict for {name values} $vectors {
        if {[regexp {^onoise_n\.(?:[^.]+\.)*xfilter\.xr[ab]_[pn]\.nr1$} $name]} {
            incr resistors
            set filter [lmap sum $filter value $values {expr {$sum + $value * $value}}]
        } elseif {$name in {onoise_rtie_p onoise_rtie_n onoise_rcm}} {
            incr ties
            set bench [lmap sum $bench value $values {expr {$sum + $value * $value}}]
        }
    }
    if {$resistors != 4 || $ties != 3} {
        error "noise: the pump spectrum names $resistors filter resistors and $ties bench resistors, not 4 and 3"
    }
    set pump [lmap sum $total part $filter other $bench {expr {max($sum - $part - $other, 0.0)}}]
    return [dict create frequency $frequency pump $pump filter $filter]
}

# zero crossings of a sampled signal, with the slope at each
proc noise::crossings {time values direction} {
    if {[llength $time] != [llength $values]} {
        error "noise: [llength $time] times against [llength $values] values"
    }
    if {$direction ni {rise fall}} {
        error "noise: direction must be rise or fall, not '$direction'"
    }
    set edges {}
    set slopes {}
    set t0 [lindex $time 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $time 1 end] v1 [lrange $values 1 end] {
        if {$direction eq "rise" ? ($v0 < 0 && $v1 >= 0) : ($v0 > 0 && $v1 <= 0)} {
            lappend edges [expr {$t0 - $v0 * ($t1 - $t0) / ($v1 - $v0)}]
            lappend slopes [expr {($v1 - $v0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return [list $edges $slopes]
}

# Segments between kicks: from the given start to the first kick, then from
# recover periods after each kick to the next, the last one up to the end.
proc noise::segments {kicks period start end} {
    variable recover
    variable kick_width
    variable kick_edge
    set margin [expr {$kick_width / 2.0 + $kick_edge}]
    set bounds [list $start]
    foreach kick $kicks {
        lappend bounds [expr {$kick - $margin}] [expr {$kick + $recover * $period}]
    }
    lappend bounds $end
    set result {}
    foreach {from to} $bounds {
        if {$to <= $from} {
            error "noise: kicks closer than the recovery time"
        }
        lappend result [list $from $to]
    }
    return $result
}

# Common period and one offset for each segment and edge series, by least
# squares on the edges inside the segments; each kick's shift is the step of
# the offset across it, averaged over the series (positive is a delay).
proc noise::fit_kicks {series kicks period start end} {
    set segments [segments $kicks $period $start $end]
    set sxy 0.0
    set sxx 0.0
    set groups {}
    foreach edges $series {
        set row {}
        foreach segment $segments {
            lassign $segment from to
            set points {}
            set index 0
            foreach edge $edges {
                if {$edge >= $from && $edge < $to} { lappend points $index $edge }
                incr index
            }
            if {![llength $points]} {
                error "noise: no edge between [format %.4g $from] and [format %.4g $to] s"
            }
            set count [expr {[llength $points] / 2}]
            set mean_k 0.0
            set mean_t 0.0
            foreach {k t} $points {
                set mean_k [expr {$mean_k + $k / double($count)}]
                set mean_t [expr {$mean_t + $t / double($count)}]
            }
            foreach {k t} $points {
                set sxy [expr {$sxy + ($k - $mean_k) * ($t - $mean_t)}]
                set sxx [expr {$sxx + ($k - $mean_k) ** 2}]
            }
            lappend row [list $mean_k $mean_t $points]
        }
        lappend groups $row
    }
    if {$sxx <= 0} {
        error "noise: no segment holds two edges of one series"
    }
    set fitted [expr {$sxy / $sxx}]
    if {abs($fitted / $period - 1) > 0.3} {
        error "noise: fitted period [format %.4g $fitted] s is far from the expected [format %.4g $period] s"
    }

    set shifts [lrepeat [llength $kicks] 0.0]
    set squares 0.0
    set count 0
    foreach row $groups {
        set offsets {}
        foreach group $row {
            lassign $group mean_k mean_t points
            set offset [expr {$mean_t - $fitted * $mean_k}]
            lappend offsets $offset
            foreach {k t} $points {
                set squares [expr {$squares + ($t - $offset - $fitted * $k) ** 2}]
                incr count
            }
        }
        set index 0
        foreach before [lrange $offsets 0 end-1] after [lrange $offsets 1 end] {
            lset shifts $index [expr {[lindex $shifts $index] + ($after - $before) / [llength $series]}]
            incr index
        }
    }
    return [dict create period $fitted shifts $shifts residual [expr {sqrt($squares / $count)}]]
}

# phase of each kick after the last rising edge before it, in cycles
proc noise::kick_phases {rise kicks period} {
    variable kick_width
    variable kick_edge
    set phases {}
    foreach kick $kicks {
        set last ""
        foreach edge $rise {
            if {$edge >= $kick - $kick_width / 2.0 - $kick_edge} { break }
            set last $edge
        }
        if {$last eq "" || $kick - $last > 1.2 * $period} {
            error "noise: no rising edge in the period before the kick at [format %.4g $kick] s"
        }
        set phase [expr {($kick - $last) / $period}]
        lappend phases [expr {$phase - floor($phase)}]
    }
    return $phases
}

# linear interpolation in a sorted time list
proc noise::value_at {time values at} {
    set low 0
    set high [expr {[llength $time] - 1}]
    if {$at < [lindex $time $low] || $at > [lindex $time $high]} {
        error "noise: [format %.4g $at] s lies outside the waveform"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $time $middle] <= $at} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $time $low]
    set t1 [lindex $time $high]
    set v0 [lindex $values $low]
    if {$t1 == $t0} { return $v0 }
    return [expr {$v0 + ([lindex $values $high] - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

# Ring waveform analysis: impulse sensitivity, the held points of stage 0,
# the crossing level and the tap's slope, and the ib sensitivity.
proc noise::isf_analysis {path plan held} {
    variable points
    variable settle
    variable ib_step
    set rows [read_columns $path 6]
    foreach name {time r0_p r0_n r3_p r3_n tap_p tap_n} { set column($name) {} }
    foreach row $rows {
        foreach name {time r0_p r0_n r3_p r3_n tap_p tap_n} value $row { lappend column($name) $value }
    }
    set ring [lmap p $column(r0_p) n $column(r0_n) {expr {$p - $n}}]
    set tap [lmap p $column(tap_p) n $column(tap_n) {expr {$p - $n}}]
    lassign [crossings $column(time) $ring rise] rise
    lassign [crossings $column(time) $ring fall] fall

    set kicks [dict get $plan times]
    set guess [dict get $plan period]
    set step_at [dict get $plan step_at]
    set fit [fit_kicks [list $rise $fall] $kicks $guess [expr {$settle + $guess}] $step_at]
    set period [dict get $fit period]
    set phases [kick_phases $rise $kicks $period]
    set charge [dict get $plan charge]
    set sensitivity [lmap shift [dict get $fit shifts] {expr {$shift / $charge}}]
    set order [lsort -real -indices $phases]

    # stage 0 over one whole period before the first kick
    set first [lindex $kicks 0]
    set start ""
    foreach edge $rise {
        if {$edge > $settle + $guess && $edge + 1.05 * $period < $first} { set start $edge }
    }
    if {$start eq ""} {
        error "noise: no whole period before the first kick"
    }
    set values {}
    for {set index 0} {$index < $points} {incr index} {
        set at [expr {$start + $index * $period / $points}]
        set point {}
        foreach name {r3_n r3_p r0_p r0_n} {
            lappend point [value_at $column(time) $column($name) $at]
        }
        lappend values $point
    }
    set crossing [expr {([value_at $column(time) $column(r0_p) $start] + [value_at $column(time) $column(r0_n) $start]) / 2.0}]
    lassign [crossings $column(time) $tap rise] tap_edges tap_slopes
    set slopes {}
    foreach edge $tap_edges slope $tap_slopes {
        if {$edge > $settle + $guess && $edge < $first} { lappend slopes $slope }
    }
    if {![llength $slopes]} {
        error "noise: no tap edge before the first kick"
    }

    # ib step at the end
    set late {}
    set index 0
    foreach edge $rise {
        if {$edge > $step_at + 5e-9} { lappend late $index $edge }
        incr index
    }
    if {[llength $late] < 8} {
        error "noise: fewer than four edges after the ib step"
    }
    set count [expr {[llength $late] / 2}]
    set mean_k 0.0
    set mean_t 0.0
    foreach {k t} $late {
        set mean_k [expr {$mean_k + $k / double($count)}]
        set mean_t [expr {$mean_t + $t / double($count)}]
    }
    set sxy 0.0
    set sxx 0.0
    foreach {k t} $late {
        set sxy [expr {$sxy + ($k - $mean_k) * ($t - $mean_t)}]
        set sxx [expr {$sxx + ($k - $mean_k) ** 2}]
    }
    set stepped [expr {$sxy / $sxx}]

    return [dict create \
        frequency_hz [expr {1.0 / $period}] \
        phase [lmap index $order {lindex $phases $index}] \
        delay_s_per_c [lmap index $order {lindex $sensitivity $index}] \
        shift_s [lmap index $order {lindex [dict get $fit shifts] $index}] \
        residual_s [dict get $fit residual] \
        points $values \
        crossing_v $crossing \
        tap_slope_v_per_s [expr {[tcl::mathop::+ {*}$slopes] / [llength $slopes]}] \
        df_dib_hz_per_a [expr {(1.0 / $stepped - 1.0 / $period) / $ib_step}]]
}

# stage 0's terminals and bias from the ring deck's last values
proc noise::held_bias {text} {
    variable common
    set held [dict create vctl_p $common vctl_n $common]
    foreach {name key} {nbias_v nbias capsel0_v capsel0 capsel1_v capsel1 capsel2_v capsel2} {
        if {![regexp "(?m)^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
            error "noise: no $name in the ring deck's log"
        }
        dict set held $key $value
    }
    return $held
}

proc noise::edge_total {text} {
    if {![regexp {(?m)^(?:noise\d+\.)?onoise_total\s*=\s*(\S+)} $text -> value] || ![string is double -strict $value] || $value <= 0} {
        error "noise: no output noise total in the edge deck's log"
    }
    return $value
}

proc noise::bias_current {text} {
    if {![regexp {(?m)^ib_ring_a\s*=\s*(\S+)} $text -> value] || ![string is double -strict $value]} {
        error "noise: no ring bias current in the bias deck's log"
    }
    if {abs($value) < 10e-6} {
        error "noise: the bias block delivers [format %.3g $value] A to the ring, it did not start"
    }
    return [expr {abs($value)}]
}

proc noise::measure {folder header netlist corner {width 2}} {
    variable band
    variable gates
    variable points
    set folder [file normalize $folder]
    set plan [isf_deck $folder $header $netlist $corner]
    pump_deck $folder $header $netlist
    bias_deck $folder $header $netlist
    set times [run $folder {noise_isf noise_isf.sp noise_pump noise_pump.sp noise_bias noise_bias.sp} $width]

    set held [held_bias [read_file [file join $folder noise_isf.log]]]
    set ring [isf_analysis [file join $folder noise_isf.txt] $plan $held]
    stage_deck $folder $header $netlist $held [dict get $ring points]
    edge_deck $folder $header $netlist $held [dict get $ring crossing_v]
    set times [dict merge $times [run $folder {noise_stage noise_stage.sp noise_edge noise_edge.sp} $width]]

    # stage points
    set spectra {}
    for {set index 1} {$index <= $points} {incr index} {
        lassign [read_spectrum [file join $folder noise_stage_$index.txt]] frequency density
        if {$index == 1} { set stage_frequency $frequency }
        if {$frequency ne $stage_frequency} {
            error "noise: stage point $index has other frequencies"
        }
        lappend spectra $density
    }

    # pump states
    set pump {}
    foreach state {idle reset up} {
        set split [pump_split [read_ascii_raw [file join $folder noise_pump_$state.raw]]]
        if {$state eq "idle"} {
            set pump_frequency [dict get $split frequency]
            set filter [dict get $split filter]
        } elseif {[dict get $split frequency] ne $pump_frequency} {
            error "noise: pump state $state has other frequencies"
        }
        dict set pump $state [dict get $split pump]
    }

    lassign [read_spectrum [file join $folder noise_bias.txt]] bias_frequency bias_density
    set bias_a [bias_current [read_file [file join $folder noise_bias.log]]]
    set edge_v [edge_total [read_file [file join $folder noise_edge.log]]]

    set isf [dict create band $band control_v 0.0 frequency_hz [dict get $ring frequency_hz] \
        charge_c [dict get $plan charge] phase [dict get $ring phase] \
        delay_s_per_c [dict get $ring delay_s_per_c] residual_s [dict get $ring residual_s]]
    set edge_s [expr {$edge_v / [dict get $ring tap_slope_v_per_s]}]
    set figures [figures $isf $bias_a [dict get $ring df_dib_hz_per_a] $edge_s $times]
    return [dict create \
        isf $isf \
        ring [dict create stages 4 phase [phase_grid $points] frequency_hz $stage_frequency current_a2_hz $spectra] \
        bias [dict create frequency_hz $bias_frequency current_a2_hz $bias_density current_a $bias_a \
            df_dib_hz_per_a [dict get $ring df_dib_hz_per_a]] \
        pump [dict create frequency_hz $pump_frequency idle_a2_hz [dict get $pump idle] \
            reset_a2_hz [dict get $pump reset] up_a2_hz [dict get $pump up]] \
        filter [dict create frequency_hz $pump_frequency current_a2_hz $filter] \
        edge [dict create noise_v $edge_v slope_v_per_s [dict get $ring tap_slope_v_per_s] jitter_s $edge_s gates $gates] \
        figures $figures \
        source "noise decks noise_isf, noise_stage, noise_pump, noise_bias and noise_edge, $corner, schematic, ngspice-44.2"]
}

# figures that the bench prints beside the model's, with each deck's CPU time
proc noise::figures {isf bias_a sensitivity edge_s times} {
    set delays [dict get $isf delay_s_per_c]
    set figures [dict create \
        noise_isf_kicks [llength $delays] \
        noise_ring_ghz [format %.4f [expr {[dict get $isf frequency_hz] / 1e9}]] \
        noise_isf_delay_ps_per_fc [format %.4f [expr {[tcl::mathfunc::max {*}$delays] * 1e-3}]] \
        noise_isf_advance_ps_per_fc [format %.4f [expr {-[tcl::mathfunc::min {*}$delays] * 1e-3}]] \
        noise_isf_residual_ps [format %.4f [expr {[dict get $isf residual_s] * 1e12}]] \
        noise_ring_bias_ua [format %.3f [expr {$bias_a * 1e6}]] \
        noise_df_dib_mhz_per_ua [format %.4f [expr {$sensitivity * 1e-12}]] \
        noise_gate_jitter_fs [format %.1f [expr {$edge_s * 1e15}]]]
    set total 0.0
    dict for {name seconds} $times {
        dict set figures cpu_s_$name [format %.1f $seconds]
        set total [expr {$total + $seconds}]
    }
    dict set figures cpu_s_noise [format %.1f $total]
    return $figures
}

proc noise::phase_grid {count} {
    set phases {}
    for {set index 0} {$index < $count} {incr index} { lappend phases [expr {$index / double($count)}] }
    return $phases
}

# The noise section (without figures and source) as JSON; the model bench
# writes it as it stands, since a Tcl list of two numbers cannot be told from
# a dict.
proc noise::json {section} {
    set parts {}
    dict for {key value} $section {
        switch -- $key {
            figures {}
            isf - ring - bias - pump - filter - edge {
                set inner {}
                dict for {name item} $value {
                    lappend inner "\"$name\": [json_value $item]"
                }
                lappend parts "\"$key\": {[join $inner {, }]}"
            }
            default { lappend parts "\"$key\": [json_value $value]" }
        }
    }
    return "{[join $parts {, }]}"
}

proc noise::json_value {value} {
    if {[string is double -strict $value]} {
        if {[string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "noise: '$value' has no JSON form"
        }
        return [expr {double($value)}]
    }
    if {[llength $value] > 1 || ([llength $value] == 1 && [llength [lindex $value 0]] > 1)} {
        set items [lmap item $value {json_value $item}]
        if {[string is double -strict [lindex $value 0]]} { return "\[[join $items {, }]\]" }
        if {[llength [lindex $value 0]] > 1} { return "\[[join $items {, }]\]" }
    }
    return "\"[string map {\\ \\\\ \" \\\"} $value]\""
}
