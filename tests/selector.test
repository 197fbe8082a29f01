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

cleanupTests
