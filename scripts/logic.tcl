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

# Figures of one model run from its codes.txt: the first time in TRACK with
# lock and injection and without cal_fail, and the state at the end. Unknown
# codes are allowed only before the first logic edge.
proc codes_figures {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set in [open $path r]
    set text [read $in]
    close $in
    set lock_us -1
    set count 0
    set last {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 10} { error "$path line $number: expected 10 columns" }
        if {[string match *x* $line] || [string match *z* [lrange $fields 1 end]]} {
            if {$count} { error "$path line $number: unknown value after the first logic edge" }
            continue
        }
        foreach value $fields {
            if {![string is double -strict $value]} { error "$path line $number: bad value $value" }
        }
        lassign $fields time state band fine coarse delay tdc locked failed injection
        incr count
        if {$lock_us < 0 && $state == 4 && $locked == 1 && $injection == 1 && $failed == 0} {
            set lock_us [expr {$time * 1e6}]
        }
        set last $fields
    }
    if {$count == 0} { error "$path holds no logic cycles" }
    lassign $last time state band fine coarse delay tdc locked failed injection
    return [dict create lock_us [format %.3f $lock_us] state_end $state locked_end $locked \
                inj_end $injection cal_fail $failed]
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
# specification's cold start, applied to every relock as well. A calibration
# that slips the ring by a cycle moves the divided edge by a ring period,
# 333 ps at N = 24.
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
    half_period {
        lock_us        range {0.001 25}
        relock_1_us    range {0.001 25}
        relock_2_us    range {0.001 25}
        relock_3_us    range {0.001 25}
        calibrations   equal 4
        slip_worst_ps  magnitude 50
        cal_fail       equal 0
        offset_ps      magnitude 5
        inj_end        equal 1
        locked_end     equal 1
    } \
    cal_impossible {
        lock_without_injection_us  range {0.001 25}
        cal_fail                   equal 1
        inj_end                    equal 0
        locked_end                 equal 1
        state_end                  equal 4
        track_exits                equal 0
    } \
    cal_near_tap {
        lock_us              range {0.001 25}
        first_search_coarse  equal 19
        calibrated_coarse    equal 18
        target_error_fine    magnitude 1.5
        cal_fail             equal 0
        offset_ps            magnitude 5
        state_end            equal 4
        inj_end              equal 1
        locked_end           equal 1
    } \
    cal_gap {
        lock_without_injection_us  range {0.001 25}
        searches                   equal 2
        cal_fail                   equal 1
        inj_end                    equal 0
        locked_end                 equal 1
        state_end                  equal 4
        track_exits                equal 0
    } \
]

set failures 0
set failed {}

# Figures of a case under its name, and its failed checks counted
proc judge_case {case figures checks} {
    global failures failed
    dict for {name value} $figures {
        if {$name in {case case_end}} continue
        puts "${case}_$name = $value"
    }
    set misses [failed_checks $case $figures $checks]
    incr failures [llength $misses]
    lappend failed {*}$misses
}

proc plant_figures {case text} {
    global dir
    set figures [figures_of $text]
    if {![dict exists $figures case_end]} {
        fail "case $case ended without its last line, see [file join $dir $case.log]"
    }
    return $figures
}

foreach {case checks} $cases {
    judge_case $case [plant_figures $case [simulate $case $bench_image +case=$case +seed=1]] $checks
}

# ------------------------------------------------------------------------------
# TRACK's loop gain at each corner's beta and fine gain
# ------------------------------------------------------------------------------
# A cold start on the plant with its ring and TDC noise (7e-5 of frequency a
# reference cycle and 0.5 ps rms). The tracking bandwidth comes from the change
# that TRACK measured and the Ki that it chose, through scripts/track.py with
# the loop latency of 1.5 reference cycles.
set track_checks {
    gain_us       range {0.001 25}
    ki_measured   equal 1
    track_bw_mhz  range {0.7 1.4}
    cal_fail      equal 0
    state_end     equal 4
    locked_end    equal 1
    inj_end       equal 1
}

proc track_figures {figures beta} {
    global root
    foreach name {gain_change gain_window gain_step ki_shift ki_half} {
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            puts stderr "track.py not run: $name missing"
            return {}
        }
        set $name [expr {int([dict get $figures $name])}]
    }
    if {[catch {exec python3 [file join $root scripts track.py] --change $gain_change \
            --window $gain_window --step $gain_step --ki_shift $ki_shift --ki_half $ki_half \
            --beta $beta --latency 1.5} output]} {
        puts stderr "track.py failed: $output"
        return {}
    }
    return [figures_of $output]
}

foreach beta {0.5 0.85 1.2} {
    foreach fine_ppm {60 70} {
        set case [format "track_gain_beta%03d_ppm%d" [expr {round($beta * 100)}] $fine_ppm]
        set figures [plant_figures $case \
            [simulate $case $bench_image +case=track_gain +seed=1 +beta=$beta +fine_ppm=$fine_ppm]]
        judge_case $case [dict merge $figures [track_figures $figures $beta]] $track_checks
    }
}

# ------------------------------------------------------------------------------
# Cases on the ngspice phase model
# ------------------------------------------------------------------------------
# The deck model/phase_loop.sp runs with typical parameters that match the
# SystemVerilog phase model above: the tuning law of 32 bands from 1.6 to
# 4.0 GHz with a 14 % fine range, beta of 0.7, a delay line of 35 ps coarse and
# 0.7 ps fine steps behind 150 ps, and the counter duty at each N.
set model_dir [file join $dir model]
set model_build [file join $model_dir build]
file mkdir $model_build
if {[catch {exec openvaf [file join $root model phase.va] -o [file join $model_build maglock_phase.osdi] 2>@1} message]} {
    fail "openvaf: $message"
}
set cosim_sources [concat $rtl [list [file join $root model maglock_cosim.sv]]]
if {[catch {exec iverilog -g2012 -s maglock_cosim -o [file join $model_build maglock_cosim.vvp] \
        {*}$cosim_sources 2>@1} message]} {
    fail "iverilog could not build the wrapper: $message"
}

set model_params {
    "* Typical parameters of the logic bench"
    ".param ring_beta        = 0.7"
    ".param inj_path_ps      = 50"
    ".param div_delay_ps     = 180"
    ".param div_duty_n16     = 0.5"
    ".param div_duty_n20     = 0.4"
    ".param div_duty_n24     = 0.5"
    ".param tdc_delay_ps     = 25"
    ".param tdc_offset_ps    = 2"
    ".func ring_ghz(b, c) {(1.6 + 0.0774 * b) * (1 + 0.14 * (c - 1024) / 2048)}"
    ".func dcdl_coarse_ps(c) {100 + 35 * c}"
    ".func dcdl_fine_ps(c) {0.7 * c}"
}

proc write_lines {path lines} {
    set out [open $path w]
    foreach line $lines { puts $out $line }
    close $out
}

proc model_run {case n extra} {
    global root model_dir model_build model_params cpu_seconds
    set run [file join $model_dir $case]
    file delete -force $run
    file mkdir $run
    write_lines [file join $run .spiceinit] {"set num_threads=1"}
    write_lines [file join $run model_params.spice] $model_params
    write_lines [file join $run preset.hex] [list [format "0 %04x" [expr {[dict get {16 0 20 1 24 2} $n] | 0xc}]]]
    write_lines [file join $run run.spice] [concat [list \
        [format ".param run_n            = %d" $n] \
        ".param run_tstop        = 25u" \
        ".param run_phase0_ps    = 0" \
        ".param run_ring_noise   = 7e-05" \
        ".param run_tdc_noise_ps = 0.5" \
        ".option seed = 1" \
        "vextra  extra_ps 0 pwl(0 0 1 0)" \
        "voffset offset   0 pwl(0 0 1 0)" \
        "vshift ref_shift 0 pwl(0 0 1 0)"] $extra]
    file link -symbolic [file join $run build] $model_build
    set here [pwd]
    cd $run
    set status [catch {
        exec /usr/bin/time -f "%U %S" -o model.cpu ngspice -b [file join $root model phase_loop.sp] > run.log 2>@1
    } message]
    cd $here
    if {$status} { fail "ngspice failed on $case ($message), see [file join $run run.log]" }
    set in [open [file join $run run.log] r]
    set log [read $in]
    close $in
    foreach line [split $log \n] {
        # d_cosim cannot take back a step that ngspice rejects after the
        # Icarus side has moved on, so a reversal under 1 ps is let through.
        if {[regexp {^Error: time reversal \((\S+)->(\S+)\) in Icarus Shim VPI!$} $line -> from to]
                && [string is double -strict $from] && [string is double -strict $to]
                && $from - $to < 1e-12} {
            continue
        }
        if {[regexp {^\s*(Error|ERROR|Fatal|fatal error)\b} $line] || [regexp {aborted|too small} $line]} {
            fail "ngspice reported '[string trim $line]' in $run"
        }
    }
    set in [open [file join $run model.cpu] r]
    set cpu_seconds [expr {$cpu_seconds + [expr [join [lrange [read $in] end-1 end] +]]}]
    close $in
    if {[catch {codes_figures [file join $run codes.txt]} figures]} {
        fail "model case $case: $figures"
    }
    return $figures
}

set model_lock_checks {
    lock_us     range {0.001 25}
    cal_fail    equal 0
    state_end   equal 4
    inj_end     equal 1
    locked_end  equal 1
}

set model_cases [list \
    model_cold_n16 16 {} $model_lock_checks \
    model_cold_n20 20 {} $model_lock_checks \
    model_cold_n24 24 {} $model_lock_checks \
    model_cal_impossible 24 {
        ".func dcdl_coarse_ps(c) {150 + 3 * c}"
        ".func dcdl_fine_ps(c) {0.06 * c}"
    } {
        cal_fail    equal 1
        inj_end     equal 0
        locked_end  equal 1
        state_end   equal 4
    } \
]

foreach {case n extra checks} $model_cases {
    judge_case $case [model_run $case $n $extra] $checks
}

foreach line $failed {
    puts stderr "failed check $line"
}

puts "failures = $failures"
puts "reset_unknowns = $reset_unknowns"
puts [format "logic_cpu_minutes = %.2f" [expr {$cpu_seconds / 60.0}]]
