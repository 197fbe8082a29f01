package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches divider stress.tcl]

set netlist {
.subckt pair a b vbn vdd vss
XQ1 vdd a t vss npn13G2 Nx=1
XM1 t vbn
+ s vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XR1 s vss vss rppd w=0.5e-6 l=3.58e-6 m=1 b=0
.ends
.subckt top vdd vss in bias
xleft in mid bias vdd vss pair
XM2 mid bias 0 vss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends
}

# ngspice's expression for a running maximum or minimum, evaluated by Tcl
proc evaluate {line values} {
    regexp {^let (\w+) = (.*)$} $line -> name expression
    set expression [string map [list $name [dict get $values $name]] $expression]
    dict for {node value} $values {
        set expression [string map [list "v($node)" $value] $expression]
    }
    return [expr $expression]
}

test divider-1 {devices below nested subcircuits get ngspice's names and the deck's nets} -body {
    set subckts [stress::parse $netlist]
    stress::flatten $subckts top xdut {vdd avdd vss 0 in clk bias ib}
} -result {{npn13G2 xdut.xleft.xq1 {avdd clk xdut.xleft.t 0}} {sg13_lv_nmos xdut.xleft.xm1 {xdut.xleft.t ib xdut.xleft.s 0}} {rppd xdut.xleft.xr1 {xdut.xleft.s 0 0}} {sg13_hv_nmos xdut.xm2 {xdut.mid ib 0 0}}}

test divider-2 {every terminal pair of an lv mos, the hbt and tail rules and the hv drain} -body {
    set subckts [stress::parse $netlist]
    set lines [stress::lines [stress::flatten $subckts top xdut {vdd avdd vss 0 in clk bias ib}]]
    list [llength [lsearch -all $lines "let lv =*"]] [llength [lsearch -all $lines "let vce =*"]] \
        [llength [lsearch -all $lines "let vbe_reverse =*"]] [llength [lsearch -all $lines "let tail_vce =*"]] \
        [llength [lsearch -all $lines "let tail_vds =*"]] [llength [lsearch -all $lines "let hv_vdb =*"]]
} -result {6 1 1 1 1 1}

test divider-3 {the running maximum keeps the larger value in either order} -body {
    set line [stress::raise lv "abs(v(a)-v(b))"]
    list [evaluate $line {lv 0.5 a 2.0 b 0.7}] [evaluate $line {lv 1.4 a 2.0 b 0.7}] [evaluate $line {lv 0.5 a 0.7 b 2.0}]
} -result {1.3 1.4 1.3}

test divider-4 {the running minimum keeps the smaller value in either order} -body {
    set line [stress::lower tail_vce "v(c)-v(e)"]
    lmap values {{tail_vce 10 c 1.0 e 0.6} {tail_vce 0.2 c 1.0 e 0.6} {tail_vce 10 c 0.6 e 1.0}} { format %.3f [evaluate $line $values] }
} -result {0.400 0.200 -0.400}

test divider-5 {the reverse base-emitter voltage has the right sign} -body {
    set subckts [stress::parse ".subckt one c b e\nXQ1 c b e 0 npn13G2\nXM1 c b e 0 sg13_lv_nmos\n.ends"]
    set line [lsearch -inline [stress::lines [stress::flatten $subckts one x {c c b b e e}]] "let vbe_reverse =*"]
    list [format %.3f [evaluate $line {vbe_reverse -10 c 2.0 b 0.3 e 0.9}]] [format %.3f [evaluate $line {vbe_reverse -10 c 2.0 b 0.9 e 0.3}]]
} -result {0.600 -0.600}

test divider-6 {an unknown device fails} -body {
    set subckts [stress::parse ".subckt one a b\nXD1 a b nokit_diode\n.ends"]
    stress::lines [stress::flatten $subckts one x {a a b b}]
} -returnCodes error -match glob -result {*no rule for model 'nokit_diode'*}

test divider-7 {a missing subcircuit, a wrong port count and a deck without markers fail} -body {
    set subckts [stress::parse $netlist]
    list [catch {stress::flatten $subckts nothing x {}}] \
        [catch {stress::flatten [stress::parse ".subckt one a\nxa a b pair\n.ends\n.subckt pair a b c\n.ends"] one x {}}] \
        [catch {stress::splice "title\n.control\n.endc" {}}] \
        [catch {stress::top_mapping "xdut a b divider" xdut divider [stress::parse ".subckt divider a b c\n.ends"]}]
} -result {1 1 1 1}

test divider-8 {a netlist with no lv mos or no hbt fails} -body {
    stress::lines [stress::flatten [stress::parse ".subckt one a b\nXQ1 a b 0 0 npn13G2\n.ends"] one x {a a b b}]
} -returnCodes error -match glob -result {*no lv mos or no hbt*}

# the committed decks must carry the lines of the present netlists
foreach {deck pairs} {
    divider/divider_tran.sp {xdut_toggle_2g3 divider xdut_toggle_1g25 divider}
    divider/divider_clear_op.sp {xdut divider}
    div16/div16_tran.sp {xfast div16 xslow div16}
} {
    test divider-deck-[file rootname [file tail $deck]] "the stress lines of $deck are up to date" -body {
        set text [stress::text_of [file join $root benches $deck]]
        expr {[stress::splice $text [stress::deck_lines $root $text $pairs]] eq $text}
    } -result 1
}

cleanupTests
