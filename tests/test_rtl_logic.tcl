# ==============================================================================
# test_rtl_logic.tcl           Icarus checks of the logic and its sequencer
# ==============================================================================
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set temp [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set build [file join $temp maglock_rtl_[pid]]
file mkdir $build

set rtl [lmap name {maglock_pkg maglock_pi maglock_regs maglock_logic} {
    file join $root rtl $name.sv
}]

# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------
proc build {name sources} {
    global build
    set image [file join $build $name.vvp]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        puts $message
        return ""
    }
    return $image
}

proc run {image args} {
    if {$image eq ""} { return "" }
    catch {exec vvp -n $image {*}$args 2>@1} output
    return $output
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\d+)\$" $output -> value]} {
        return $value
    }
    return missing
}

proc errors_of {output} {
    foreach line [split $output \n] {
        if {[string match error:* $line] || [string match unknown:* $line]} { puts $line }
    }
}

set cases_dir [file join $root tests cases]
set cosim [build cosim [concat $rtl [list [file join $root model maglock_cosim.sv] \
                                        [file join $root tests tb_maglock_cosim.sv]]]]

# Runs the wrapper testbench in a folder of its own with the named case files
# (target name and file in tests/cases) and any plusargs, and returns its
# output, gains.txt and loop_gain.txt.
proc run_cosim {name files args} {
    global build cosim cases_dir
    set folder [file join $build $name]
    file mkdir $folder
    foreach {target source} $files {
        file copy [file join $cases_dir $source] [file join $folder $target]
    }
    set here [pwd]
    cd $folder
    set output [run $cosim {*}$args]
    cd $here
    set logs {}
    foreach log {gains.txt loop_gain.txt} {
        set lines missing
        if {[file readable [file join $folder $log]]} {
            set in [open [file join $folder $log] r]
            set lines [lmap line [split [string trim [read $in]] \n] {
                list [format %.4e [lindex $line 0]] {*}[lrange $line 1 end]
            }]
            close $in
        }
        lappend logs $lines
    }
    return [list $output {*}$logs]
}

set unit     [build unit [concat $rtl [list [file join $root tests tb_maglock_logic.sv]]]]
set reset    [build reset [concat $rtl [list [file join $root tests tb_maglock_reset.sv]]]]
set sequence [build sequence [concat $rtl [list [file join $root tests maglock_plant.sv] \
                                                  [file join $root tests tb_maglock_sequence.sv]]]]

set unit_output  [run $unit]
set reset_output [run $reset]
set cases {sequence 12 injection 5 cal_fail 4 skips 6 trim 6}
foreach {case count} $cases {
    set case_output($case) [run $sequence +case=$case]
}
lassign [run_cosim writes {preset.hex cosim_preset.hex cycle_writes.txt cosim_cycle_writes.txt
                            writes.txt cosim_writes.txt} +loop_gain] cosim_output cosim_gains cosim_loop_gain
lassign [run_cosim none {preset.hex cosim_preset.hex}] none_output none_gains none_loop_gain
lassign [run_cosim correction {preset.hex cosim_preset.hex cycle_writes.txt cosim_cycle_writes.txt
                               correction.txt cosim_correction.txt}] correction_output correction_gains
lassign [run_cosim correction_small {preset.hex cosim_preset.hex cycle_writes.txt cosim_cycle_writes.txt
                                     correction.txt cosim_correction_small.txt}] correction_small_output
lassign [run_cosim correction_garbled {preset.hex cosim_preset.hex correction.txt cosim_correction_garbled.txt}] \
    correction_garbled_output
lassign [run_cosim correction_short {preset.hex cosim_preset.hex correction.txt cosim_correction_short.txt}] \
    correction_short_output

proc applied {name} {
    global build
    set path [file join $build $name correction_applied.txt]
    if {![file readable $path]} { return missing }
    set in [open $path r]
    set fields [regexp -all -inline {\S+} [read $in]]
    close $in
    return [list [format %.5e [lindex $fields 0]] {*}[lrange $fields 1 end]]
}
set correction_applied [applied correction]
set correction_garbled_applied [applied correction_garbled]
set correction_small_applied [applied correction_small]
lassign [run_cosim garbled {preset.hex cosim_preset.hex cycle_writes.txt cosim_cycle_garbled.txt}] \
    garbled_output garbled_gains
file delete -force $build

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test rtl-1.1 {logic and testbenches compile} {
    expr {$unit ne "" && $reset ne "" && $sequence ne ""}
} {1}

test rtl-1.2 {every register and filter check ran} {
    figure $unit_output rtl_checks
} {55}

test rtl-1.3 {no register or filter check failed} {
    errors_of $unit_output
    figure $unit_output rtl_errors
} {0}

test rtl-2.1 {reset test sampled every output} {
    figure $reset_output reset_samples
} {466}

test rtl-2.2 {no unknown output bit after reset} {
    errors_of $reset_output
    figure $reset_output reset_unknowns
} {0}

set number 1
foreach {case count} $cases {
    test rtl-3.$number "sequencer case $case ran every check" {
        figure $case_output($case) sequence_checks
    } $count
    test rtl-3.[incr number] "sequencer case $case passed" {
        errors_of $case_output($case)
        figure $case_output($case) sequence_errors
    } {0}
    incr number
}

# ------------------------------------------------------------------------------
# Writes through the co-simulation wrapper
# ------------------------------------------------------------------------------
test rtl-4.1 {wrapper testbench compiles} {
    expr {$cosim ne ""}
} {1}

test rtl-4.2 {the FINE write of cycle 5 is taken on edge 6} {
    figure $cosim_output fine_write_edge
} {6}

test rtl-4.3 {a timed write at 50 ns is still taken on the edge at 56 ns} {
    figure $cosim_output band_write_edge
} {4}

test rtl-4.4 {gains logged at the first logic edge and when the GAIN write of cycle 8 lands on edge 9} {
    set cosim_gains
} {{5.0100e-10 5 0} {9.6001e-08 9 1}}

test rtl-4.5 {without cycle_writes.txt no write lands and the gains are logged once} {
    list [regexp -line {^fine_write_edge = -1$} $none_output] $none_gains
} {1 {{5.0100e-10 5 0}}}

test rtl-4.13 {a loop gain measurement completing at 120 ns is logged once with its change and Ki} {
    set cosim_loop_gain
} {{1.2000e-07 -40 64 0 9 0}}

test rtl-4.14 {without a loop gain measurement loop_gain.txt stays empty} {
    set none_loop_gain
} {}

test rtl-4.7 {a ring at 3.003 GHz against 3.0 GHz expected at 190 kHz a code moves the fine code by -16} {
    set correction_applied
} {3.00300e+09 -16 48}

test rtl-4.8 {the FINE write of cycle 5 is moved by the same -16 codes} {
    list [figure $correction_output fine_final] [regexp -line {^fine_write_edge = -1$} $correction_output]
} {1184 1}

test rtl-4.9 {without correction.txt the FINE write keeps its value} {
    figure $cosim_output fine_final
} {1200}

test rtl-4.12 {a difference of 16 codes under a least correction of 17 leaves the codes} {
    list $correction_small_applied [figure $correction_small_output fine_final]
} {{3.00300e+09 0 48} 1200}

test rtl-4.10 {a garbled correction.txt is an error} {
    list [regexp -line {^Error: maglock_cosim: cannot read correction.txt} $correction_garbled_output] \
         $correction_garbled_applied
} {1 missing}

test rtl-4.11 {a correction window with too few ring edges is an error} {
    regexp -line {^Error: maglock_cosim: [0-7] ring edges in the correction window} $correction_short_output
} {1}

test rtl-4.6 {a garbled line of cycle_writes.txt stops the run before any edge} {
    list [regexp -line {^Error: maglock_cosim: cycle_writes.txt line 3: .*0x92} $garbled_output] \
         [regexp {garbled cycle_writes.txt} $garbled_output] \
         [figure $garbled_output fine_write_edge]
} {1 1 missing}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
