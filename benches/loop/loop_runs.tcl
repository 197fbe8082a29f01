# The caller sets root, folder, blocks, vdd, dvdd, tref and ngspice.

# Every run starts from the dc state with run low, with the preset control on
# the filter capacitors and an offset on one ring node, which starts the
# oscillator from its balanced point. ngspice finds no operating point of the
# whole IP from its own first guess, nor reliably from nodesets of the exact
# solution, so a dc sweep of avdd from 0.5 V reaches the dc state first. From
# 0 V the class AB cmfb's fast mismatch samples stopped near 0.47 V on an HBT
# of the PFD bias in the pump bench, and the behavioural settling run's sweep
# at fast found no point. While ngspice solves the run's operating point,
# every other node of the IP is held by .ic at the sweep's last point,
# latches included, which is a start that the design review does not yet
# accept. A sweep deck leaves out the initial conditions, which a dc sweep
# would ignore.
proc deck_text {name options} {
    global root env blocks dvdd tref
    set lines [list "* serfrac loop: $name" ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
    foreach block $blocks { lappend lines ".include $root/spice/$block.spice" }
    lappend lines {vavdd avdd 0 {vdd}} {vdvdd dvdd 0 {dvdd}}
    set ports [top_ports]
    lappend lines "xdut [lmap port $ports {expr {$port eq "vss" ? 0 : $port}}] serfrac"

    # loads at the ports
    lappend lines "cclk_p clk_p 0 150f" "cclk_n clk_n 0 150f" "cclk_logic clk_logic 0 10f" "cring_div16 ring_div16 0 10f"

    # logic inputs, held as the logic holds them in the run
    set word [dict get $options word]
    set band [dict get $options band]
    set k [expr {$word % 8}]
    foreach bit {0 1 2} {
        lappend lines "vband$bit band$bit 0 [band_source $options $bit]"
        lappend lines "vk$bit k$bit 0 [expr {($k >> $bit) & 1 ? $dvdd : 0}]"
    }
    set hold [expr {[dict exists $options hold] && [dict get $options hold] ? $dvdd : 0}]
    lappend lines "vn5 n5 0 [expr {$word == 40 ? $dvdd : 0}]" "vhold hold 0 $hold" "vfast fast 0 0"
    lappend lines "vbias_en bias_en 0 $dvdd" "vreset_n reset_n 0 $dvdd"
    if {"load" in $ports} { lappend lines "vload load 0 0" }
    set release [dict get $options release]
    if {$release eq "never"} {
        lappend lines "vrun run 0 0"
    } else {
        lappend lines "vrun run 0 pwl(0 0 $release 0 [expr {$release + 50e-12}] $dvdd)"
    }
    lappend lines "vref ref_source 0 pwl([reference_points $options])" "rref ref_source ref_in 50"

    # preset control and the ring's start
    set sweep [expr {[dict exists $options sweep] && [dict get $options sweep]}]
    set conditions [preset_conditions $options]
    if {!$sweep && [dict size $conditions]} {
        set ic ".ic"
        dict for {node value} $conditions { append ic " v($node)=$value" }
        lappend lines $ic
    }

    # The sweep converges with the sparse solver. KLU reaches the held
    # operating point in about half the sparse solver's time, and runs the
    # transient in about 0.7 times its CPU time. Plain Newton iteration never
    # reaches it, so noopiter goes straight to gmin stepping.
    if {$sweep} {
        lappend lines ".option method=trap sparse"
    } else {
        lappend lines ".include [start_file $name]" ".option method=gear klu noopiter"
    }
    lappend lines {*}[dict get $options body]
    lappend lines ".end"
    return [join $lines \n]\n
}

proc band_source {options bit} {
    global dvdd
    return [expr {([dict get $options band] >> $bit) & 1 ? $dvdd : 0}]
}

# ports of the top level, from its subcircuit line
proc top_ports {} {
    global root
    set file [open $root/spice/serfrac.spice]
    set text [read $file]
    close $file
    if {![regexp -nocase {(?n)^\.subckt\s+serfrac\s+([^\n]*(?:\n\+[^\n]*)*)} $text -> ports]} {
        error "top_ports: no .subckt serfrac in spice/serfrac.spice"
    }
    set ports [regexp -all -inline {\S+} [string map {\n+ " "} $ports]]
    foreach port {avdd dvdd vss ref_in run hold k0 n5} {
        if {$port ni $ports} {
            error "top_ports: serfrac has no port $port"
        }
    }
    return $ports
}

# pwl points of the reference source: one early pulse while run is low, which
# times the reference path, the lead-in pulses, then a train from the first
# edge to the stop
proc reference_points {options} {
    global dvdd tref
    set edge 50e-12
    set high [expr {$tref / 2 - $edge}]
    set points {0 0}
    set pulses {}
    if {[dict exists $options early]} { lappend pulses [dict get $options early] }
    if {[dict exists $options lead_in]} { lappend pulses {*}[dict get $options lead_in] }
    if {[dict exists $options first]} {
        set stop [dict get $options stop]
        for {set start [dict get $options first]} {$start < $stop} {set start [expr {$start + $tref}]} {
            lappend pulses $start
        }
    }
    foreach start $pulses {
        lappend points $start 0 [expr {$start + $edge}] $dvdd [expr {$start + $edge + $high}] $dvdd \
            [expr {$start + 2 * $edge + $high}] 0
    }
    return [join $points]
}

proc transient_body {name options saves vectors} {
    set stop [dict get $options stop]
    set step [dict get $options step]
    return [list ".save [join $saves]" ".control" "tran 1p $stop 0 $step" "rusage time" "wrdata $name.txt [join $vectors]" ".endc"]
}

# The run's deck, and the sweep deck that seeds its operating point. Every
# run of one word and band starts from the same dc state with run low, so
# they share one sweep, whose inputs are held at their values at time zero.
# The sweep holds hold high, as the logic does until it releases the loop,
# because with hold low the sweeps at slow and fast met supplies where no
# step converged and each fallback to gmin stepping took minutes; the run
# itself starts with hold low.
proc write_deck {name options} {
    global folder
    set file [open $folder/$name.sp w]
    puts -nonewline $file [deck_text $name $options]
    close $file
    set sweep sweep_w[dict get $options word]_b[dict get $options band]
    set ::sweep_of($name) $sweep
    if {![file exists $folder/$sweep.sp]} {
        set static [dict create word [dict get $options word] band [dict get $options band] hold 1 release never \
            sweep 1 body [sweep_body $sweep]]
        set file [open $folder/$sweep.sp w]
        puts -nonewline $file [deck_text $sweep $static]
        close $file
    }
    set ::held($name) [dict keys [preset_conditions $options]]
}

proc sweep_body {name} {
    global vdd
    return [list ".control" "dc vavdd 0.5 $vdd [measure::sweep_step $vdd]" "rusage time" "write $name.raw" ".endc"]
}

proc start_file {name} {
    return ${name}_start.inc
}

# the run's own initial conditions, node to value: the preset control on
# both sides of the filter and the ring's start
proc preset_conditions {options} {
    if {![dict exists $options common]} { return {} }
    set common [dict get $options common]
    set differential [dict get $options differential]
    set conditions {}
    foreach side {p n} value [list [expr {$common + $differential / 2.0}] [expr {$common - $differential / 2.0}]] {
        foreach node [list xdut.vctl_$side xdut.xpump.xfilter.c1_$side xdut.xpump.xfilter.mid_$side] {
            dict set conditions $node $value
        }
    }
    dict set conditions xdut.xring.r0_p [expr {[dict get $options ring] + 0.02}]
    return $conditions
}

# initial conditions from the sweep's last point on every node of the IP but
# the pump's and the filter's, which the operating point solves around the
# preset, those that follow hold, and those that the run sets itself; nodes
# inside device models take none
#
# ngspice clears the row of each node held by .ic on every Newton iteration
# of the operating point, with a search over every node of the circuit, so
# its time grows with the number of held nodes. The HBTs' substrate nodes and
# the resistors' thermal nodes are therefore left free. The HBTs' temperature
# nodes are held, the pump's too, because with the pump's free dynamic gmin
# stepping failed at slow and the operating point took about five times as
# long.
proc write_start {name} {
    global folder vdd
    set point [measure::raw_last_point $folder/$::sweep_of($name).raw]
    if {![dict exists $point v(avdd)] || abs([dict get $point v(avdd)] - $vdd) > 1e-6} {
        error "the sweep of $name ($::sweep_of($name)) did not reach avdd = $vdd V"
    }
    set lines {}
    dict for {vector value} $point {
        if {![regexp {^v\((xdut\.[^#()]+)\)$} $vector -> node]} { continue }
        if {$node in $::held($name) || [measure::follows_hold $node]} { continue }
        set kind [device_node $point $node]
        if {$kind in {substrate resistor_temperature}} { continue }
        if {[string match xdut.xpump.* $node] && $kind ne "temperature"} { continue }
        lappend lines ".ic v($node)=$value"
    }
    if {![llength $lines]} {
        error "the sweep of $name holds no node of the IP"
    }
    set file [open $folder/[start_file $name] w]
    puts $file [join $lines \n]
    close $file
}

# kind of a node inside a kit device's subcircuit, told by the model's own
# nodes beside it in the sweep; empty for any other node
proc device_node {point node} {
    set device [string range $node 0 [string last . $node]-1]
    set leaf [string range $node [string last . $node]+1 end]
    if {[dict exists $point v(q.$device.qnpn13g2#collci)]} {
        if {$leaf eq "t"} { return temperature }
        if {$leaf eq "s1"} { return substrate }
    }
    if {$leaf eq "dt" && [dict exists $point v(n.$device.nr1#i1)]} { return resistor_temperature }
    return ""
}

proc run_decks {names width} {
    global folder ngspice
    set jobs {}
    foreach name $names { dict set jobs $name [list $ngspice -b $folder/$name.sp] }
    set times {}
    dict for {name result} [run_jobs $jobs $width] {
        lassign $result cpu wall status
        if {$status ne ""} {
            error "$name failed: $status (see $folder/$name.log)"
        }
        check_log $name
        dict set times $name [list $cpu $wall]
    }
    return $times
}

# Runs each job (a name and its command), at most width at once, in the
# order given, and returns the CPU time, wall time and failure (empty if
# none) of each.
proc run_jobs {jobs width} {
    set ::graph {}
    dict for {name command} $jobs { graph_add $name 0 $command }
    return [run_graph $width]
}

# A job waiting in the graph: its priority, its place in the order of adding,
# its command and a script to run once it has ended well, which may add jobs.
proc graph_add {name priority command {then {}}} {
    dict set ::graph $name [list $priority [incr ::graph_order] $command $then]
}

# the waiting job with the lowest priority, the first added among equals
proc graph_next {} {
    set best ""
    dict for {name entry} $::graph {
        lassign $entry priority order
        if {$best eq "" || $priority < $best_priority || ($priority == $best_priority && $order < $best_order)} {
            lassign [list $name $priority $order] best best_priority best_order
        }
    }
    return $best
}

# Runs the jobs of the graph, at most width at once, and those that their
# scripts add, and returns the CPU time, wall time and failure (empty if
# none) of each. A script that fails is its job's failure.
proc run_graph {width} {
    global folder
    set ::running 0
    set ::finished {}
    set results {}
    set retried {}
    set started {}
    while {[dict size $::graph] || $::running} {
        while {[dict size $::graph] && $::running < $width} {
            set name [graph_next]
            dict set started $name [dict get $::graph $name]
            set ::graph [dict remove $::graph $name]
            set command [lindex [dict get $started $name] 2]
            set script "[join [lmap word $command {shell_quote $word}]]; status=\$?; times; exit \$status"
            set pipe [open |[list sh -c $script 2>@1] r]
            fconfigure $pipe -blocking 0
            set log [open $folder/$name.log w]
            fileevent $pipe readable [list job_output $pipe $log $name [clock milliseconds]]
            incr ::running
        }
        vwait ::running
        set ended $::finished
        set ::finished {}
        foreach {name status wall} $ended {
            if {[catch {job_cpu $folder/$name.log} cpu]} {
                if {$status eq ""} { set status $cpu }
                set cpu 0.0
            }
            if {[dict exists $retried $name]} {
                lassign [dict get $retried $name] first_cpu first_wall
                set cpu [expr {$cpu + $first_cpu}]
                set wall [expr {$wall + $first_wall}]
            } elseif {$status ne "" && [retry_deck $name [lindex [dict get $started $name] 2]]} {
                dict set retried $name [list $cpu $wall]
                dict set ::graph $name [dict get $started $name]
                continue
            }
            set then [lindex [dict get $started $name] 3]
            if {$status eq "" && $then ne "" && [catch {uplevel #0 $then} message]} {
                set status $message
            }
            dict set results $name [list $cpu $wall $status]
        }
    }
    return $results
}

# A deck stopped by a time step too small runs once more (measure::retry_deck).
proc retry_deck {name command} {
    global folder
    if {[llength $command] != 3 || [lindex $command 1] ne "-b"} { return 0 }
    if {![measure::retry_deck [lindex $command 2] $folder/$name.log]} { return 0 }
    puts "step_retry_$name = 1"
    return 1
}

proc shell_quote {word} {
    return '[string map {' {'\''}} $word]'
}

proc job_output {pipe log name start} {
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} { return }
    fconfigure $pipe -blocking 1
    set status ""
    if {[catch {close $pipe} message]} { set status $message }
    close $log
    lappend ::finished $name $status [expr {([clock milliseconds] - $start) / 1000.0}]
    incr ::running -1
}

# CPU time of a job and its children, from the two lines that the shell's
# times writes at its end
proc job_cpu {path} {
    set file [open $path]
    set lines [split [string trim [read $file]] \n]
    close $file
    set pattern {^(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s$}
    if {![regexp $pattern [lindex $lines end] -> user_m user_s system_m system_s]} {
        error "job_cpu: no CPU time at the end of $path"
    }
    return [expr {60 * $user_m + $user_s + 60 * $system_m + $system_s}]
}

proc check_log {name} {
    global folder
    set file [open $folder/$name.log]
    set log [read $file]
    close $file
    foreach pattern {{(?m)^\s*Error\y} {Timestep too small} {simulation\(s\) aborted} {(?m)^Fatal} {no convergence}} {
        if {[regexp -nocase $pattern $log]} {
            error "ngspice reported a fault in $name (see $folder/$name.log)"
        }
    }
}

# vcm, the ring's balanced level, the filter capacitors and the cleared
# outputs, from the dc state with hold high and run low that the sweep reaches
proc operating_point {} {
    global folder
    set name op
    set capacitor @c.xdut.xpump.xfilter
    set body [linsert [sweep_body $name] end-1 \
        "echo c1_f = \$&$capacitor.xc1_p.c1\[capacitance\]" \
        "echo c2_f = \$&$capacitor.xc2_p.c1\[capacitance\]"]
    set file [open $folder/$name.sp w]
    puts -nonewline $file [deck_text $name [dict create word 39 band 4 hold 1 release never sweep 1 body $body]]
    close $file
    set times [dict get [run_decks $name 1] $name]
    set file [open $folder/$name.log]
    set log [read $file]
    close $file
    set result [dict create times $times]
    foreach key {c1_f c2_f} {
        if {![regexp "(?m)^$key = (\\S+)" $log -> value] || ![string is double -strict $value]} {
            error "operating_point: no $key in $name.log"
        }
        dict set result $key $value
    }
    set point [measure::raw_last_point $folder/$name.raw]
    foreach {key vector} {vcm_v v(xdut.vcm) ring_v v(xdut.xring.r0_p) ring_n_v v(xdut.xring.r0_n)} {
        if {![dict exists $point $vector]} {
            error "operating_point: no $vector in $name.raw"
        }
        dict set result $key [dict get $point $vector]
    }
    if {abs([dict get $result ring_v] - [dict get $result ring_n_v]) > 0.05} {
        error "operating_point: the ring is not at its balanced point"
    }
    dict set result cleared_v [cleared_swing $point]
    file delete $folder/$name.raw
    return $result
}

# smallest n - p over the cleared outputs of the feedback path, which is
# negative when one of them is not low
proc cleared_swing {point} {
    set smallest ""
    foreach net {tc fb w7 p0 p1 p2 m5} {
        foreach side {p n} {
            if {![dict exists $point v(xdut.${net}_$side)]} {
                error "cleared_swing: no v(xdut.${net}_$side) in the operating point"
            }
        }
        set swing [expr {[dict get $point v(xdut.${net}_n)] - [dict get $point v(xdut.${net}_p)]}]
        if {$smallest eq "" || $swing < $smallest} { set smallest $swing }
    }
    return $smallest
}

# The ring with its phase and tap buffers alone, loaded as in the ring block
# testbench: two follower inputs on every phase, three on tap0, each with its
# wire. ib follows vbg/R in rppd as the bias block makes it.
proc ring_deck {name band differential common} {
    global env root folder vdd
    set guess [expr {0.75e9 * pow(1.085, $band)}]
    set stop [expr {2e-9 + 24 / $guess}]
    set lines [list "* serfrac loop: ring alone, band $band, $differential V" \
        ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" ".include $root/spice/ring.spice"]
    lappend lines {vavdd avdd 0 {vdd}} {vload vload 0 {vdd}}
    lappend lines "vbg vbg 0 1.04" "xrbg vbg bg_sense 0 rppd w=1e-6 l=80.7e-6 m=1 b=0" \
        "vbg_sense bg_sense 0 0" "fib vload ib vbg_sense 1"
    lappend lines "vcp ctl_p 0 [expr {$common + $differential / 2.0}]" "vcn ctl_n 0 [expr {$common - $differential / 2.0}]"
    lappend lines "rcp ctl_p vctl_p 6k" "rcn ctl_n vctl_n 6k"
    foreach bit {0 1 2} {
        lappend lines "vband$bit band$bit 0 [expr {($band >> $bit) & 1 ? "{vdd}" : 0}]"
    }
    lappend lines "xring avdd 0 ib vctl_p vctl_n band0 band1 band2 ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n tap0_p tap0_n ring"

    # next-stage loads
    set loads {}
    foreach net {ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n} { lappend loads $net 1 $net 2 }
    foreach net {tap0_p tap0_n} { lappend loads $net 1 $net 2 $net 3 }
    foreach {net index} $loads {
        lappend lines "xqload_${net}_$index vload $net efload_${net}_$index 0 npn13G2 Nx=1" \
            "rload_${net}_$index efload_${net}_$index 0 5k" "xcload_${net}_$index $net 0 cparasitic C=20f"
    }

    lappend lines ".ic v(xring.r0_p)=[expr {$vdd - 0.14}] v(xring.r0_n)=[expr {$vdd - 0.18}]"
    lappend lines ".option method=trap klu" ".save v(tap0_p) v(tap0_n)" ".control" "tran 1p $stop 0 5p" \
        "rusage time" "wrdata $name.txt v(tap0_p)-v(tap0_n)" ".endc" ".end"
    set file [open $folder/$name.sp w]
    puts $file [join $lines \n]
    close $file
    return [dict create stop $stop]
}

# frequency of each requested band and control, counted over the last 60% of
# the run, with any extra decks run beside them; returns the points and each
# deck's times
proc ring_alone {requests common width {extra {}}} {
    set names {}
    set stops {}
    foreach request $requests {
        lassign $request band differential
        set name ring_b${band}_[tuning_tag $differential]
        dict set stops $name [dict get [ring_deck $name $band $differential $common] stop]
        lappend names $name
    }
    set times [run_decks [concat $names $extra] $width]
    set points {}
    foreach name $names request $requests {
        set wave [measure::read_wrdata $name.txt {tap0}]
        set edges [measure::crossings [dict get $wave time] [dict get $wave tap0] 0.0 rise]
        set stop [dict get $stops $name]
        lappend points [list {*}$request [measure::frequency $edges [expr {0.4 * $stop}] $stop]]
    }
    return [dict create points $points times $times]
}

proc tuning_tag {differential} {
    set millivolts [expr {round($differential * 1e3)}]
    return [expr {$millivolts < 0 ? "m[expr {-$millivolts}]mv" : "p${millivolts}mv"}]
}

# band whose centre is nearest the target on a log scale
proc nearest_band {points target} {
    set best ""
    foreach point $points {
        lassign $point band differential frequency
        if {$differential != 0} { continue }
        set distance [expr {abs(log($frequency / $target))}]
        if {$best eq "" || $distance < $nearest} {
            set best $band
            set nearest $distance
        }
    }
    if {$best eq ""} {
        error "nearest_band: no band centre among the points"
    }
    return $best
}

# the band's points, by control
proc band_curve {points band} {
    set curve {}
    foreach point $points {
        if {[lindex $point 0] == $band} { lappend curve [lrange $point 1 2] }
    }
    if {[llength $curve] < 3} {
        error "band_curve: band $band has [llength $curve] points, three or more needed"
    }
    return [lsort -real -index 0 $curve]
}

# the three neighbouring points of a band whose middle one is nearest the target
proc local_curve {curve target} {
    set best 1
    for {set index 1} {$index < [llength $curve] - 1} {incr index} {
        set distance [expr {abs([lindex $curve $index 1] - $target)}]
        if {$index == 1 || $distance < $nearest} {
            set best $index
            set nearest $distance
        }
    }
    return [lrange $curve [expr {$best - 1}] [expr {$best + 1}]]
}

proc preset_control {curve target} {
    return [solve_parabola [local_curve $curve $target] $target]
}

# slope of the local parabola at a control, in Hz a volt
proc preset_slope {curve target control} {
    lassign [parabola [local_curve $curve $target]] a b
    return [expr {2 * $a * $control + $b}]
}

# coefficients a, b and c of the parabola through three points
proc parabola {curve} {
    lassign $curve first second third
    lassign $first x0 y0
    lassign $second x1 y1
    lassign $third x2 y2
    set d01 [expr {($y1 - $y0) / ($x1 - $x0)}]
    set d12 [expr {($y2 - $y1) / ($x2 - $x1)}]
    if {$d01 <= 0 || $d12 <= 0} {
        error "parabola: the frequency does not rise with the control"
    }
    set a [expr {($d12 - $d01) / ($x2 - $x0)}]
    set b [expr {$d01 - $a * ($x0 + $x1)}]
    return [list $a $b [expr {$y0 - $a * $x0 * $x0 - $b * $x0}]]
}

# control at which the parabola through three points reaches the target
proc solve_parabola {curve target} {
    lassign [parabola $curve] a b c
    set x0 [lindex $curve 0 0]
    set x2 [lindex $curve 2 0]
    if {abs($a) < 1e-12 * abs($b)} {
        set root [expr {($target - $c) / $b}]
    } else {
        set discriminant [expr {$b * $b - 4 * $a * ($c - $target)}]
        if {$discriminant < 0} {
            error "solve_parabola: the target is beyond the curve"
        }
        set root [expr {(-$b + sqrt($discriminant)) / (2 * $a)}]
    }
    if {$root < $x0 - 0.2 || $root > $x2 + 0.2} {
        error "solve_parabola: the target needs a control of $root V, beyond the measured range"
    }
    return $root
}

# edges of the output, the feedback, the reference and the PFD outputs, the
# control, the filter charge and the supply currents
proc loop_saves {} {
    return {v(xdut.tap0_p) v(xdut.tap0_n) v(xdut.fb_p) v(xdut.fb_n) v(xdut.ref_p) v(xdut.ref_n)
        v(xdut.vctl_p) v(xdut.vctl_n) v(xdut.xpump.xfilter.c1_p) v(xdut.xpump.xfilter.c1_n) v(xdut.vcm)
        i(vavdd) i(vdvdd) v(xdut.up_p) v(xdut.up_n) v(xdut.dn_p) v(xdut.dn_n)}
}

proc loop_vectors {} {
    return {v(xdut.tap0_p)-v(xdut.tap0_n) v(xdut.fb_p)-v(xdut.fb_n) v(xdut.ref_p)-v(xdut.ref_n)
        v(xdut.vctl_p) v(xdut.vctl_n) v(xdut.xpump.xfilter.c1_p) v(xdut.xpump.xfilter.c1_n) v(xdut.vcm)
        i(vavdd) i(vdvdd) v(xdut.up_p)-v(xdut.up_n) v(xdut.dn_p)-v(xdut.dn_n)}
}

proc read_loop {name} {
    set wave [measure::read_wrdata $name.txt {output fb ref vctl_p vctl_n c1_p c1_n vcm iavdd idvdd up dn}]
    set time [dict get $wave time]
    foreach signal {up dn} {
        dict set wave ${signal}_falls [measure::crossings $time [dict get $wave $signal] 0.0 fall]
    }
    foreach signal {output fb ref up dn} {
        dict set wave $signal [measure::crossings $time [dict get $wave $signal] 0.0 rise]
    }
    return $wave
}

# The PFD, pump, cmfb and filter alone, with CML clocks through 3 kohm and the
# PFD and pump references from ideal 50 uA sources, as in the pump testbench.
# offsets holds the feedback delay of each reference cycle.
proc pump_gain_deck {name common offsets} {
    global env root folder tref
    set first 4.8e-9
    set edge 40e-12
    set stop [expr {$first + [llength $offsets] * $tref}]
    set lines [list "* serfrac loop: pump gain" ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" \
        ".include $root/spice/pfd.spice" ".include $root/spice/pump_filter.spice"]
    lappend lines {vavdd avdd 0 {vdd}} "ipfd avdd ib_pfd 50u" "ipump avdd ib_pump 50u" \
        "vcm vcm_source 0 $common" "rcm vcm_source vcm 200"
    set reference {}
    set feedback {}
    set index 0
    foreach offset $offsets {
        lappend reference [expr {$first + $index * $tref}]
        lappend feedback [expr {$first + $index * $tref + $offset}]
        incr index
    }
    foreach net {ref fb} edges [list $reference $feedback] {
        lappend lines "v${net}p ${net}_sp 0 pwl([cml_points $edges $edge 1])" \
            "v${net}n ${net}_sn 0 pwl([cml_points $edges $edge 0])" \
            "r${net}p ${net}_sp ${net}_p 3k" "r${net}n ${net}_sn ${net}_n 3k"
    }
    lappend lines {vhold hold 0 pwl(0 {vdd} 3.0n {vdd} 3.1n 0)} {vrun run 0 {vdd}} "vfast fast 0 0"
    lappend lines "xpfd avdd 0 ib_pfd ref_p ref_n fb_p fb_n hold run up_p up_n dn_p dn_n pfd"
    lappend lines "xdut avdd 0 ib_pump vcm up_p up_n dn_p dn_n fast hold vctl_p vctl_n pump_filter"
    # a 1 Tohm shunt on every node and nodesets on the bias diodes and the
    # control: without them the operating point at fast can stop on a NaN in
    # an HBT's thermal node
    lappend lines ".option method=trap rshunt=1e12" \
        {.nodeset v(ib_pfd)=0.9 v(ib_pump)=0.75 v(vcm)=1.2 v(vctl_p)=1.2 v(vctl_n)=1.2} ".save v(vctl_p) v(vctl_n) v(xdut.xfilter.c1_p) v(xdut.xfilter.c1_n)" \
        ".control" "tran 1p $stop 0 5p" "rusage time" \
        "wrdata $name.txt v(vctl_p) v(vctl_n) v(xdut.xfilter.c1_p) v(xdut.xfilter.c1_n)" ".endc" ".end"
    set file [open $folder/$name.sp w]
    puts $file [join $lines \n]
    close $file
    return $reference
}

# pwl points of one side of a CML clock between vdd and vdd - 0.3 V, its
# rising edges centred on the given times and high for half a reference period
proc cml_points {edges edge positive} {
    global tref
    set high [expr {$positive ? "{vdd}" : "{vdd-0.3}"}]
    set low [expr {$positive ? "{vdd-0.3}" : "{vdd}"}]
    set points [list 0 $low]
    foreach time $edges {
        set fall [expr {$time + $tref / 2}]
        lappend points [expr {$time - $edge / 2}] $low [expr {$time + $edge / 2}] $high \
            [expr {$fall - $edge / 2}] $high [expr {$fall + $edge / 2}] $low
    }
    return [join $points]
}

# pump gain, half the differential charge of a cycle over its offset, from
# the cycles at plus and minus the lead
proc pump_gain {name reference offsets c1 c2} {
    set wave [measure::read_wrdata $name.txt {vctl_p vctl_n c1_p c1_n}]
    set steps [measure::cycle_steps [dict get $wave time] [filter_charge $wave $c1 $c2] $reference]
    set up {}
    set down {}
    foreach offset [lrange $offsets 0 [expr {[llength $steps] - 1}]] step $steps {
        if {$offset > 0} { lappend up [expr {$step / (2 * $offset)}] }
        if {$offset < 0} { lappend down [expr {$step / (2 * $offset)}] }
    }
    if {![llength $up] || ![llength $down]} {
        error "pump_gain: $name has no whole cycle with a lead and with a lag"
    }
    set up [expr {[tcl::mathop::+ {*}$up] / [llength $up]}]
    set down [expr {[tcl::mathop::+ {*}$down] / [llength $down]}]
    if {$up <= 0 || $down <= 0} {
        error "pump_gain: the charge has the wrong sign (up $up, down $down A)"
    }
    return [dict create up $up down $down gain [expr {($up + $down) / 2}]]
}

# differential charge on the filter, C1 v(c1) + C2 v(vctl) on each side
proc filter_charge {wave c1 c2} {
    set charge {}
    foreach p1 [dict get $wave c1_p] n1 [dict get $wave c1_n] p2 [dict get $wave vctl_p] n2 [dict get $wave vctl_n] {
        lappend charge [expr {$c1 * ($p1 - $n1) + $c2 * ($p2 - $n2)}]
    }
    return $charge
}

proc negate {values} {
    set result {}
    foreach value $values { lappend result [expr {-$value}] }
    return $result
}

proc edges_after {edges from} {
    set after {}
    foreach edge $edges {
        if {$edge > $from} { lappend after $edge }
    }
    return $after
}

# release of run in a loop deck, from its pwl source
proc deck_release {path} {
    set file [open $path]
    set text [read $file]
    close $file
    if {![regexp -line {^vrun run 0 pwl\(0 0 (\S+) 0 } $text -> release] || ![string is double -strict $release]} {
        error "deck_release: no release of run in $path"
    }
    return $release
}

# offset and differential control at every reference edge after the release,
# as lines of the loop-long record
proc cycle_record {name} {
    set release [deck_release $name.sp]
    set wave [read_loop $name]
    set reference [edges_after [dict get $wave ref] $release]
    set offsets [measure::edge_offsets $reference [dict get $wave fb]]
    set time [dict get $wave time]
    set vdiff [lmap p [dict get $wave vctl_p] n [dict get $wave vctl_n] {expr {$p - $n}}]
    set lines {}
    set index 0
    foreach edge $reference offset $offsets {
        lappend lines [format "transistor_offset_cycle%d_ps = %.3f" $index [expr {$offset * 1e12}]]
        lappend lines [format "transistor_vctl_cycle%d_mv = %.3f" $index [expr {1e3 * [measure::value_at $time $vdiff $edge]}]]
        incr index
    }
    return $lines
}
