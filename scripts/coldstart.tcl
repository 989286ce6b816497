#!/usr/bin/env tclsh
# ==============================================================================
# coldstart.tcl                Model fit, cold starts and the settling run
# ==============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# A run that never locks gives its length, so the length must exceed the
# specification's 25 us. The ring noise gives 0.9 ps rms of timing error
# over one reference period, the figure at the TDC before an injection.
set runLength 26.0
set ringNoise 1.1e-4
set tdcNoise  0.5

proc fail {message} {
    puts stderr "coldstart.tcl: $message"
    exit 1
}

proc writeLines {path lines} {
    set out [open $path w]
    foreach line $lines { puts $out $line }
    close $out
}

proc figuresOf {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set result $name $value
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Lock time from codes.txt
# ------------------------------------------------------------------------------
# Columns: time_s state band fine dcdl_coarse dcdl_fine tdc_q locked cal_fail
# inj_en. The loop is locked from the first line of the last unbroken stretch
# of TRACK with the lock flag set and cal_fail clear that reaches the end of
# the run, and that line must have injection on. Injection skips of the
# background trim do not break the stretch. A run without such a stretch
# gives the run length.
proc lockTime {path length} {
    if {![file readable $path]} { fail "cannot read $path" }
    set in [open $path r]
    set text [read $in]
    close $in
    set start ""
    set count 0
    set number 0
    set previous -1.0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} { continue }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 10} { fail "$path line $number: expected 10 columns" }
        lassign $fields time state band fine coarse delay tdc locked failed injection
        if {![string is double -strict $time] || $time < $previous} { fail "$path line $number: bad time $time" }
        set previous $time
        # unknown codes before the first logic edge
        if {[string match *x* $line]} {
            if {$count} { fail "$path line $number: unknown value after the first logic edge" }
            continue
        }
        foreach value [lrange $fields 1 end] {
            if {![string is integer -strict $value]} { fail "$path line $number: bad value $value" }
        }
        incr count
        if {$state == 4 && $locked == 1 && $failed == 0} {
            if {$start eq "" && $injection == 1} { set start $time }
        } else {
            set start ""
        }
    }
    if {$count == 0} { fail "$path holds no logic cycles" }
    if {$start eq ""} { return [list $length 0] }
    return [list [expr {$start * 1e6}] 1]
}

# ------------------------------------------------------------------------------
# Divided-edge offset over the last reference periods
# ------------------------------------------------------------------------------
# Each of the last window reference edges is paired with its nearest divided
# edge. Returns the mean offset and the largest deviation from it, in ps.
proc readEdges {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set in [open $path r]
    set text [read $in]
    close $in
    set edges {}
    set number 0
    set previous -Inf
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} { continue }
        if {![string is double -strict $line] || $line < $previous} { fail "$path line $number: bad edge time '$line'" }
        set previous $line
        lappend edges $line
    }
    return $edges
}

proc divSpread {dir window} {
    set refEdges [readEdges [file join $dir ref_edges.txt]]
    set divEdges [readEdges [file join $dir div_edges.txt]]
    if {[llength $refEdges] < $window + 1} {
        fail "$dir holds [llength $refEdges] reference edges, [expr {$window + 1}] needed"
    }
    set refEdges [lrange $refEdges end-[expr {$window - 1}] end]
    set period [expr {([lindex $refEdges end] - [lindex $refEdges 0]) / ($window - 1)}]
    set offsets {}
    foreach edge $refEdges {
        set index [lsearch -sorted -real -bisect $divEdges $edge]
        set nearest ""
        foreach candidate [list $index [expr {$index + 1}]] {
            if {$candidate < 0 || $candidate >= [llength $divEdges]} { continue }
            set offset [expr {[lindex $divEdges $candidate] - $edge}]
            if {$nearest eq "" || abs($offset) < abs($nearest)} { set nearest $offset }
        }
        if {$nearest eq "" || abs($nearest) > $period / 2.0} {
            fail "$dir: no divided edge within half a period of the reference edge at $edge"
        }
        lappend offsets $nearest
    }
    set mean [expr {[tcl::mathop::+ 0.0 {*}$offsets] / $window}]
    set spread 0.0
    foreach offset $offsets { set spread [expr {max($spread, abs($offset - $mean))}] }
    return [list [expr {$mean * 1e12}] [expr {$spread * 1e12}]]
}

# ------------------------------------------------------------------------------
# Run folder and one model run
# ------------------------------------------------------------------------------
proc runModel {dir build params presets settings {copies {}}} {
    global root
    file delete -force $dir
    file mkdir $dir
    writeLines [file join $dir .spiceinit] {"set num_threads=1"}
    writeLines [file join $dir preset.hex] $presets
    writeLines [file join $dir run.spice] $settings
    file copy $params [file join $dir model_params.spice]
    dict for {name source} $copies { file copy -force $source [file join $dir $name] }
    file link -symbolic [file join $dir build] $build

    set here [pwd]
    cd $dir
    set status [catch {
        exec /usr/bin/time -f "%U %S" -o model.cpu ngspice -b [file join $root model phase_loop.sp] > run.log 2>@1
    } message]
    cd $here
    if {$status} { fail "ngspice failed in $dir ($message)" }

    set in [open [file join $dir run.log] r]
    set log [read $in]
    close $in
    foreach line [split $log \n] {
        # d_cosim cannot take back a step that ngspice rejects after the
        # Icarus side has moved on; a reversal under 1 ps is let through.
        if {[regexp {^Error: time reversal \((\S+)->(\S+)\) in Icarus Shim VPI!$} $line -> from to]
                && [string is double -strict $from] && [string is double -strict $to]
                && $from - $to < 1e-12} {
            continue
        }
        if {[regexp {^\s*(Error|ERROR|Fatal|fatal error)\b} $line] || [regexp {aborted|too small} $line]} {
            fail "ngspice reported '[string trim $line]' in $dir"
        }
    }
    set in [open [file join $dir model.cpu] r]
    set cpu [expr [join [lrange [read $in] end-1 end] +]]
    close $in
    return $cpu
}

proc settings {n length phase0 ringNoise tdcNoise seed {shift {0 0 1 0}}} {
    return [list \
        "* ==============================================================================" \
        "* run.spice                    Settings of one model run" \
        "* ==============================================================================" \
        [format ".param run_n            = %d" $n] \
        [format ".param run_tstop        = %.6gu" $length] \
        [format ".param run_phase0_ps    = %.6g" $phase0] \
        [format ".param run_ring_noise   = %.6g" $ringNoise] \
        [format ".param run_tdc_noise_ps = %.6g" $tdcNoise] \
        ".option seed = $seed" \
        "vextra  extra_ps  0 pwl(0 0 1 0)" \
        "voffset offset    0 pwl(0 0 1 0)" \
        "vshift  ref_shift 0 pwl($shift)"]
}

# Control register: mod_sel in bits 1:0, inj_en 2, start 3, forced state 6:4
# and its enable 7.
proc control {n injection start forced state} {
    set select [dict get {16 0 20 1 24 2} $n]
    return [expr {$select | ($injection << 2) | ($start << 3) | ($state << 4) | ($forced << 7)}]
}

# ------------------------------------------------------------------------------
# Inputs of a repeated transistor run
# ------------------------------------------------------------------------------
proc readTable {path columns what} {
    if {$path eq ""} { fail "the repeat run needs $what" }
    if {![file readable $path]} { fail "cannot read $what $path" }
    set in [open $path r]
    set text [read $in]
    close $in
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} { continue }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            fail "$path line $number: expected [llength $columns] columns"
        }
        foreach field $fields kind $columns {
            if {($kind eq "hex" && ![regexp {^[0-9a-fA-F]{1,4}$} $field])
                    || ($kind eq "cycle" && (![string is integer -strict $field] || $field < 0))} {
                fail "$path line $number: bad value $field"
            }
        }
        lappend rows $fields
    }
    if {![llength $rows]} { fail "$path holds no lines" }
    return $rows
}

# The shift is a value, not an increment, and each step is a short ramp a
# quarter period after the edge of its cycle, so the first edge to move is
# the one after that cycle. A step of a tenth of a period or more could
# sweep a window past the instant of the step, which the model does not take.
set refPeriod  8e-9
set refStart   2e-9
set shiftRamp  10e-12
set shiftLimit 800.0

proc shiftPoints {kicks length} {
    global refPeriod refStart shiftRamp shiftLimit
    if {[catch {llength $kicks} count] || $count == 0 || $count % 2} {
        fail "--kicks needs CYCLE PS pairs, not '$kicks'"
    }
    set points [list 0 0]
    set level 0.0
    set last -1
    foreach {cycle value} $kicks {
        if {![string is integer -strict $cycle] || $cycle <= $last} {
            fail "bad kick cycle $cycle, cycles must be whole and rising"
        }
        if {![string is double -strict $value] || abs($value - $level) >= $shiftLimit} {
            fail "bad kick shift $value ps"
        }
        set start [expr {$refStart + ($cycle + 0.25) * $refPeriod}]
        if {$start + $shiftRamp >= $length * 1e-6} { fail "the kick at cycle $cycle is past the run" }
        lappend points [format %.12g $start] $level [format %.12g [expr {$start + $shiftRamp}]] $value
        set level $value
        set last $cycle
    }
    return [join $points]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
set blocks ""
set ratios {16 20 24}
set mode cold
set state 3
set length $runLength
set phase0 30.0
set seed 1
set codes ""
set edges ""
set window 32
set presetFile ""
set cycleWrites ""
foreach {option value} $argv {
    switch -- $option {
        --seed         { set seed $value }
        --blocks       { set blocks $value }
        --n            { set ratios [split $value ,] }
        --mode         { set mode $value }
        --state        { set state $value }
        --length       { set length $value }
        --phase        { set phase0 $value }
        --codes        { set codes $value }
        --edges        { set edges $value }
        --window       { set window $value }
        --presets      { set presetFile $value }
        --cycle_writes { set cycleWrites $value }
        --kicks        { set kicks $value }
        --offset       { set startOffset $value }
        default        { fail "unknown option $option" }
    }
}

# Lock time of an existing run alone
if {$codes ne ""} {
    if {![string is double -strict $length] || $length <= 0} { fail "bad run length $length" }
    lassign [lockTime $codes $length] time locked
    puts [format "lock_time_us = %.3f" $time]
    puts "model_locked = $locked"
    exit 0
}

if {![string is integer -strict $window] || $window < 2} { fail "bad window $window" }

# Divided-edge offset of an existing run alone
if {$edges ne ""} {
    lassign [divSpread $edges $window] mean spread
    puts [format "settle_mean_offset_ps = %.3f" $mean]
    puts [format "settle_div_spread_ps = %.3f" $spread]
    exit 0
}

if {$blocks eq ""} {
    fail "usage: coldstart.tcl --blocks DIR ?--n 16,20,24? ?--mode cold|settle|repeat? ?--state 3|4? ?--length US? ?--phase PS? ?--seed N? ?--window CYCLES? ?--presets FILE --kicks {CYCLE PS ...} --offset PS ?--cycle_writes FILE??"
}
if {$mode ni {cold settle repeat}} { fail "unknown mode $mode" }
if {$mode eq "settle" && $ratios ne "24"} { fail "the settling run is at N = 24 only" }
if {$state ni {3 4}} { fail "a forced start is CALIBRATE (3) or TRACK (4), not $state" }
if {![string is integer -strict $seed] || $seed < 1} { fail "bad seed $seed" }
if {![string is double -strict $length] || $length <= 0} { fail "bad run length $length" }
if {![string is double -strict $phase0]} { fail "bad phase error $phase0" }
foreach n $ratios {
    if {$n ni {16 20 24}} { fail "N must be 16, 20 or 24, not $n" }
}

# Repeat inputs are checked before the fit and the builds
if {$mode eq "repeat"} {
    if {[lsearch -exact $argv --n] >= 0 && $ratios ne "24"} { fail "the repeat run is at N = 24 only" }
    set ratios 24
    if {![info exists kicks]} { fail "the repeat run needs --kicks" }
    if {![info exists startOffset]} { fail "the repeat run needs --offset" }
    if {![string is double -strict $startOffset]} { fail "bad start offset $startOffset" }
    set shift [shiftPoints $kicks $length]
    set presetRows [readTable $presetFile {hex hex} "a preset file"]
    foreach row $presetRows {
        lassign $row address data
        if {[scan $address %x] == 0 && ([scan $data %x] & 3) != 2} {
            fail "$presetFile: CONTROL $data does not select N = 24"
        }
    }
    if {$cycleWrites ne ""} { readTable $cycleWrites {cycle hex hex} "a cycle write file" }
}
set top [file join [file normalize $blocks] model]
file mkdir $top
puts stderr "coldstart.tcl: model runs in $top"

# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------
# The band search of a cold start visits every band, so it needs them all.
# The settling run and the repeat stay in the preset band, and the loop bench
# measures only the bands next to it.
set params [file join $top model_params.spice]
set ringBands [expr {$mode eq "cold" ? "all" : "measured"}]
if {[catch {exec tclsh [file join $here fit.tcl] --blocks $blocks \
        --figures [file join $blocks block_figures.txt] --out $params --ring_bands $ringBands 2>@1} output]} {
    fail "fit failed: $output"
}
set fit [figuresOf $output]
foreach name {model_beta model_tdc_offset_ps model_preset_coarse_n24 model_preset_fine_n24} {
    if {![dict exists $fit $name]} { fail "the fit printed no $name" }
}

# ------------------------------------------------------------------------------
# Model and logic builds
# ------------------------------------------------------------------------------
set build [file join $top build]
file mkdir $build
if {[catch {exec openvaf [file join $root model phase.va] -o [file join $build maglock_phase.osdi] 2>@1} message]} {
    fail "openvaf: $message"
}
set sources [lmap name {maglock_pkg maglock_pi maglock_regs maglock_logic} {file join $root rtl $name.sv}]
lappend sources [file join $root model maglock_cosim.sv]
if {[catch {exec iverilog -g2012 -s maglock_cosim -o [file join $build maglock_cosim.vvp] {*}$sources 2>@1} message]} {
    fail "iverilog: $message"
}

# ------------------------------------------------------------------------------
# Repeat of a transistor run
# ------------------------------------------------------------------------------
# The offset is taken at ref_d, and the model's start phase at the TDC
# decision point, tdc_offset_ps after it.
if {$mode eq "repeat"} {
    set dir [file join $top repeat_n24]
    set copies [dict create preset.hex $presetFile]
    if {$cycleWrites ne ""} { dict set copies cycle_writes.txt $cycleWrites }
    set phase [expr {$startOffset - [dict get $fit model_tdc_offset_ps]}]
    set cpu [runModel $dir $build $params {} \
        [settings 24 $length $phase $ringNoise $tdcNoise $seed $shift] $copies]
    set refEdges [readEdges [file join $dir ref_edges.txt]]
    readEdges [file join $dir div_edges.txt]
    if {![llength $refEdges]} { fail "$dir holds no reference edges" }
    puts [format "repeat_first_edge_ns = %.6f" [expr {[lindex $refEdges 0] * 1e9}]]
    puts [format "model_cpu_seconds = %.1f" $cpu]
    exit 0
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
set results [dict create]
set cpuTotal 0.0
set worst 0.0
foreach n $ratios {
    if {$mode eq "cold"} {
        set dir [file join $top coldstart_n$n]
        set presets [list [format "0 %04x" [control $n 1 1 0 0]]]
        set phase 0.0
    } else {
        set dir [file join $top settle_n$n]
        set delayCode [expr {[dict get $fit model_preset_coarse_n24]
                             | ([dict get $fit model_preset_fine_n24] << 5)}]
        set presets [list \
            [format "1 %04x" [dict get $fit model_preset_band_n24]] \
            [format "2 %04x" [dict get $fit model_preset_ring_fine_n24]] \
            [format "3 %04x" $delayCode] \
            [format "0 %04x" [control $n 1 1 1 $state]]]
        set phase $phase0
    }
    set cpu [runModel $dir $build $params $presets [settings $n $length $phase $ringNoise $tdcNoise $seed]]
    lassign [lockTime [file join $dir codes.txt] $length] time locked
    set cpuTotal [expr {$cpuTotal + $cpu}]
    set worst [expr {max($worst, $time)}]
    dict set results lock_time_n${n}_us [format %.3f $time]
    dict set results model_locked_n$n $locked
    dict set results model_cpu_n${n}_s [format %.1f $cpu]
    dict set results model_cpu_per_us_n$n [format %.3f [expr {$cpu / $length}]]
    if {$mode eq "settle"} {
        lassign [divSpread $dir $window] mean spread
        dict set results settle_mean_offset_ps [format %.3f $mean]
        dict set results settle_div_spread_ps [format %.3f $spread]
    }
}

if {$mode eq "cold"} {
    puts [format "lock_time_us = %.3f" $worst]
} else {
    puts [format "settle_time_us = %.3f" $worst]
}
dict for {name value} $results { puts "$name = $value" }
puts [format "model_beta = %.4f" [dict get $fit model_beta]]
puts [format "model_cpu_seconds = %.1f" $cpuTotal]
