# ==============================================================================
# test_pins.tcl                Tests of the logic input pin check
# ==============================================================================
package require tcltest
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root scripts pins.tcl]
set cases  [file join $root tests cases]

# pins.tcl in a tclsh of its own; returns its output and then its exit code
proc pins {args} {
    set status [catch {exec tclsh $::script {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        lassign [dict get $options -errorcode] kind - code
        if {$kind ne "CHILDSTATUS"} { error $output }
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return "$output\nexit $code"
}

proc case {rtl netlist args} {
    pins --rtl [file join $::cases $rtl] --netlist [file join $::cases $netlist] {*}$args
}

# ------------------------------------------------------------------------------
# Top netlist
# ------------------------------------------------------------------------------
test pins-1.1 {every analog input of maglock_logic is a pin of maglock} -body {
    pins
} -match glob -result {*pins_missing = 0
exit 0}

# ------------------------------------------------------------------------------
# Own netlists
# ------------------------------------------------------------------------------
test pins-2.1 {three analog inputs on kit buffers, register inputs left out} -body {
    case pins_logic.sv pins_good.sp
} -result {pin clk_logic ok (xbclk sg13g2_buf_4)
pin tdc_q ok (xbq sg13g2_buf_1)
pin div ok (xbdiv sg13g2_buf_1)
pins_missing = 0
exit 0}

test pins-2.2 {div left as an internal net} -body {
    case pins_logic.sv pins_no_div.sp
} -match glob -result {*pin div missing
pins_missing = 1
exit 1}

test pins-2.3 {div driven by MOS devices, a kit cell only reading it} -body {
    case pins_logic.sv pins_div_mos.sp
} -match glob -result {*pin div not driven by a kit cell
pins_missing = 1
exit 1}

test pins-2.4 {div driven by a block of the design} -body {
    case pins_logic.sv pins_div_block.sp
} -match glob -result {*pin div not driven by a kit cell
pins_missing = 1
exit 1}

test pins-2.5 {pins and a cell name on continuation lines} -body {
    case pins_logic.sv pins_continued.sp
} -match glob -result {*pin tdc_q ok (xbq sg13g2_buf_1)
pin div ok (xbdiv sg13g2_buf_1)
pins_missing = 0
exit 0}

test pins-2.6 {upper case netlist against lower case ports} -body {
    case pins_logic.sv pins_upper.sp
} -match glob -result {*pin div ok (XBDIV sg13g2_buf_1)
pins_missing = 0
exit 0}

test pins-2.7 {div in a comment line between pin lines is no pin} -body {
    case pins_logic.sv pins_star_comment.sp
} -match glob -result {*pin div missing
pins_missing = 1
exit 1}

test pins-2.8 {div in a trailing comment is no pin} -body {
    case pins_logic.sv pins_dollar_comment.sp
} -match glob -result {*pin div missing
pins_missing = 1
exit 1}

# ------------------------------------------------------------------------------
# Inputs that cannot be read
# ------------------------------------------------------------------------------
test pins-3.1 {missing RTL file} -body {
    case no_such_logic.sv pins_good.sp
} -match glob -result {error: cannot read *no_such_logic.sv
exit 1}

test pins-3.2 {missing netlist} -body {
    case pins_logic.sv no_such_netlist.sp
} -match glob -result {error: cannot read *no_such_netlist.sp
exit 1}

test pins-3.3 {module not in the file} -body {
    case pins_logic.sv pins_good.sp --module maglock_regs
} -match glob -result {error: *no module maglock_regs
exit 1}

test pins-3.4 {subckt not in the file} -body {
    case pins_logic.sv pins_good.sp --subckt maglock_top
} -match glob -result {error: *no subckt maglock_top
exit 1}

test pins-3.5 {subckt without .ends} -body {
    case pins_logic.sv pins_no_ends.sp
} -match glob -result {error: *has no .ends
exit 1}

test pins-3.6 {garbled line in the port list} -body {
    case pins_garbled.sv pins_good.sp
} -match glob -result {error: *line 7: cannot read port line 'inptu  logic*div,'
exit 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
