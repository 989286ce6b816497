# ==============================================================================
# logic.tcl                    Logic bench around the phase model, reset test
# ==============================================================================
# Prints failures (failed checks), reset_unknowns and logic_cpu_minutes, and
# names every failed check on stderr. It exits non-zero only when a simulation
# cannot be built or run.

set root [file normalize [file join [file dirname [info script]] ..]]

# ------------------------------------------------------------------------------
# Figures and checks
# ------------------------------------------------------------------------------
proc figures_of {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# A figure that is missing, not a number or not finite fails every test.
proc passes {value test bound} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        return 0
    }
    switch -- $test {
        equal              { return [expr {$value == $bound}] }
        at_least           { return [expr {$value >= $bound}] }
        magnitude          { return [expr {abs($value) <= $bound}] }
        magnitude_at_least { return [expr {abs($value) >= $bound}] }
        range              { return [expr {$value >= [lindex $bound 0] && $value <= [lindex $bound 1]}] }
    }
    return 0
}

# Failed checks of one case, each as "case.figure: value, wanted test bound"
proc failed_checks {case figures checks} {
    set failed {}
    foreach {name test bound} $checks {
        set value missing
        if {[dict exists $figures $name]} { set value [dict get $figures $name] }
        if {![passes $value $test $bound]} {
            lappend failed "$case.$name: $value, wanted $test $bound"
        }
    }
    return $failed
}

# The tests source this file for the procedures above only.
if {[info exists logic_procedures_only]} { return }

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set dir [file normalize $env(SIGNOFF_DIR)]
} else {
    set dir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] logic_bench_[pid]]
}
file mkdir $dir

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
set rtl [lmap name {maglock_pkg maglock_pi maglock_regs maglock_logic} {
    file join $root rtl $name.sv
}]
set model [file join $root tests maglock_plant.sv]

proc build {name sources} {
    global dir
    set image [file join $dir $name.vvp]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        fail "iverilog could not build $name: $message"
    }
    return $image
}

set reset_image [build reset [concat $rtl [list [file join $root tests tb_maglock_reset.sv]]]]
set bench_image [build bench [concat $rtl [list $model [file join $root tests tb_maglock_bench.sv]]]]

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
set cpu_seconds 0.0

proc simulate {name image args} {
    global dir cpu_seconds
    set log [file join $dir $name.log]
    set cpu_file [file join $dir $name.cpu]
    if {[catch {exec /usr/bin/time -f "%U %S" -o $cpu_file vvp -n $image {*}$args > $log 2>@1} message]} {
        fail "vvp failed on $name ($message), see $log"
    }
    set in [open $cpu_file r]
    set times [read $in]
    close $in
    set cpu_seconds [expr {$cpu_seconds + [expr [join [lrange $times end-1 end] +]]}]
    set in [open $log r]
    set text [read $in]
    close $in
    return $text
}

# reset test
set reset_text [simulate reset $reset_image]
set reset [figures_of $reset_text]
if {![dict exists $reset reset_unknowns] || ![string is integer -strict [dict get $reset reset_unknowns]]} {
    fail "the reset test printed no reset_unknowns, see [file join $dir reset.log]"
}
set reset_unknowns [dict get $reset reset_unknowns]

# ------------------------------------------------------------------------------
# Cases and checks
# ------------------------------------------------------------------------------
# Each check is: figure, test, bound. The lock limit of 25 us is the
# specification's cold start, applied to every relock as well.
set lock_checks {
    lock_us      range {0.001 25}
    cal_fail     equal 0
    offset_ps    magnitude 5
    state_end    equal 4
    inj_end      equal 1
    locked_end   equal 1
}

set cases [list \
    cold_n16      $lock_checks \
    cold_n20      $lock_checks \
    cold_n24      $lock_checks \
    band_edge_n20 $lock_checks \
    error8_n20    [concat $lock_checks {start_error_pct magnitude_at_least 8}] \
    n_change {
        coarse_before          at_least 26
        band_after_write       equal 1
        codes_mid_after_write  equal 1
        inj_after_write        equal 0
        relock_us              range {0.001 25}
        cal_fail               equal 0
        offset_ps              magnitude 5
        inj_end                equal 1
        locked_end             equal 1
    } \
    drift_ramp {
        lock_us          range {0.001 25}
        ramp_ps          at_least 10
        offset_worst_ps  magnitude 2
        track_exits      equal 0
        state_end        equal 4
        locked_end       equal 1
        inj_end          equal 1
    } \
    temperature {
        lock_us          range {0.001 25}
        ramp_ps          at_least 145
        offset_worst_ps  magnitude 5
        carries          at_least 1
        jumps            at_least 1
        track_exits      equal 0
        cal_fail         equal 0
        state_end        equal 4
        locked_end       equal 1
    } \
    long_track {
        lock_us          range {0.001 25}
        offset_worst_ps  magnitude 5
        track_exits      equal 0
        state_end        equal 4
        locked_end       equal 1
        inj_end          equal 1
    } \
    inj_toggle {
        acquire_after_clear        equal 1
        lock_without_injection_us  range {0.001 25}
        calibrate_after_set        equal 1
        relock_us                  range {0.001 25}
        cal_fail                   equal 0
        inj_end                    equal 1
        locked_end                 equal 1
    } \
    loss_relock {
        lost        equal 1
        relock_us   range {0.001 25}
        cal_fail    equal 0
        offset_ps   magnitude 5
        inj_end     equal 1
        locked_end  equal 1
    } \
    cal_impossible {
        lock_without_injection_us  range {0.001 25}
        cal_fail                   equal 1
        inj_end                    equal 0
        locked_end                 equal 1
        state_end                  equal 4
        track_exits                equal 0
    } \
]

set failures 0
set failed {}

foreach {case checks} $cases {
    set text [simulate $case $bench_image +case=$case +seed=1]
    set figures [figures_of $text]
    if {![dict exists $figures case_end]} {
        fail "case $case ended without its last line, see [file join $dir $case.log]"
    }
    dict for {name value} $figures {
        if {$name in {case case_end}} continue
        puts "${case}_$name = $value"
    }
    set misses [failed_checks $case $figures $checks]
    incr failures [llength $misses]
    lappend failed {*}$misses
}

foreach line $failed {
    puts stderr "failed check $line"
}

puts "failures = $failures"
puts "reset_unknowns = $reset_unknowns"
puts [format "logic_cpu_minutes = %.2f" [expr {$cpu_seconds / 60.0}]]
