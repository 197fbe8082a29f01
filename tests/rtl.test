package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval rtl {}

# exit code and merged output of a tool, an error when the tool is not installed
proc rtl::run {args} {
    set tool [lindex $args 0]
    if {[auto_execok $tool] eq ""} { error "$tool: not found" }
    set code [catch {exec {*}$args 2>@1} output options]
    if {$code && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} { error "$tool: $output" }
    return [list $code $output]
}

proc rtl::sources {folder} {
    set sources [lsort [glob -nocomplain -directory $folder *.sv]]
    if {[llength $sources] == 0} { error "no sources in $folder" }
    return $sources
}

proc rtl::with_env {settings script} {
    set saved {}
    foreach {name value} $settings {
        if {[info exists ::env($name)]} { dict set saved $name $::env($name) }
        set ::env($name) $value
    }
    try {
        uplevel 1 $script
    } finally {
        foreach {name value} $settings {
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            } else {
                unset ::env($name)
            }
        }
    }
}

# verilator prints nothing but its report lines when the code is clean
proc rtl::lint {folder} {
    lassign [rtl::run verilator --lint-only -Wall --top-module serfrac_logic {*}[rtl::sources $folder]] code output
    set problems [lsearch -all -inline -not -regexp [split $output \n] {^(- .*)?$}]
    if {$code} { error "lint: exit $code\n$output" }
    if {[llength $problems] > 0} { error "lint: [join $problems \n]" }
    return {}
}

# icarus prints nothing at all when the code is clean
proc rtl::compile {folder} {
    set image [file join [temporaryDirectory] rtl_compile.vvp]
    lassign [rtl::run iverilog -g2012 -s serfrac_logic -o $image {*}[rtl::sources $folder]] code output
    file delete $image
    if {$code || [string trim $output] ne ""} { error "compile: $output" }
    return {}
}

# cell count that stat reports when the synthesis script runs on a folder of sources
proc rtl::synth {folder netlist {kit {}}} {
    set settings [list RTL_DIR $folder RTL_NETLIST $netlist]
    if {$kit ne ""} { lappend settings PDK_ROOT $kit }
    rtl::with_env $settings {
        lassign [rtl::run yosys -c [file join $::root rtl synth.tcl]] code output
    }
    if {$code} {
        set reasons [lsearch -all -inline -regexp [split $output \n] {^(synth:|ERROR:)}]
        error "synth: exit $code [join $reasons {; }]"
    }
    if {![regexp -line {^[ \t]*([0-9]+)([ \t]+[^ \t]+)?[ \t]+cells$} $output -> cells]} {
        error "synth: no cell count in the stat report"
    }
    if {![file exists $netlist]} { error "synth: no netlist at $netlist" }
    return $cells
}

# a folder holding one planted serfrac_logic
proc rtl::fault {name text} {
    set folder [file join [temporaryDirectory] rtl_faults $name]
    file mkdir $folder
    set file [open [file join $folder serfrac_logic.sv] w]
    puts -nonewline $file $text
    close $file
    return $folder
}

set rtl::unused_signal {module serfrac_logic (
    input  logic a,
    output logic q
);
    logic spare;
    assign q = a;
endmodule
}

set rtl::narrow_port {module serfrac_part (
    input  logic [1:0] a,
    output logic       q
);
    assign q = ^a;
endmodule

module serfrac_logic (
    input  logic a,
    output logic q
);
    serfrac_part part (.a(a), .q(q));
endmodule
}

set rtl::latch {module serfrac_logic (
    input  logic enable,
    input  logic data,
    output logic q
);
    always_latch begin
        if (enable) q = data;
    end
endmodule
}

set rtl::loop {module serfrac_logic (
    input  logic a,
    output logic q
);
    logic b;
    assign b = a ^ q;
    assign q = !b;
endmodule
}

set rtl::wire_only {module serfrac_logic (
    input  logic a,
    output logic q
);
    assign q = a;
endmodule
}

# lint

test rtl-lint {the RTL is clean under verilator -Wall} -body {
    rtl::lint [file join $root rtl]
} -result {}

test rtl-lint-fault {an unused signal is reported} -body {
    rtl::lint [rtl::fault unused $rtl::unused_signal]
} -returnCodes error -match glob -result {lint:*UNUSED*}

test rtl-lint-missing {verilator missing from the path fails} -setup {
    auto_reset
    set empty [file join [temporaryDirectory] rtl_faults nopath]
    file mkdir $empty
} -body {
    rtl::with_env [list PATH $empty] { rtl::lint [file join $root rtl] }
} -cleanup {
    auto_reset
} -returnCodes error -result {verilator: not found}

test rtl-no-sources {a folder without sources fails} -body {
    file mkdir [file join [temporaryDirectory] rtl_faults none]
    rtl::lint [file join [temporaryDirectory] rtl_faults none]
} -returnCodes error -match glob -result {no sources in *}

# icarus

test rtl-compile {the RTL compiles in icarus with -g2012 and no message} -body {
    rtl::compile [file join $root rtl]
} -result {}

test rtl-compile-fault {a port width warning is reported} -body {
    rtl::compile [rtl::fault narrow $rtl::narrow_port]
} -returnCodes error -match glob -result {compile:*expects 2 bit*}

test rtl-compile-missing {iverilog missing from the path fails} -setup {
    auto_reset
    set empty [file join [temporaryDirectory] rtl_faults nopath]
    file mkdir $empty
} -body {
    rtl::with_env [list PATH $empty] { rtl::compile [file join $root rtl] }
} -cleanup {
    auto_reset
} -returnCodes error -result {iverilog: not found}

# synthesis

test rtl-synth {serfrac_logic maps onto the kit's cells with flops and no latch} -body {
    set netlist [file join $root build rtl serfrac_logic.v]
    set cells [rtl::synth [file join $root rtl] $netlist]
    set file [open $netlist]
    set text [read $file]
    close $file
    list [expr {$cells > 0}] [regexp {module serfrac_logic} $text] [regexp {sg13g2_dfrbpq_1} $text] [regexp {sg13g2_dl[hl]} $text]
} -result {1 1 1 0}

test rtl-synth-latch {a latch fails} -body {
    rtl::synth [rtl::fault latch $rtl::latch] [file join [temporaryDirectory] rtl_faults latch.v]
} -returnCodes error -match glob -result {synth: exit 1 *latch inferred*}

test rtl-synth-loop {a combinational loop fails} -body {
    rtl::synth [rtl::fault loop $rtl::loop] [file join [temporaryDirectory] rtl_faults loop.v]
} -returnCodes error -match glob -result {synth: exit 1 *check -assert*}

test rtl-synth-empty {a netlist without cells fails} -body {
    rtl::synth [rtl::fault wire_only $rtl::wire_only] [file join [temporaryDirectory] rtl_faults wire_only.v]
} -returnCodes error -match glob -result {synth: exit 1 *no cells*}

test rtl-synth-kit {a kit that is not installed fails} -body {
    rtl::synth [file join $root rtl] [file join [temporaryDirectory] rtl_faults nokit.v] [file join [temporaryDirectory] nokit]
} -returnCodes error -match glob -result {synth: exit 1 *no liberty*}

test rtl-synth-missing {yosys missing from the path fails} -setup {
    auto_reset
    set empty [file join [temporaryDirectory] rtl_faults nopath]
    file mkdir $empty
} -body {
    rtl::with_env [list PATH $empty] {
        rtl::synth [file join $root rtl] [file join [temporaryDirectory] rtl_faults nopath.v]
    }
} -cleanup {
    auto_reset
} -returnCodes error -result {yosys: not found}

# the loss-of-lock threshold is set on one line only

test rtl-threshold {LOL_THRESHOLD is given a value on exactly one line} -body {
    set found {}
    foreach path [rtl::sources [file join $root rtl]] {
        set file [open $path]
        foreach line [split [read $file] \n] {
            if {[regexp {LOL_THRESHOLD\s*=} $line]} { lappend found [string trim $line] }
        }
        close $file
    }
    set found
} -result {{localparam LOL_THRESHOLD = 2;}}

file delete -force [file join [temporaryDirectory] rtl_faults]
cleanupTests
