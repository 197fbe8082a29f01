namespace eval model {}

# The caller sets root, folder, vdd, tref and env(SIGNOFF_HEADER) and
# env(SIGNOFF_NETLIST), and sources benches/measure.tcl and
# benches/loop/loop_runs.tcl, whose decks these procs adapt.

proc model::write_file {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

proc model::read_file {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# replaces the one line that matches, and fails when none or several do
proc model::replace_line {text pattern replacement} {
    set count [regexp -all -line -- $pattern $text]
    if {$count != 1} {
        error "replace_line: $count lines match '$pattern'"
    }
    regsub -line -- $pattern $text $replacement text
    return $text
}

proc model::finite {value} {
    return [expr {[string is double -strict $value] && ![string match -nocase *nan* $value] &&
        ![string match -nocase *inf* $value]}]
}

# ring tuning

# The loop bench's ring-alone deck of one band with its control stepped
# through every point in one transient. The ring settles within two of its
# periods after a step of 0.2 V, so each point settles for settle seconds and
# is counted over count seconds; the first point has start seconds more for
# the ring to leave its initial condition. Returns the counting windows.
proc model::ring_deck {name band common controls start settle count step} {
    global folder
    ::ring_deck $name $band [lindex $controls 0] $common
    set path $folder/$name.sp
    set text [read_file $path]

    set windows {}
    set positive {}
    set negative {}
    set time 0.0
    set edge 20e-12
    set index 0
    foreach control $controls {
        set p [expr {$common + $control / 2.0}]
        set n [expr {$common - $control / 2.0}]
        if {$index == 0} {
            lappend positive 0 $p
            lappend negative 0 $n
            set from [expr {$start + $settle}]
        } else {
            lappend positive $time $last_p [expr {$time + $edge}] $p
            lappend negative $time $last_n [expr {$time + $edge}] $n
            set from [expr {$time + $settle}]
        }
        set time [expr {$from + $count}]
        lappend windows [list $control $from $time]
        set last_p $p
        set last_n $n
        incr index
    }

    set text [replace_line $text {^\* serfrac loop: ring alone.*$} "* serfrac model: ring tuning, band $band"]
    set text [replace_line $text {^vcp ctl_p 0 \S+$} "vcp ctl_p 0 pwl([join $positive])"]
    set text [replace_line $text {^vcn ctl_n 0 \S+$} "vcn ctl_n 0 pwl([join $negative])"]
    set text [replace_line $text {^tran 1p \S+ 0 \S+$} "tran 1p $time 0 $step"]
    write_file $path $text
    return $windows
}

# Frequency at each control from the rising crossings of tap0 in its window,
# and the change between the window's first and second half as a fraction,
# which stays small once the ring has settled. Returns control, frequency and
# drift for each window.
proc model::ring_points {edges windows} {
    set points {}
    foreach window $windows {
        lassign $window control from to
        set inside {}
        foreach edge $edges {
            if {$edge >= $from && $edge <= $to} { lappend inside $edge }
        }
        if {[llength $inside] < 5} {
            error "ring_points: [llength $inside] edges at $control V, five needed"
        }
        set half [expr {([llength $inside] - 1) / 2}]
        set first [expr {$half / ([lindex $inside $half] - [lindex $inside 0])}]
        set rest [expr {([llength $inside] - 1 - $half) / ([lindex $inside end] - [lindex $inside $half])}]
        set frequency [expr {([llength $inside] - 1) / ([lindex $inside end] - [lindex $inside 0])}]
        lappend points [list $control $frequency [expr {($rest - $first) / $frequency}]]
    }
    return $points
}

# largest drift of any point, by magnitude
proc model::worst_drift {points} {
    set worst 0.0
    foreach point $points {
        set drift [lindex $point 2]
        if {abs($drift) > abs($worst)} { set worst $drift }
    }
    return $worst
}

# pump gain and PFD reset

# The loop bench's pump gain deck, in fast mode when asked, with the PFD
# outputs written beside the filter; returns the reference edges.
proc model::pump_deck {name common offsets fast} {
    global folder
    set reference [::pump_gain_deck $name $common $offsets]
    set path $folder/$name.sp
    set text [read_file $path]
    if {$fast} {
        set text [replace_line $text {^vfast fast 0 0$} "vfast fast 0 {vdd}"]
    }
    set text [replace_line $text {^(\.save .*)$} {\1 v(up_p) v(up_n) v(dn_p) v(dn_n)}]
    set text [replace_line $text {^(wrdata \S+ .*)$} "\\1\nwrdata ${name}_pfd.txt v(up_p)-v(up_n) v(dn_p)-v(dn_n)"]
    write_file $path $text
    return $reference
}

# Time with both UP and DN high in each reference cycle, over the windows of
# measure::cycle_pulses. Each cycle must hold exactly one rise of each, each
# followed by its fall, and the two pulses must overlap.
proc model::reset_widths {time up dn reference {fraction 0.25}} {
    if {[llength $reference] < 3} {
        error "reset_widths: [llength $reference] reference edges, at least three needed"
    }
    set period [expr {[lindex $reference 1] - [lindex $reference 0]}]
    set edges {}
    foreach signal {up dn} values [list $up $dn] {
        dict set edges $signal rise [measure::crossings $time $values 0.0 rise]
        dict set edges $signal fall [measure::crossings $time $values 0.0 fall]
    }
    set bounds {}
    foreach edge $reference {
        set at [expr {$edge - $fraction * $period}]
        if {$at >= [lindex $time 0] && $at <= [lindex $time end]} { lappend bounds $at }
    }
    if {[llength $bounds] < 2} {
        error "reset_widths: fewer than two cycles inside the waveform"
    }
    set widths {}
    foreach from [lrange $bounds 0 end-1] to [lrange $bounds 1 end] {
        set pulse {}
        foreach signal {up dn} {
            set rises [lmap edge [dict get $edges $signal rise] {expr {$edge >= $from && $edge < $to ? $edge : [continue]}}]
            if {[llength $rises] != 1} {
                error "reset_widths: [llength $rises] rises of $signal in the cycle from $from s"
            }
            set fall ""
            foreach edge [dict get $edges $signal fall] {
                if {$edge > [lindex $rises 0]} {
                    set fall $edge
                    break
                }
            }
            if {$fall eq "" || $fall >= $to} {
                error "reset_widths: $signal does not fall within the cycle from $from s"
            }
            dict set pulse $signal [list [lindex $rises 0] $fall]
        }
        lassign [dict get $pulse up] up_rise up_fall
        lassign [dict get $pulse dn] dn_rise dn_fall
        set width [expr {min($up_fall, $dn_fall) - max($up_rise, $dn_rise)}]
        if {$width <= 0} {
            error "reset_widths: UP and DN are never both high in the cycle from $from s"
        }
        lappend widths $width
    }
    return $widths
}

proc model::mean {values} {
    if {![llength $values]} {
        error "mean: no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# loop filter

# The filter cell alone, each control line driven from vcm by a source of
# one volt ac, the two in opposite phase as the pump drives them. Hold is
# low and the cmfb devices are off, so their junctions load the filter but
# their output conductance in the loop is left out. The second analysis has
# fast high.
proc model::filter_deck {name common} {
    global env folder vdd
    set lines [list "* serfrac model: loop filter" ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
    lappend lines {vavdd avdd 0 {vdd}} "vcm vcm 0 $common" "vfast fast 0 0" "vhold hold 0 0" \
        "vcmn cmn 0 0" {vcmg cmg 0 {vdd}} \
        "vp vctl_p 0 dc $common ac 1" "vn vctl_n 0 dc $common ac 1 180"
    lappend lines "xfilter avdd 0 vcm fast hold vctl_p vctl_n cmn cmg loop_filter"
    set vectors {real(-i(vp)) imag(-i(vp)) real(i(vn)) imag(i(vn))}
    lappend lines ".control" "ac dec 10 10k 200meg" "wrdata ${name}_normal.txt $vectors" \
        "alter vfast dc = $vdd" "ac dec 10 10k 200meg" "wrdata ${name}_fast.txt $vectors" \
        "rusage time" ".endc" ".end"
    write_file $folder/$name.sp [join $lines \n]\n
}

# admittance of R in series with C1, with C2 across the pair
proc model::filter_admittance {r c1 c2 frequency} {
    set w [expr {2 * acos(-1) * $frequency}]
    set denominator [expr {1 + ($w * $r * $c1) ** 2}]
    set real [expr {$w * $w * $r * $c1 * $c1 / $denominator}]
    set imaginary [expr {$w * $c2 + $w * $c1 / $denominator}]
    return [list $real $imaginary]
}

# relative error of the model at every frequency
proc model::filter_errors {r c1 c2 frequencies reals imaginaries} {
    set errors {}
    foreach f $frequencies yr $reals yi $imaginaries {
        lassign [filter_admittance $r $c1 $c2 $f] mr mi
        set size [expr {hypot($yr, $yi)}]
        lappend errors [expr {($mr - $yr) / $size}] [expr {($mi - $yi) / $size}]
    }
    return $errors
}

# R, C1 and C2 fitted to one side's admittance by Gauss-Newton on the
# logarithms of the three, each error relative to the admittance's size.
# The start takes C1 + C2 from the lowest frequency, and C2 and R from the
# highest, where C1 is nearly a short. The fit fails
# when its worst error exceeds the limit.
proc model::filter_fit {frequencies reals imaginaries {limit 0.01}} {
    set count [llength $frequencies]
    if {$count < 6 || [llength $reals] != $count || [llength $imaginaries] != $count} {
        error "filter_fit: $count frequencies, [llength $reals] and [llength $imaginaries] admittances"
    }
    foreach value [concat $frequencies $reals $imaginaries] {
        if {![finite $value]} {
            error "filter_fit: '$value' is not a number"
        }
    }
    set pi [expr {acos(-1)}]
    set low [expr {[lindex $imaginaries 0] / (2 * $pi * [lindex $frequencies 0])}]
    set high [expr {[lindex $imaginaries end] / (2 * $pi * [lindex $frequencies end])}]
    if {$low <= 0 || $high <= 0 || $high >= $low} {
        error "filter_fit: the admittance is not that of R and C1 with C2 across"
    }
    if {[lindex $reals end] <= 0} {
        error "filter_fit: the admittance has no real part at the highest frequency"
    }
    set c2 $high
    set c1 [expr {$low - $high}]
    set r [expr {1.0 / [lindex $reals end]}]
    set x [list [expr {log($r)}] [expr {log($c1)}] [expr {log($c2)}]]

    for {set iteration 0} {$iteration < 50} {incr iteration} {
        lassign [lmap value $x {expr {exp($value)}}] r c1 c2
        set errors [filter_errors $r $c1 $c2 $frequencies $reals $imaginaries]
        set columns {}
        foreach index {0 1 2} {
            set moved $x
            lset moved $index [expr {[lindex $x $index] + 1e-6}]
            lassign [lmap value $moved {expr {exp($value)}}] mr mc1 mc2
            lappend columns [lmap a [filter_errors $mr $mc1 $mc2 $frequencies $reals $imaginaries] b $errors {
                expr {($a - $b) / 1e-6}
            }]
        }
        set matrix {}
        set vector {}
        foreach i {0 1 2} {
            set row {}
            foreach j {0 1 2} {
                lappend row [tcl::mathop::+ {*}[lmap a [lindex $columns $i] b [lindex $columns $j] {expr {$a * $b}}]]
            }
            lappend matrix $row
            lappend vector [expr {-[tcl::mathop::+ {*}[lmap a [lindex $columns $i] b $errors {expr {$a * $b}}]]}]
        }
        set step [solve3 $matrix $vector]
        set x [lmap value $x delta $step {expr {$value + max(-1.0, min(1.0, $delta))}}]
        if {[tcl::mathfunc::max {*}[lmap delta $step {expr {abs($delta)}}]] < 1e-9} break
    }
    lassign [lmap value $x {expr {exp($value)}}] r c1 c2
    set worst [tcl::mathfunc::max {*}[lmap error [filter_errors $r $c1 $c2 $frequencies $reals $imaginaries] {expr {abs($error)}}]]
    if {!($worst <= $limit)} {
        error "filter_fit: R and C1 with C2 across fit to [format %.2g $worst] at worst, beyond $limit"
    }
    return [dict create r $r c1 $c1 c2 $c2 error $worst]
}

# Gaussian elimination with partial pivoting on a 3 by 3 system
proc model::solve3 {matrix vector} {
    set rows {}
    foreach row $matrix value $vector { lappend rows [lmap item [concat $row $value] {expr {double($item)}}] }
    for {set column 0} {$column < 3} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            if {abs([lindex $rows $row $column]) > abs([lindex $rows $pivot $column])} { set pivot $row }
        }
        if {[lindex $rows $pivot $column] == 0} {
            error "solve3: singular system"
        }
        set swap [lindex $rows $column]
        lset rows $column [lindex $rows $pivot]
        lset rows $pivot $swap
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            set factor [expr {[lindex $rows $row $column] / [lindex $rows $column $column]}]
            lset rows $row [lmap a [lindex $rows $row] b [lindex $rows $column] {expr {$a - $factor * $b}}]
        }
    }
    set result {0 0 0}
    for {set row 2} {$row >= 0} {incr row -1} {
        set sum [lindex $rows $row 3]
        for {set column [expr {$row + 1}]} {$column < 3} {incr column} {
            set sum [expr {$sum - [lindex $rows $row $column] * [lindex $result $column]}]
        }
        lset result $row [expr {$sum / [lindex $rows $row $row]}]
    }
    return $result
}

# both sides of one analysis, read and fitted
proc model::filter_sides {path} {
    set wave [measure::read_wrdata $path {p_real p_imaginary n_real n_imaginary}]
    set result {}
    foreach side {p n} {
        dict set result $side [filter_fit [dict get $wave time] [dict get $wave ${side}_real] [dict get $wave ${side}_imaginary]]
    }
    return $result
}

# feedback path delay

# The selector alone at a ring frequency, its phases driven through the
# phase buffers' resistance as in the selector testbench, with the pointer
# at 0 and a terminal count one ring period in four, which gives a feedback
# edge about one period after each count. The PFD's clock input
# loads fb and three register inputs load w7. The step is a two hundredth of
# the period, because at a hundredth the selector testbench stopped on the
# first phase edges.
proc model::feedback_deck {name frequency cycles} {
    global env root folder
    set period [expr {1.0 / $frequency}]
    set start 2.5e-9
    set stop [expr {$start + (4 * $cycles - 2) * $period}]
    set lines [list "* serfrac model: feedback path delay" ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" ".include $root/spice/selector.spice"]
    lappend lines ".param period=$period start=$start edge=40p high={vdd} low={vdd-0.3}" ".option method=trap xmu=0.49"
    lappend lines {vavdd avdd 0 {vdd}} {vload load 0 {vdd}} {vsource source 0 {vdd}} "ibias source ib 50u"
    lappend lines {vrun drive_run 0 pwl(0 0 1n 0 1.2n {vdd})} "xr_run drive_run run 0 rppd w=1e-6 l=3.6e-6 m=1 b=0"
    foreach phase {0 1 2 3} {
        lappend lines "vph${phase}p drive_ph${phase}_p 0 pulse({low} {high} {start+$phase*period/8-edge/2} {edge} {edge} {period/2-edge} {period})" \
            "vph${phase}n drive_ph${phase}_n 0 pulse({high} {low} {start+$phase*period/8-edge/2} {edge} {edge} {period/2-edge} {period})"
        foreach side {p n} {
            lappend lines "xrph${phase}$side drive_ph${phase}_$side ph${phase}_$side 0 rppd w=1e-6 l=3.6e-6 m=1 b=0"
        }
    }
    lappend lines {vtcp drive_tc_p 0 pulse({low} {high} {start+period/2+30p-edge/2} {edge} {edge} {period-edge} {4*period})} \
        {vtcn drive_tc_n 0 pulse({high} {low} {start+period/2+30p-edge/2} {edge} {edge} {period-edge} {4*period})}
    foreach side {p n} {
        lappend lines "xrtc$side drive_tc_$side tc_$side 0 rppd w=1e-6 l=3.6e-6 m=1 b=0"
    }
    foreach bit {0 1 2} {
        lappend lines "vp${bit}p p${bit}_p 0 {low}" "vp${bit}n p${bit}_n 0 {high}"
    }
    lappend lines "xsel avdd 0 ib run tc_p tc_n ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n" \
        "+ p0_p p0_n p1_p p1_n p2_p p2_n fb_p fb_n w7_p w7_n selector"
    set inputs {fb pfd}
    foreach register {0 1 2} { lappend inputs w7 register$register }
    foreach {net input} $inputs {
        foreach side {p n} {
            lappend lines "xq_${input}_$side load ${net}_$side ${input}_$side 0 npn13G2 Nx=1" \
                "xr_${input}_$side ${input}_$side 0 0 rppd w=0.5e-6 l=13e-6 m=1 b=0"
        }
    }
    foreach net {fb_p fb_n w7_p w7_n} { lappend lines "xc_$net $net 0 cparasitic C=10f" }
    lappend lines ".save v(fb_p) v(fb_n) v(ph0_p) v(ph0_n)" ".control" "tran 1p $stop 0 [expr {$period / 200}]" \
        "rusage time" "wrdata $name.txt v(fb_p)-v(fb_n) v(ph0_p)-v(ph0_n)" ".endc" ".end"
    write_file $folder/$name.sp [join $lines \n]\n
}

# Each rise of fb after the last rise of the selected phase before it, which
# must lie between zero and a quarter of the period, as the loop's delay fit
# requires.
proc model::feedback_delays {feedback phase period} {
    if {![llength $feedback]} {
        error "feedback_delays: no feedback edge"
    }
    set delays {}
    foreach edge $feedback {
        set last ""
        foreach rise $phase {
            if {$rise >= $edge} break
            set last $rise
        }
        if {$last eq ""} {
            error "feedback_delays: no phase edge before the feedback edge at $edge s"
        }
        set delay [expr {$edge - $last}]
        if {$delay <= 0 || $delay >= $period / 4} {
            error "feedback_delays: the feedback edge at $edge s comes [format %.1f [expr {$delay * 1e12}]] ps after its phase, outside 0 to a quarter period"
        }
        lappend delays $delay
    }
    return $delays
}

# control common mode

# The bias block alone with its outputs into 0.8 V, as in the bias testbench.
proc model::vcm_deck {name} {
    global env root folder
    set lines [list "* serfrac model: common-mode reference" ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" ".include $root/spice/bias.spice"]
    lappend lines {vdd avdd 0 {vdd}} {ven en 0 {vdd}} "vload load 0 0.8"
    set outputs {ib_ring ib_sel ib_div ib_acc ib_pfd ib_pump ib_out ib_div16 ib_c2c ib_ref ib_shift}
    lappend lines "xb avdd 0 en [join $outputs] vcm bias"
    foreach output $outputs { lappend lines "v$output $output load 0" }
    lappend lines ".control" "op" "echo vcm_v = \$&v(vcm)" "rusage time" ".endc" ".end"
    write_file $folder/$name.sp [join $lines \n]\n
}

# a figure echoed into a log as name = value
proc model::log_figure {path name} {
    set text [read_file $path]
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![finite $value]} {
        error "log_figure: no $name in $path"
    }
    return $value
}

# parameter set

# JSON of a Tcl value: a number, a list of numbers (an array), a list whose
# items are all lists of numbers (an array of arrays), a dict with word keys
# (an object), else a string. Parts hand their sections over in these forms.
proc model::json {value} {
    if {[finite $value]} {
        return [json_number $value]
    }
    if {[string is list $value] && [llength $value] > 1} {
        if {[lsearch -not -inline [lmap item $value {finite $item}] 1] eq ""} {
            return "\[[join [lmap item $value {json_number $item}] {, }]\]"
        }
        if {[llength $value] % 2 == 0 && [lsearch -not -regexp [dict keys $value] {^[A-Za-z_][A-Za-z0-9_.]*$}] < 0
            && [llength [lsort -unique [dict keys $value]]] == [llength $value] / 2} {
            return [json_object $value]
        }
        set arrays 1
        foreach item $value {
            if {![string is list $item] || [llength $item] < 2 || [lsearch -not -inline [lmap x $item {finite $x}] 1] ne ""} {
                set arrays 0
                break
            }
        }
        if {$arrays} {
            return "\[[join [lmap item $value {json $item}] {, }]\]"
        }
    }
    return [json_string $value]
}

proc model::json_number {value} {
    set text [format %.10g $value]
    if {![regexp {^-?[0-9]} $text]} {
        error "json_number: '$value' is not a finite number"
    }
    return $text
}

proc model::json_string {value} {
    return "\"[string map {\\ \\\\ \" \\\" \n \\n \t \\t} $value]\""
}

# an object whose keys are given as they are, so that band numbers stay keys
proc model::json_object {dict {indent ""}} {
    if {![dict size $dict]} { return "{}" }
    set items {}
    dict for {key value} $dict {
        lappend items "$indent  [json_string $key]: [json $value]"
    }
    return "{\n[join $items ",\n"]\n$indent}"
}

# The parameter set of the interface: ring points by band, pump, filter,
# feedback and the parts' sections (JSON as each part writes it), each value
# in SI units.
proc model::parameter_set {corner reference limit bands pump filter feedback parts sources} {
    set lines {}
    lappend lines "  \"corner\": [json_string $corner]" "  \"reference_hz\": [json_number $reference]" \
        "  \"control_limit_v\": [json_number $limit]"
    set entries {}
    foreach band [lsort -integer [dict keys $bands]] {
        set points [dict get $bands $band]
        set controls [lmap point $points {json_number [lindex $point 0]}]
        set frequencies [lmap point $points {json_number [lindex $point 1]}]
        lappend entries "      [json_string $band]: {\"control_v\": \[[join $controls {, }]\], \"frequency_hz\": \[[join $frequencies {, }]\]}"
    }
    lappend lines "  \"ring\": {\"bands\": {\n[join $entries ",\n"]\n  }}"
    foreach {section values} [list pump $pump filter $filter feedback $feedback] {
        lappend lines "  [json_string $section]: [json_object $values {  }]"
    }
    dict for {section json} $parts {
        lappend lines "  [json_string $section]: $json"
    }
    lappend lines "  \"sources\": [json_object $sources {  }]"
    return "{\n[join $lines ",\n"]\n}\n"
}

# name = value lines of the model's output; any other line is left to the log
proc model::figures {text} {
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# jobs

# Runs each job (a name and its command), starting the next one while the
# lanes in use plus its own stay within width, and returns each one's CPU
# time, wall time and failure (empty if none). A job that runs decks of its
# own side by side takes as many lanes as it runs at once.
proc model::run_jobs {jobs lanes width} {
    global folder
    set waiting [dict keys $jobs]
    set ::model::busy 0
    set ::model::finished {}
    set results {}
    while {[llength $waiting] || $::model::busy} {
        while {[llength $waiting]} {
            set name [lindex $waiting 0]
            set need [expr {[dict exists $lanes $name] ? [dict get $lanes $name] : 1}]
            if {$::model::busy && $::model::busy + $need > $width} break
            set waiting [lrange $waiting 1 end]
            set script "[join [lmap word [dict get $jobs $name] {shell_quote $word}]]; status=\$?; times; exit \$status"
            set pipe [open |[list sh -c $script 2>@1] r]
            fconfigure $pipe -blocking 0
            set log [open $folder/$name.log w]
            fileevent $pipe readable [list model::job_output $pipe $log $name $need [clock milliseconds]]
            incr ::model::busy $need
        }
        vwait ::model::busy
        foreach {name status wall} $::model::finished {
            if {[catch {job_cpu $folder/$name.log} cpu]} {
                if {$status eq ""} { set status $cpu }
                set cpu 0.0
            }
            dict set results $name [list $cpu $wall $status]
        }
        set ::model::finished {}
    }
    return $results
}

proc model::job_output {pipe log name lanes start} {
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} { return }
    fconfigure $pipe -blocking 1
    set status ""
    if {[catch {close $pipe} message]} { set status $message }
    close $log
    lappend ::model::finished $name $status [expr {([clock milliseconds] - $start) / 1000.0}]
    incr ::model::busy -$lanes
}
