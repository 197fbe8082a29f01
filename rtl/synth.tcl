set root [file dirname [file dirname [file normalize [info script]]]]

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

proc fail {message} {
    puts stderr "synth: $message"
    exit 1
}

# cells of the given types, listed through a file because select returns nothing to Tcl
proc cells_of {args} {
    yosys select -write $::listing {*}$args
    yosys select -clear
    set file [open $::listing]
    set names [split [string trim [read $file]] \n]
    close $file
    file delete $::listing
    return [lsearch -all -inline -not -exact $names {}]
}

set kit [setting PDK_ROOT /opt/pdk]
set liberty $kit/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set sources_dir [setting RTL_DIR $root/rtl]
set netlist [setting RTL_NETLIST $root/build/rtl/serfrac_logic.v]
set listing [file rootname $netlist].cells

if {![file readable $liberty]} { fail "no liberty at $liberty" }
set sources [lsort [glob -nocomplain -directory $sources_dir *.sv]]
if {[llength $sources] == 0} { fail "no sources in $sources_dir" }
file mkdir [file dirname $netlist]
file delete $netlist

# read and elaborate, with the cells as black boxes so that check sees their pins
yosys read_liberty -lib $liberty
yosys read_slang --top serfrac_logic {*}$sources
yosys hierarchy -check -top serfrac_logic
yosys synth -top serfrac_logic -flatten

# check exits on any problem, a logic loop among them, before abc can break a loop
yosys check -assert

set latches [cells_of t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$sr t:\$_DLATCH* t:\$_SR_*]
if {[llength $latches] > 0} { fail "latch inferred: [join $latches {, }]" }

# map onto the standard cells
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge

yosys check -assert

set unmapped [cells_of t:\$*]
if {[llength $unmapped] > 0} { fail "cells left unmapped: [join $unmapped {, }]" }
if {[llength [cells_of t:sg13g2_*]] == 0} { fail "netlist has no cells" }

yosys stat -liberty $liberty
yosys write_verilog -noattr $netlist
