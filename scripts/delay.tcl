#!/usr/bin/env tclsh
# ==============================================================================
# delay.tcl                Delay line and pulse figures from bench tables
# ==============================================================================

set fineCodes   64
set coarseCodes 32

proc fail {message} {
    puts stderr "delay.tcl: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Table readers
# ------------------------------------------------------------------------------
proc readLines {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set rows {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lappend rows [list $number $line]
    }
    if {[llength $rows] == 0} {
        fail "$path holds no data"
    }
    return $rows
}

# finite numbers only; NaN and Inf are refused
proc isNumber {text} {
    if {![string is double -strict $text]} {
        return 0
    }
    if {[catch {expr {abs($text) < 1e30}} finite]} {
        return 0
    }
    return $finite
}

# one 'code delay_ps' row, checked against the code range
proc readCodeRow {path number line count} {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != 2} {
        fail "$path line $number: expected code and delay"
    }
    lassign $fields code delay
    if {![string is integer -strict $code] || $code < 0 || $code >= $count} {
        fail "$path line $number: bad code $code"
    }
    if {![isNumber $delay] || $delay <= 0} {
        fail "$path line $number: bad delay $delay"
    }
    return [list $code [expr {double($delay)}]]
}

# code delay_ps, one row per code, every code from 0 to count-1 exactly once
proc readDelays {path count} {
    set delays [dict create]
    foreach row [readLines $path] {
        lassign $row number line
        lassign [readCodeRow $path $number $line $count] code delay
        if {[dict exists $delays $code]} {
            fail "$path line $number: code $code given twice"
        }
        dict set delays $code $delay
    }
    if {[dict size $delays] != $count} {
        fail "$path holds [dict size $delays] codes, $count needed"
    }
    set list {}
    for {set code 0} {$code < $count} {incr code} {
        lappend list [dict get $delays $code]
    }
    return $list
}

# coarse_code fine_code delay_ps, line delays measured at single codes
proc readChecks {path} {
    global coarseCodes fineCodes
    set checks {}
    foreach row [readLines $path] {
        lassign $row number line
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            fail "$path line $number: expected coarse code, fine code and delay"
        }
        lassign $fields coarse fine delay
        if {![string is integer -strict $coarse] || $coarse < 0 || $coarse >= $coarseCodes} {
            fail "$path line $number: bad coarse code $coarse"
        }
        if {![string is integer -strict $fine] || $fine < 0 || $fine >= $fineCodes} {
            fail "$path line $number: bad fine code $fine"
        }
        if {![isNumber $delay] || $delay <= 0} {
            fail "$path line $number: bad delay $delay"
        }
        lappend checks [list $coarse $fine [expr {double($delay)}]]
    }
    return $checks
}

# signal edge time_ns; returns a dict signal -> {rise {times} fall {times}}
proc readEdges {path signals} {
    set edges [dict create]
    foreach signal $signals {
        dict set edges $signal [dict create rise {} fall {}]
    }
    foreach row [readLines $path] {
        lassign $row number line
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            fail "$path line $number: expected signal, edge and time"
        }
        lassign $fields signal edge time
        if {![dict exists $edges $signal]} {
            fail "$path line $number: unknown signal $signal"
        }
        if {$edge ni {rise fall}} {
            fail "$path line $number: bad edge $edge"
        }
        if {![isNumber $time] || $time < 0} {
            fail "$path line $number: bad time $time"
        }
        set times [dict get $edges $signal $edge]
        lappend times [expr {double($time)}]
        dict set edges $signal $edge $times
    }
    foreach signal $signals {
        foreach edge {rise fall} {
            dict set edges $signal $edge \
                [lsort -real [dict get $edges $signal $edge]]
        }
    }
    return $edges
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# largest step by magnitude, and the number of steps that go backwards
proc stepFigures {delays} {
    set largest 0.0
    set reversals 0
    for {set i 1} {$i < [llength $delays]} {incr i} {
        set step [expr {[lindex $delays $i] - [lindex $delays $i-1]}]
        if {abs($step) > $largest} {
            set largest [expr {abs($step)}]
        }
        if {$step < 0} {
            incr reversals
        }
    }
    return [list $largest $reversals]
}

# largest difference between a measured delay and the tables at its codes
proc checkError {coarse fine checks} {
    set largest 0.0
    foreach check $checks {
        lassign $check c f measured
        set table [expr {[lindex $coarse $c] + [lindex $fine $f] - [lindex $fine 0]}]
        if {abs($measured - $table) > $largest} {
            set largest [expr {abs($measured - $table)}]
        }
    }
    return $largest
}

proc countBetween {times low high} {
    set count 0
    foreach time $times {
        if {$time >= $low && $time < $high} {
            incr count
        }
    }
    return $count
}

# Each input period, from one rising input edge to the next, must hold
# exactly one rising and one falling output edge. Output edges before the
# first input edge are errors as well.
proc edgeErrors {edges input output} {
    set starts [dict get $edges $input rise]
    if {[llength $starts] < 2} {
        fail "fewer than two rising edges on $input"
    }
    set rises [dict get $edges $output rise]
    set falls [dict get $edges $output fall]
    set first [lindex $starts 0]
    set errors [expr {[countBetween $rises -1 $first]
                      + [countBetween $falls -1 $first]}]
    set ends [lrange $starts 1 end]
    lappend ends Inf
    foreach start $starts end $ends {
        set riseCount [countBetween $rises $start $end]
        set fallCount [countBetween $falls $start $end]
        incr errors [expr {abs($riseCount - 1) + abs($fallCount - 1)}]
    }
    return $errors
}

proc nearestCode {coarse fine target} {
    set base [lindex $fine 0]
    set best {}
    set bestError Inf
    for {set c 0} {$c < [llength $coarse]} {incr c} {
        for {set f 0} {$f < [llength $fine]} {incr f} {
            set delay [expr {[lindex $coarse $c] + [lindex $fine $f] - $base}]
            set error [expr {abs($delay - $target)}]
            if {$error < $bestError} {
                set bestError $error
                set best [list $c $f $delay]
            }
        }
    }
    return $best
}

# code delay_ps at some codes only, rising codes; returns {codes delays}
proc readSparse {path count} {
    set codes {}
    set delays {}
    foreach row [readLines $path] {
        lassign $row number line
        lassign [readCodeRow $path $number $line $count] code delay
        if {[llength $codes] && $code <= [lindex $codes end]} {
            fail "$path line $number: codes must rise"
        }
        lappend codes $code
        lappend delays $delay
    }
    if {[llength $codes] < 2} {
        fail "$path holds [llength $codes] codes, at least 2 needed"
    }
    return [list $codes $delays]
}

# Code nearest the target, with the delay between measured codes taken on a
# straight line. Only codes between the first and last measured one are used.
proc nearestSparse {codes delays target} {
    set best {}
    set bestError Inf
    for {set i 0} {$i < [llength $codes] - 1} {incr i} {
        set c0 [lindex $codes $i]
        set c1 [lindex $codes $i+1]
        set d0 [lindex $delays $i]
        set d1 [lindex $delays $i+1]
        for {set c $c0} {$c <= $c1} {incr c} {
            set delay [expr {$d0 + ($d1 - $d0) * ($c - $c0) / double($c1 - $c0)}]
            set error [expr {abs($delay - $target)}]
            if {$error < $bestError} {
                set bestError $error
                set best [list $c $delay]
            }
        }
    }
    return $best
}

proc median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# widths in ps of the pulses of one signal; a pulse starts on edge first
proc pulseWidths {edges signal first second} {
    set starts [dict get $edges $signal $first]
    set stops  [dict get $edges $signal $second]
    set widths {}
    foreach start $starts {
        foreach stop $stops {
            if {$stop > $start} {
                lappend widths [expr {($stop - $start) * 1000.0}]
                break
            }
        }
    }
    return $widths
}

proc figure {name value} {
    if {[string is integer -strict $value]} {
        puts "$name = $value"
    } else {
        puts [format "%s = %.3f" $name $value]
    }
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
if {[llength $argv] < 1} {
    fail "usage: delay.tcl dcdl|pulse|preset ?--dir DIR? ?--target PS? ?--nominal PS?"
}
set mode [lindex $argv 0]
set folder .
set target {}
set nominal 80.0
foreach {option value} [lrange $argv 1 end] {
    if {$value eq ""} {
        fail "option $option needs a value"
    }
    switch -- $option {
        --dir     { set folder $value }
        --target  {
            if {![isNumber $value]} { fail "bad target $value" }
            set target $value
        }
        --nominal {
            if {![isNumber $value] || $value <= 0} { fail "bad nominal width $value" }
            set nominal $value
        }
        default   { fail "unknown option $option" }
    }
}

switch -- $mode {
    dcdl {
        set fine   [readDelays [file join $folder dcdl_fine.txt]   $fineCodes]
        set coarse [readDelays [file join $folder dcdl_coarse.txt] $coarseCodes]
        set edges  [readEdges  [file join $folder dcdl_edges.txt]  {ref_g dly}]
        set checks [readChecks [file join $folder dcdl_check.txt]]

        lassign [stepFigures $fine]   fineStep   fineReversals
        lassign [stepFigures $coarse] coarseStep coarseReversals
        set fineRange   [expr {[lindex $fine end] - [lindex $fine 0]}]
        set coarseRange [expr {[lindex $coarse end] - [lindex $coarse 0]}]
        set minimum [tcl::mathfunc::min {*}$fine {*}$coarse]

        figure dcdl_fine_step_ps        $fineStep
        figure dcdl_fine_range_ps       $fineRange
        figure dcdl_fine_reversals      $fineReversals
        figure dcdl_coarse_step_ps      $coarseStep
        figure dcdl_coarse_range_ps     $coarseRange
        figure dcdl_coarse_reversals    $coarseReversals
        figure dcdl_fine_over_coarse    [expr {$fineRange / $coarseStep}]
        figure dcdl_range_ps            [expr {$coarseRange + $fineRange}]
        figure dcdl_min_ps              $minimum
        figure dcdl_check_error_ps      [checkError $coarse $fine $checks]
        figure dcdl_edge_errors         [edgeErrors $edges ref_g dly]

        if {$target ne ""} {
            lassign [nearestCode $coarse $fine $target] c f delay
            figure preset_coarse $c
            figure preset_fine   $f
            figure preset_delay_ps $delay
        }
    }
    preset {
        if {$target eq ""} {
            fail "preset needs --target PS"
        }
        lassign [readSparse [file join $folder dcdl_preset.txt] $coarseCodes] codes delays
        lassign [nearestSparse $codes $delays $target] code delay
        figure preset_coarse   $code
        figure preset_delay_ps $delay
    }
    pulse {
        set edges [readEdges [file join $folder pulse_edges.txt] {inj_p inj_n}]
        set widthsP [pulseWidths $edges inj_p rise fall]
        set widthsN [pulseWidths $edges inj_n fall rise]
        if {[llength $widthsP] == 0 || [llength $widthsN] == 0} {
            fail "no complete pulse on inj_p or inj_n"
        }
        set runts 0
        foreach width [concat $widthsP $widthsN] {
            if {$width < $nominal / 2.0} {
                incr runts
            }
        }
        figure pulse_width_ps   [median $widthsP]
        figure pulse_width_n_ps [median $widthsN]
        figure pulse_count      [llength $widthsP]
        figure pulse_runts      $runts
    }
    default {
        fail "unknown mode $mode"
    }
}
