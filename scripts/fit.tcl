#!/usr/bin/env tclsh
# ==============================================================================
# fit.tcl                      Phase-domain model fitted to block benches
# ==============================================================================

set bandCount   32
set fineTop     2047
set coarseCount 32
set delayCount  64

# Figures that a bench of this corner may not print yet, with the value used
set defaults {
    div_duty_n16          0.5
    div_duty_n20          0.4
    div_duty_n24          0.5
    tdc_delay_ps          50.0
    tdc_nominal_offset_ps 0.0
}

proc fail {message} {
    puts stderr "fit.tcl: $message"
    exit 1
}

proc isNumber {text} {
    if {![string is double -strict $text]} { return 0 }
    if {[catch {expr {abs($text) < 1e30}} finite]} { return 0 }
    return $finite
}

proc integral {text} {
    if {![isNumber $text]} { return "" }
    set value [expr {round($text)}]
    if {abs($text - $value) > 1e-6} { return "" }
    return $value
}

proc readRows {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set in [open $path r]
    set text [read $in]
    close $in
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        lappend rows $number [regexp -all -inline {\S+} $line]
    }
    if {[llength $rows] == 0} { fail "$path holds no data" }
    return $rows
}

# ------------------------------------------------------------------------------
# Ring law: band, fine code, frequency in Hz
# ------------------------------------------------------------------------------
# Returns the fine codes measured in any band, the bands measured and, for
# each of them, the frequency in GHz at each code, taken on a straight line
# between the codes measured in that band. Every band must be there unless
# partial is set, as in the loop bench, which measures only the bands next
# to its preset.
proc readRing {path partial} {
    global bandCount fineTop
    foreach {number fields} [readRows $path] {
        if {[llength $fields] != 3} { fail "$path line $number: expected band, code and frequency" }
        lassign $fields bandText codeText value
        set band [integral $bandText]
        set code [integral $codeText]
        if {$band eq "" || $band < 0 || $band >= $bandCount} { fail "$path line $number: bad band $bandText" }
        if {$code eq "" || $code < 0 || $code > $fineTop} { fail "$path line $number: bad fine code $codeText" }
        if {![isNumber $value] || $value < 1e8 || $value > 2e10} {
            fail "$path line $number: frequency $value Hz is outside 0.1 to 20 GHz"
        }
        if {[info exists freq($band,$code)]} { fail "$path line $number: band $band code $code given twice" }
        set freq($band,$code) [expr {double($value)}]
    }

    set bands [lsort -integer -unique [lmap key [array names freq] {lindex [split $key ,] 0}]]
    if {!$partial} {
        for {set band 0} {$band < $bandCount} {incr band} {
            if {$band ni $bands} { fail "$path: band $band has no frequency at fine code 0" }
        }
    }

    set grid {}
    foreach band $bands {
        foreach code {0 2047} {
            if {![info exists freq($band,$code)]} { fail "$path: band $band has no frequency at fine code $code" }
        }
        set codes [lsort -integer [lmap key [array names freq $band,*] {lindex [split $key ,] 1}]]
        set previous 0.0
        foreach code $codes {
            if {$freq($band,$code) <= $previous} { fail "$path: band $band does not rise with the fine code at code $code" }
            set previous $freq($band,$code)
            if {$code ni $grid} { lappend grid $code }
        }
        set measured($band) $codes
    }
    set grid [lsort -integer $grid]

    set table {}
    foreach band $bands {
        set row {}
        foreach code $grid {
            set codes $measured($band)
            set i 0
            while {[lindex $codes $i+1] < $code} { incr i }
            set low  [lindex $codes $i]
            set high [lindex $codes [expr {min($i + 1, [llength $codes] - 1)}]]
            if {$code == $low || $high == $low} {
                set value $freq($band,$low)
            } else {
                set value [expr {$freq($band,$low) + ($freq($band,$high) - $freq($band,$low))
                                 * ($code - $low) / double($high - $low)}]
            }
            lappend row [expr {$value * 1e-9}]
        }
        lappend table $row
    }
    return [list $grid $bands $table]
}

# ------------------------------------------------------------------------------
# Delay line: code, delay in ps, every code once
# ------------------------------------------------------------------------------
proc readDelays {path count} {
    foreach {number fields} [readRows $path] {
        if {[llength $fields] != 2} { fail "$path line $number: expected code and delay" }
        lassign $fields codeText delay
        set code [integral $codeText]
        if {$code eq "" || $code < 0 || $code >= $count} { fail "$path line $number: bad code $codeText" }
        if {![isNumber $delay] || $delay <= 0} { fail "$path line $number: bad delay $delay" }
        if {[info exists table($code)]} { fail "$path line $number: code $code given twice" }
        set table($code) [expr {double($delay)}]
    }
    set delays {}
    for {set code 0} {$code < $count} {incr code} {
        if {![info exists table($code)]} { fail "$path: no delay at code $code" }
        lappend delays $table($code)
    }
    if {[lindex $delays end] <= [lindex $delays 0]} {
        fail "$path: the delay does not rise from the first code to the last"
    }
    return $delays
}

# ------------------------------------------------------------------------------
# Block figures, 'name = value' lines
# ------------------------------------------------------------------------------
proc readFigures {path} {
    set figures [dict create]
    foreach {number fields} [readRows $path] {
        if {[llength $fields] != 3 || [lindex $fields 1] ne "="} { continue }
        lassign $fields name - value
        if {![isNumber $value]} { fail "$path line $number: $name is not a number" }
        dict set figures $name [expr {double($value)}]
    }
    return $figures
}

proc figure {figures name} {
    if {![dict exists $figures $name]} { fail "no figure $name from the block benches" }
    return [dict get $figures $name]
}

# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------
# Points at x = 0, 1, 2 ... unless the abscissae are given
proc pwlPoints {values {abscissae {}}} {
    if {![llength $abscissae]} {
        for {set x 0} {$x < [llength $values]} {incr x} { lappend abscissae $x }
    }
    set points {}
    foreach x $abscissae value $values {
        lappend points $x [format %.9g $value]
    }
    return [join $points ", "]
}

proc hat {grid j} {
    set points {}
    set i 0
    foreach code $grid {
        lappend points $code [expr {$i == $j}]
        incr i
    }
    return "pwl(c, [join $points {, }])"
}

proc writeParams {path corner scalars grid bands table coarse fine} {
    set out [open $path w]
    puts $out "* =============================================================================="
    puts $out "* [file tail $path]            Model parameters fitted at corner $corner"
    puts $out "* =============================================================================="
    puts $out ""
    puts $out "* ------------------------------------------------------------------------------"
    puts $out "* Injection, divider and TDC"
    puts $out "* ------------------------------------------------------------------------------"
    foreach {name value} $scalars {
        puts $out [format ".param %-16s = %.6g" $name $value]
    }
    puts $out ""
    puts $out "* ------------------------------------------------------------------------------"
    puts $out "* Ring law in GHz, by band at each measured fine code"
    puts $out "* ------------------------------------------------------------------------------"
    set terms {}
    for {set j 0} {$j < [llength $grid]} {incr j} {
        set column [lmap row $table {lindex $row $j}]
        puts $out ".func ring_at_[lindex $grid $j](b) {pwl(b, [pwlPoints $column $bands])}"
        lappend terms "ring_at_[lindex $grid $j](b)*[hat $grid $j]"
    }
    puts $out ".func ring_ghz(b, c) {[join $terms { + }]}"
    puts $out ""
    puts $out "* ------------------------------------------------------------------------------"
    puts $out "* Delay line in ps, fine steps from fine code 0"
    puts $out "* ------------------------------------------------------------------------------"
    set base [lindex $fine 0]
    puts $out ".func dcdl_coarse_ps(c) {pwl(c, [pwlPoints $coarse])}"
    puts $out ".func dcdl_fine_ps(c) {pwl(c, [pwlPoints [lmap value $fine {expr {$value - $base}}]])}"
    close $out
}

# ------------------------------------------------------------------------------
# Presets at N = 24
# ------------------------------------------------------------------------------
# Band whose fine range holds the target nearest its middle, and the fine
# code on a straight line between measured codes
proc ringPreset {grid bands table target} {
    set best ""
    set bestDistance Inf
    foreach band $bands row $table {
        set low  [lindex $row 0]
        set high [lindex $row end]
        if {$low <= $target && $target <= $high} {
            set distance [expr {abs($target - ($low + $high) / 2.0)}]
            if {$distance < $bestDistance} {
                set bestDistance $distance
                set best $band
            }
        }
    }
    if {$best eq ""} { fail "no band holds [format %.4f $target] GHz" }
    set row [lindex $table [lsearch -exact $bands $best]]
    for {set j 1} {$j < [llength $grid]} {incr j} {
        set f0 [lindex $row $j-1]
        set f1 [lindex $row $j]
        if {$target <= $f1} {
            set c0 [lindex $grid $j-1]
            set c1 [lindex $grid $j]
            return [list $best [expr {round($c0 + ($c1 - $c0) * ($target - $f0) / ($f1 - $f0))}]]
        }
    }
    return [list $best [lindex $grid end]]
}

# Delay code that puts the injection on a ring edge, nearest the middle of
# the line. Locked without injection, the divided edge sits at the TDC
# offset after ref_d and the ring edge div_delay before it, so the line
# delay must be offset - div_delay - inj_path plus a whole number of periods.
proc delayPreset {coarse fine period edge} {
    set base [lindex $fine 0]
    set low  [lindex $coarse 0]
    set high [expr {[lindex $coarse end] + [lindex $fine end] - $base}]
    set middle [expr {($low + $high) / 2.0}]
    set target [expr {$edge + $period * round(($middle - $edge) / $period)}]
    set best {}
    set bestError Inf
    for {set c 0} {$c < [llength $coarse]} {incr c} {
        for {set f 0} {$f < [llength $fine]} {incr f} {
            set error [expr {abs([lindex $coarse $c] + [lindex $fine $f] - $base - $target)}]
            if {$error < $bestError} {
                set bestError $error
                set best [list $c $f]
            }
        }
    }
    return $best
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
set blocks  ""
set figuresPath ""
set output  model_params.spice
set corner  [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "unknown"}]
set partial 0
set usage "usage: fit.tcl --blocks DIR --figures FILE ?--out FILE? ?--corner NAME? ?--ring_bands all|measured?"
if {[llength $argv] % 2} { fail $usage }
foreach {option value} $argv {
    switch -- $option {
        --blocks  { set blocks $value }
        --figures { set figuresPath $value }
        --out     { set output $value }
        --corner  { set corner $value }
        --ring_bands {
            switch -- $value {
                all      { set partial 0 }
                measured { set partial 1 }
                default  { fail $usage }
            }
        }
        default   { fail "unknown option $option" }
    }
}
if {$blocks eq "" || $figuresPath eq ""} { fail $usage }

lassign [readRing [file join $blocks ring ring_tuning.txt] $partial] grid bands table
set coarse [readDelays [file join $blocks dcdl dcdl_coarse.txt] $coarseCount]
set fine   [readDelays [file join $blocks dcdl dcdl_fine.txt] $delayCount]
set figures [readFigures $figuresPath]

# A beta above one takes the ring past the injection edge, which the model
# follows. At two or more the locked ring is unstable, so such a figure is a
# failed measurement and fails the fit rather than being clamped.
set beta [figure $figures osc_beta]
if {!($beta > 0 && $beta < 2)} {
    fail "osc_beta $beta is outside 0 to 2, the range of a stable injection-locked ring"
}

set gate     [figure $figures pulse_gate_ps]
set pulse    [figure $figures osc_pulse_delay_ps]
set land     [figure $figures osc_land_ps]
set divider  [figure $figures div_delay_ps]
foreach {name value} [list pulse_gate_ps $gate osc_pulse_delay_ps $pulse div_delay_ps $divider] {
    if {$value <= 0} { fail "$name $value is not positive" }
}
if {$land < 0} { fail "osc_land_ps $land is negative" }

# Fixed injection path from the ref_d edge to the counted ring edge: the
# reference gate, the pulse into the ring's own injection pair, and the
# ring's landing after the pulse. The loop bench times the gate and the line
# in place at its delay code and at the transistor run's time step, and the
# difference from the gate and the line tables joins the path.
set lineOffset 0.0
if {[dict exists $figures line_inplace_offset_ps]} {
    set lineOffset [dict get $figures line_inplace_offset_ps]
    if {![string is double -strict $lineOffset] || abs($lineOffset) > 100.0} {
        fail "line_inplace_offset_ps '$lineOffset' is not a time within 100 ps"
    }
}
set path [expr {$gate + $pulse + $land + $lineOffset}]

set used 0
foreach {name value} $defaults {
    if {[dict exists $figures $name]} {
        set fitted($name) [dict get $figures $name]
    } else {
        set fitted($name) $value
        incr used
        puts stderr "fit.tcl: note: no figure $name from the block benches, $value used"
    }
}
foreach name {div_duty_n16 div_duty_n20 div_duty_n24} {
    if {$fitted($name) <= 0 || $fitted($name) >= 1} { fail "$name $fitted($name) is outside 0 to 1" }
}
if {$fitted(tdc_delay_ps) < 0} { fail "tdc_delay_ps $fitted(tdc_delay_ps) is negative" }

set scalars [list \
    ring_beta      $beta \
    inj_path_ps    $path \
    div_delay_ps   $divider \
    div_duty_n16   $fitted(div_duty_n16) \
    div_duty_n20   $fitted(div_duty_n20) \
    div_duty_n24   $fitted(div_duty_n24) \
    tdc_delay_ps   $fitted(tdc_delay_ps) \
    tdc_offset_ps  $fitted(tdc_nominal_offset_ps)]
writeParams $output $corner $scalars $grid $bands $table $coarse $fine

puts [format "model_beta = %.4f" $beta]
puts [format "model_inj_path_ps = %.3f" $path]
puts [format "model_line_offset_ps = %.3f" $lineOffset]
puts [format "model_div_delay_ps = %.3f" $divider]
puts [format "model_tdc_offset_ps = %.3f" $fitted(tdc_nominal_offset_ps)]
puts [format "model_dcdl_range_ps = %.3f" [expr {[lindex $coarse end] - [lindex $coarse 0]}]]
puts "model_ring_codes = [llength $grid]"
puts "model_ring_bands = [llength $bands]"

set target [expr {24 * 125e6}]
lassign [ringPreset $grid $bands $table [expr {$target * 1e-9}]] band code
lassign [delayPreset $coarse $fine [expr {1e12 / $target}] \
    [expr {$fitted(tdc_nominal_offset_ps) - $divider - $path}]] coarseCode fineCode
puts "model_preset_band_n24 = $band"
puts "model_preset_ring_fine_n24 = $code"
puts "model_preset_coarse_n24 = $coarseCode"
puts "model_preset_fine_n24 = $fineCode"
puts "model_defaults = $used"
