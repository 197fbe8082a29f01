package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/benches/selector/stress.tcl

set netlist {
.subckt pair avdd vss vbn in out
* comment
xq1 out in tail vss npn13G2 Nx=1
xq2 avdd in
+ tail vss npn13G2 Nx=1
xm1 tail vbn 0 vss sg13_lv_nmos w=4e-6 l=1e-6
.ends
.subckt cell avdd vss vbn q_p q_n
xpair avdd vss vbn q_p q_n pair
.ends
xtop supply 0 bias p n cell
.control
xignored a b c npn13G2
.endc
}

proc devices {text} {
    lassign [stress::parse $text] cells top
    return [stress::flatten $cells $top]
}

# voltages of the netlist above: q1 and q2 share the tail on the nmos drain
proc voltages {q2_collector} {
    return [dict create v(supply) $q2_collector v(bias) 0.6 v(p) 2.0 v(n) 2.3 v(xtop.xpair.tail) 0.8]
}

test selector-1 {subcircuits keep their ports and join continuation lines, control blocks are skipped} -body {
    lassign [stress::parse $netlist] cells top
    list [dict get $cells pair ports] [lindex [dict get $cells pair body] 1] $top
} -result {{avdd vss vbn in out} {xq2 avdd in tail vss npn13g2 nx=1} {{xtop supply 0 bias p n cell}}}

test selector-2 {flattened devices carry ngspice node names} -body {
    lmap device [devices $netlist] { lrange $device 0 2 }
} -result {{cell xtop {{avdd supply} {vss 0} {vbn bias} {q_p p} {q_n n}}} {pair xtop.xpair {{avdd supply} {vss 0} {vbn bias} {in p} {out n}}} {npn13G2 xtop.xpair.xq1 {{c n} {b p} {e xtop.xpair.tail} {bn 0}}} {npn13G2 xtop.xpair.xq2 {{c supply} {b p} {e xtop.xpair.tail} {bn 0}}} {sg13_lv_nmos xtop.xpair.xm1 {{d xtop.xpair.tail} {g bias} {s 0} {b 0}}}}

test selector-3 {known figures: largest vce, reversed junction, tail and lv terminals} -body {
    set figures [stress::figures [devices $netlist] [voltages 2.5] xtop cell]
    lmap name {hbt_vce_max_v hbt_vce_at reverse_vbe_max_v tail_vce_min_v tail_vce_at tail_max_v lv_max_v lv_at cleared_swing_min_v} {
        set value [dict get $figures $name]
        if {[string is double $value]} { format %.3f $value } else { set value }
    }
} -result {1.700 xtop.xpair.xq2 -1.200 1.500 xtop.xpair.xq1 0.800 0.800 {xtop.xpair.xm1 d-s} 0.300}

test selector-4 {the worst vce is found whichever device holds it} -body {
    set low [stress::figures [devices $netlist] [voltages 1.9] xtop. {}]
    list [format %.3f [dict get $low hbt_vce_max_v]] [dict get $low hbt_vce_at] [format %.3f [dict get $low tail_vce_min_v]] [dict get $low tail_vce_at]
} -result {1.500 xtop.xpair.xq1 1.100 xtop.xpair.xq2}

test selector-5 {a reversed base-emitter junction and a low cleared output are reported} -body {
    set values [voltages 2.5]
    dict set values v(p) 0.2
    dict set values v(n) 0.1
    set figures [stress::figures [devices $netlist] $values xtop cell]
    list [format %.3f [dict get $figures reverse_vbe_max_v]] [format %.3f [dict get $figures cleared_swing_min_v]] [format %.3f [dict get $figures lv_max_v]]
} -result {0.600 -0.100 0.800}

test selector-6 {an lv device across more than the rule is found on its worst pair, bulk included} -body {
    set values [voltages 2.5]
    dict set values v(xtop.xpair.tail) 1.5
    set figures [stress::figures [devices $netlist] $values xtop. {}]
    list [format %.3f [dict get $figures lv_max_v]] [dict get $figures lv_at]
} -result {1.500 {xtop.xpair.xm1 d-s}}

test selector-7 {a node missing from the operating point fails} -body {
    set values [voltages 2.5]
    dict unset values v(xtop.xpair.tail)
    stress::figures [devices $netlist] $values xtop. {}
} -returnCodes error -result {voltage: no node xtop.xpair.tail in the operating point}

test selector-8 {a prefix that holds no device fails} -body {
    stress::figures [devices $netlist] [voltages 2.5] xnone. {}
} -returnCodes error -result {figures: no hbt or lv mos under 'xnone.'}

test selector-9 {a garbled netlist fails} -body {
    list [catch {stress::parse ".subckt a x\nr1 x 0 1k\n"} first] $first \
         [catch {stress::parse ".ends\n"} second] $second \
         [catch {devices ".subckt a x y\nxq x y npn13G2\n.ends\nxa n m a\n"} third] $third
} -result {1 {parse: subcircuit a has no .ends} 1 {parse: .ends outside a subcircuit} 1 {flatten: xa.xq has 2 nodes, npn13G2 takes 4}}

set clocks [dict create v(x.xflop0.clock_p) 1.45 v(x.xflop0.clock_n) 1.19 v(x.xflop1.clock_p) 1.20 v(x.xflop1.clock_n) 1.46 v(x.clear) 1.65]

test selector-10 {clear margins against the highest and the lowest clock, whichever flop holds them} -body {
    set low [dict replace $clocks v(x.clear) 0.95]
    list [format %.3f [stress::clear_margin $clocks x.clear v(x.xflop*.clock_?) 4 1]] \
         [format %.3f [stress::clear_margin $low x.clear v(x.xflop*.clock_?) 4 0]]
} -result {0.190 0.240}

test selector-11 {a missing clock node or clear node fails} -body {
    list [catch {stress::clear_margin [dict remove $clocks v(x.xflop1.clock_n)] x.clear v(x.xflop*.clock_?) 4 1} first] $first \
         [catch {stress::clear_margin [dict remove $clocks v(x.clear)] x.clear v(x.xflop*.clock_?) 4 1} second] $second
} -result {1 {clear_margin: 3 clock nodes match v(x.xflop*.clock_?), expected 4} 1 {voltage: no node x.clear in the operating point}}

test selector-12 {limits judge each figure in its own sense, and absent figures are skipped} -body {
    set limits {vce max 1.6 swing min 0.25 other min 1}
    list [stress::failures {vce 1.61 swing 0.30} $limits] [stress::failures {vce 1.59 swing 0.24} $limits] \
         [stress::failures {vce 1.2 swing 0.3} $limits] [stress::failures {swing 0.1 vce 2.0} $limits]
} -result {vce swing {} {vce swing}}

test selector-13 {a figure that is not a number fails} -body {
    stress::failures {vce nan} {vce max 1.6}
} -returnCodes error -result {failures: vce is 'nan', not a number}

# the judging of the release deck on stub waveforms: tc every 2.6 ns from 10 ns, windows a
# sixth of a nanosecond apart, clear falling from 1.75 to 1.05 V between 8.5 and 9 ns
proc release_control {} {
    set file [open [file join $::root benches selector release.sp]]
    set text [read $file]
    close $file
    if {![regexp {\n(\.control\n.*\n\.endc)\n} $text -> control]} { error "release.sp has no control block" }
    return $control
}

proc release_stub {args} {
    array set option {lost {} clear_end 9n pointer 0 drop {}}
    array set option $args
    set period 656p
    set lines [list "release stub" ".param period=$period release=8n" ".csparam period={period} release={release}"]
    lappend lines ".subckt selector"
    lappend lines "vclear clear 0 pwl(0 1.75 8.5n 1.75 $option(clear_end) 1.05)"
    if {$option(drop) ne "cascode"} { lappend lines "vcascode cascode 0 pwl(0 2.5 8.5n 2.5 $option(clear_end) 1.77)" }
    foreach index {0 1 2 3 4 5 6 7} {
        set delay [expr {10.3e-9 + $index * 82e-12 + ($index in $option(lost) ? 2.6e-9 : 0)}]
        lappend lines "vw${index}p window${index}_p 0 pulse(2.2 2.5 $delay 10p 10p 300p 2.6n)"
        lappend lines "vw${index}n window${index}_n 0 pulse(2.5 2.2 $delay 10p 10p 300p 2.6n)"
    }
    lappend lines ".ends" "xsel selector"
    lappend lines "vtcp tc_p 0 pulse(2.2 2.5 10n 10p 10p 600p 2.6n)" "vtcn tc_n 0 pulse(2.5 2.2 10n 10p 10p 600p 2.6n)"
    lappend lines "vph0p ph0_p 0 pulse(2.2 2.5 0 10p 10p 318p $period)" "vph0n ph0_n 0 pulse(2.5 2.2 0 10p 10p 318p $period)"
    set fb [expr {10.3e-9 + $option(pointer) * 82e-12}]
    lappend lines "vfbp fb_p 0 pulse(2.2 2.5 $fb 10p 10p 300p 2.6n)" "vfbn fb_n 0 pulse(2.5 2.2 $fb 10p 10p 300p 2.6n)"
    foreach bit {0 1 2} {
        set high [expr {($option(pointer) >> $bit) & 1}]
        lappend lines "vp${bit}p p${bit}_p 0 [expr {$high ? 2.5 : 2.2}]" "vp${bit}n p${bit}_n 0 [expr {$high ? 2.2 : 2.5}]"
    }
    lappend lines ".tran 1p 18.5n 0 5p" [release_control] ".end"
    set folder [makeDirectory release_stub]
    set deck [file join $folder stub.sp]
    set file [open $deck w]
    puts $file [join $lines \n]
    close $file
    set status [catch {exec ngspice -b $deck 2>@1} output]
    set figures {}
    foreach name {first_windows_opened first_fb_pointer} {
        if {[regexp -line "^$name = (\\S+)" $output -> value]} { lappend figures $value } else { lappend figures none }
    }
    set margin [expr {[regexp -line {^clear_release_margin_ps = (\S+)} $output -> value] ? round($value) : "none"}]
    return [list $status {*}$figures $margin]
}

test selector-14 {release: every window and fb at P = 0 in the first terminal count, clear released 1.5 ns ahead of the first edge} -body {
    release_stub
} -result {0 8 0 1537}

test selector-15 {release: a window that first opens at the second terminal count fails} -body {
    list [release_stub lost 2] [release_stub lost {0 4 6}]
} -result {{1 6 0 1537} {1 2 0 1537}}

test selector-16 {release: fb first rising at P = 7, or the clear settling after the first edge, fails} -body {
    list [release_stub pointer 7] [release_stub clear_end 10.8n]
} -result {{1 8 7 1537} {1 8 0 -135}}

test selector-17 {release: a missing vector fails} -body {
    release_stub drop cascode
} -result {1 none none none}

cleanupTests
