#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] ring measure.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "ring: $name is not set"
        exit 1
    }
}
set root [pwd]
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set ports {avdd 0 ib vctl_p vctl_n band0 band1 band2 ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n tap0_p tap0_n}

# control points
set step 0.4
set steered 1.2
set settle 2e-9
set periods 20
set runs {}
for {set band 0} {$band < 8} {incr band} {
    foreach {tag vdiff} [list mid 0 low -$step high $step] { lappend runs $band $tag $vdiff }
}
foreach band {0 7} {
    foreach {tag vdiff} [list steer_low -$steered steer_high $steered] { lappend runs $band $tag $vdiff }
}

# devices whose terminal voltages are checked
set file [open $env(SIGNOFF_NETLIST)]
set text [read $file]
close $file
set file [open $root/spice/ring.spice]
append text \n [read $file]
close $file
set checks {}
foreach device [ring::devices $text ring xring $ports {sg13_lv_nmos sg13_lv_pmos npn13g2 sg13_hv_nmos sg13_hv_pmos}] {
    lassign $device model path nets
    set voltages {}
    foreach net $nets {
        lappend voltages [expr {$net eq "0" ? "0" : "v($net)"}]
    }
    lassign $voltages first second third fourth
    switch -glob $model {
        sg13_lv_* {
            lappend checks lvmos gs $second $third
            lappend checks lvmos ds $first $third
            lappend checks lvmos gd $second $first
        }
        npn13g2 { lappend checks hbt ce $first $third }
        sg13_hv_* { lappend checks hvmos db $first $fourth }
    }
}

# one input of the selector, divider, driver or div16: a follower base and its wire
proc input_load {net index} {
    return [join [list \
        "xqload_${net}_$index vload $net efload_${net}_$index 0 npn13G2 Nx=1" \
        "rload_${net}_$index efload_${net}_$index 0 5k" \
        "xcload_${net}_$index $net 0 cparasitic C=20f"] \n]
}

# The run length follows the expected frequency, so that a run holds a few
# more than the measured periods without simulating a slow band for long.
proc deck {band tag vdiff expected length solver} {
    global env root folder vdd checks settle periods
    set stop [expr {$settle + $length * ($periods + 2) / (0.93 * $expected)}]
    set maxstep [expr {1.0 / (50 * 1.15 * $expected)}]
    set name ring_b${band}_$tag
    set lines [list "ring band $band, vctl_p - vctl_n = $vdiff V" \
        ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" ".include $root/spice/ring.spice" ""]

    # supplies, and ib following vbg/R in rppd as the bias block makes it
    lappend lines "vavdd avdd 0 {vdd}" "vload vload 0 {vdd}"
    lappend lines "vbg vbg 0 1.04" "xrbg vbg bg_sense 0 rppd w=1e-6 l=80.7e-6 m=1 b=0" "vbg_sense bg_sense 0 0" "fib vload ib vbg_sense 1"

    # control through 6 kohm
    lappend lines "vcp ctl_p 0 [expr {1.2 + $vdiff / 2.0}]" "vcn ctl_n 0 [expr {1.2 - $vdiff / 2.0}]"
    lappend lines "rcp ctl_p vctl_p 6k" "rcn ctl_n vctl_n 6k"
    for {set bit 0} {$bit < 3} {incr bit} {
        lappend lines "vband$bit band$bit 0 [expr {($band >> $bit) & 1 ? "{vdd}" : 0}]"
    }
    lappend lines "xring avdd 0 ib vctl_p vctl_n band0 band1 band2 ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n tap0_p tap0_n ring" ""

    # two window flip-flops on each phase, three inputs on tap0
    foreach net {ph0_p ph0_n ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n} {
        foreach index {1 2} { lappend lines [input_load $net $index] }
    }
    foreach net {tap0_p tap0_n} {
        foreach index {1 2 3} { lappend lines [input_load $net $index] }
    }

    # small kick on stage 0
    lappend lines "" ".ic v(xring.r0_p)=[expr {$vdd - 0.14}] v(xring.r0_n)=[expr {$vdd - 0.18}]"
    lappend lines ".option method=trap [expr {$solver eq "klu" ? "klu" : ""}]" ".tran 1p $stop 0 $maxstep" ""

    lappend lines ".control" "set wr_singlescale" "save all"

    # every ring stage draws its avdd current through its two load resistors
    set loads {}
    foreach stage {0 1 2 3} {
        foreach load {xr1 xr2} {
            lappend lines "save @n.xring.xstage$stage.$load.nr1\[ibody\]"
            lappend loads "@n.xring.xstage$stage.$load.nr1\[ibody\]"
        }
    }
    lappend lines "run" "let dph = v(ph0_p) - v(ph0_n)" "wrdata $name.txt dph"
    lappend lines "let ring_loads = abs([join $loads { + }])"
    lappend lines "meas tran avdd_avg avg i(vavdd) from=$settle to=$stop"
    lappend lines "meas tran ring_avg avg ring_loads from=$settle to=$stop"
    set index 0
    foreach {kind pair plus minus} $checks {
        lappend lines "let ${kind}_${index}_$pair = vecmax(abs($plus - $minus))" "print ${kind}_${index}_$pair"
        incr index
    }
    lappend lines ".endc" ".end"
    set file [open [file join $folder $name.sp] w]
    puts $file [join $lines \n]
    close $file
    return $name
}

# run every point
cd $folder
set failures 0
set results [dict create]
set logs {}
set factors {mid 1.0 low 0.88 high 1.12 steer_low 0.82 steer_high 1.15}
foreach {band tag vdiff} $runs {
    if {[dict exists $results $band mid]} {
        set expected [expr {[dict get $results $band mid] * [dict get $factors $tag]}]
    } elseif {$band > 0 && [dict exists $results [expr {$band - 1}] mid]} {
        set expected [expr {[dict get $results [expr {$band - 1}] mid] * 1.085}]
    } else {
        set expected [expr {1.05e9 * pow(1.085, $band)}]
    }

    # A run that comes out slower than expected is repeated twice as long. The
    # operating point under the kick can fail with KLU at the slow corner, and
    # the sparse solver's gmin stepping then reaches it.
    set length 1
    set solver klu
    while 1 {
        set name [deck $band $tag $vdiff $expected $length $solver]
        file delete -force $name.txt
        set status [catch {exec ngspice -b $name.sp > $name.log 2>@1}]
        set file [open $name.log]
        set log [read $file]
        close $file
        if {$status || [regexp -nocase {(simulation\(s\) aborted|timestep too small|error:)} $log]} {
            if {$solver eq "klu"} {
                set solver sparse
                continue
            }
            set frequency "simulation failed, see $name.log"
            break
        }
        if {[catch {ring::frequency [ring::read_wave $name.txt] $settle $periods} frequency] &&
            [string match {*rising edges*} $frequency] && $length == 1} {
            set length 2
            continue
        }
        break
    }
    if {![ring::number $frequency]} {
        puts stderr "$name: $frequency"
        incr failures
        continue
    }
    lappend logs $log
    dict set results $band $tag $frequency
    puts stderr [format "%s %.4f GHz" $name [expr {$frequency / 1e9}]]
}

proc have {band tags} {
    foreach tag $tags {
        if {![dict exists $::results $band $tag]} { return 0 }
    }
    return 1
}
proc ghz {value} { format %.4f [expr {$value / 1e9}] }

# range and bands
if {[have 0 low]} { puts "fmin_ghz = [ghz [dict get $results 0 low]]" }
if {[have 7 high]} { puts "fmax_ghz = [ghz [dict get $results 7 high]]" }
set spans {}
for {set band 0} {$band < 8} {incr band} {
    if {[have $band mid]} { puts "f${band}_ghz = [ghz [dict get $results $band mid]]" }
    if {![have $band {low mid high}]} { continue }
    set low [dict get $results $band low]
    set centre [dict get $results $band mid]
    set high [dict get $results $band high]
    if {[catch {ring::slope $low $centre $high $step} slope]} {
        puts stderr "band $band: $slope"
        incr failures
        continue
    }
    lassign $slope kvco ratio
    puts "kvco${band}_mhz_v = [format %.1f [expr {$kvco / 1e6}]]"
    puts "kratio${band} = [format %.3f $ratio]"
    puts "span${band}_pct = [format %.2f [expr {100.0 * ($high - $low) / (2.0 * $centre)}]]"
}
for {set band 0} {$band < 8} {incr band} {
    if {[have $band {low high}]} {
        lappend spans [list [dict get $results $band low] [dict get $results $band high]]
    }
}
if {[llength $spans] == 8} {
    puts "overlap_pct = [format %.2f [ring::overlap $spans]]"
} else {
    puts stderr "ring: overlap needs both ends of every band"
    incr failures
}

# fully steered control
set running 1
foreach band {0 7} {
    foreach tag {steer_low steer_high} {
        if {[have $band $tag]} {
            puts "f${band}_${tag}_ghz = [ghz [dict get $results $band $tag]]"
        } else {
            set running 0
        }
    }
}
puts "oscillates_steered = $running"

# supplies and terminal voltages over every run
if {[llength $logs]} {
    set avdd_values [lmap log $logs { expr {-1000.0 * [ring::value $log avdd_avg]} }]
    set ring_values [lmap log $logs { expr {1000.0 * [ring::value $log ring_avg]} }]
    set avdd [tcl::mathfunc::max {*}$avdd_values]
    set ring [tcl::mathfunc::max {*}$ring_values]
    puts "avdd_ma = [format %.3f $avdd]"
    puts "ring_ma = [format %.3f $ring]"
    puts "buffer_ma = [format %.3f [tcl::mathfunc::max {*}[lmap total $avdd_values tails $ring_values { expr {$total - $tails} }]]]"
    set all [join $logs \n]
    puts "lvmos_max_v = [format %.3f [ring::worst $all lvmos_*]]"
    puts "hbt_vce_max_v = [format %.3f [ring::worst $all hbt_*]]"
    puts "hvmos_vdb_max_v = [format %.3f [ring::worst $all hvmos_*]]"
}

exit [expr {$failures > 0 || !$running}]
