# ==============================================================================
# tuning.tcl                   Ring tuning figures from the band table
# ==============================================================================

proc usage {} {
    puts stderr "usage: tclsh tuning.tcl TABLE \[--target HZ\]"
    exit 2
}

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

proc integral {text} {
    if {![string is double -strict $text]} { return "" }
    set value [expr {round($text)}]
    if {abs($text - $value) > 1e-6} { return "" }
    return $value
}

# ------------------------------------------------------------------------------
# Table: band, fine code, frequency in Hz
# ------------------------------------------------------------------------------
# Fills freq(band,code) and returns the bands in rising order. Every band
# must hold codes 0 and 2047, and its frequency must rise with the code.
proc read_table {path} {
    upvar freq freq
    if {![file readable $path]} { fail "cannot read $path" }
    set in [open $path r]
    set number 0
    while {[gets $in line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[catch {llength $line} count] || $count != 3} {
            close $in
            fail "$path line $number: cannot read '$line'"
        }
        lassign $line band_text code_text value
        set band [integral $band_text]
        set code [integral $code_text]
        if {$band eq "" || $code eq "" || $band < 0 || $code < 0 || $code > 2047
                || ![string is double -strict $value] || $value <= 0} {
            close $in
            fail "$path line $number: cannot read '$line'"
        }
        if {[info exists freq($band,$code)]} {
            close $in
            fail "$path line $number: band $band code $code given twice"
        }
        set freq($band,$code) [expr {double($value)}]
    }
    close $in
    if {[array size freq] == 0} { fail "$path holds no table" }

    set bands {}
    foreach key [array names freq] {
        lassign [split $key ,] band code
        if {$band ni $bands} { lappend bands $band }
    }
    set bands [lsort -integer $bands]
    foreach band $bands {
        foreach code {0 2047} {
            if {![info exists freq($band,$code)]} {
                fail "$path: band $band has no frequency at fine code $code"
            }
        }
        set previous ""
        foreach code [codes $band] {
            set value $freq($band,$code)
            if {$previous ne "" && $value <= $previous} {
                fail "$path: band $band does not rise with the fine code at code $code"
            }
            set previous $value
        }
    }
    return $bands
}

# Bands not above the band below at fine code 0 or 2047. A band bank out of
# order is a design fault, so it is counted as a figure and the table is
# still read, because the band search and the model must show what it does.
proc band_order_errors {bands} {
    upvar freq freq
    set errors 0
    for {set i 1} {$i < [llength $bands]} {incr i} {
        set below [lindex $bands $i-1]
        set band  [lindex $bands $i]
        if {$freq($band,0) <= $freq($below,0) || $freq($band,2047) <= $freq($below,2047)} {
            incr errors
        }
    }
    return $errors
}

proc extreme {bands code which} {
    upvar freq freq
    return [tcl::mathfunc::$which {*}[lmap band $bands {set freq($band,$code)}]]
}

proc codes {band} {
    upvar freq freq
    set list {}
    foreach key [array names freq $band,*] {
        lappend list [lindex [split $key ,] 1]
    }
    return [lsort -integer $list]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# Fewest bands whose fine range holds a frequency, over 2.0 to 3.0 GHz. The
# count only changes at band edges, so it is taken at every edge inside the
# span, at the span ends and halfway between them.
proc cover_bands {bands low high} {
    upvar freq freq
    set points [list $low $high]
    foreach band $bands {
        foreach code {0 2047} {
            set edge $freq($band,$code)
            if {$edge > $low && $edge < $high} { lappend points $edge }
        }
    }
    set points [lsort -real -unique $points]
    set probes $points
    for {set i 1} {$i < [llength $points]} {incr i} {
        lappend probes [expr {([lindex $points $i-1] + [lindex $points $i]) / 2.0}]
    }
    set fewest ""
    foreach f $probes {
        set count 0
        foreach band $bands {
            if {$freq($band,0) <= $f && $f <= $freq($band,2047)} { incr count }
        }
        if {$fewest eq "" || $count < $fewest} { set fewest $count }
    }
    return $fewest
}

# Largest step from one band to the next at fine code 0 or 2047, relative
# to the lower band, where the step lies at least partly inside the span.
proc band_step {bands low high} {
    upvar freq freq
    set largest ""
    for {set i 1} {$i < [llength $bands]} {incr i} {
        set below [lindex $bands $i-1]
        set band  [lindex $bands $i]
        foreach code {0 2047} {
            set f0 $freq($below,$code)
            set f1 $freq($band,$code)
            if {$f1 < $low || $f0 > $high} { continue }
            set step [expr {100.0 * ($f1 - $f0) / $f0}]
            if {$largest eq "" || $step > $largest} { set largest $step }
        }
    }
    if {$largest eq ""} { fail "no band step lies between [expr {$low / 1e9}] and [expr {$high / 1e9}] GHz" }
    return $largest
}

# Largest step between neighbouring fine codes, over every pair measured.
proc fine_step {bands} {
    upvar freq freq
    set largest ""
    foreach band $bands {
        foreach code [codes $band] {
            set next [expr {$code + 1}]
            if {![info exists freq($band,$next)]} { continue }
            set step [expr {1e6 * ($freq($band,$next) - $freq($band,$code)) / $freq($band,$code)}]
            if {$largest eq "" || $step > $largest} { set largest $step }
        }
    }
    if {$largest eq ""} { fail "the table holds no neighbouring fine codes" }
    return $largest
}

# Smallest fine range over the bands, relative to the band's lowest frequency.
proc fine_range {bands} {
    upvar freq freq
    set smallest ""
    foreach band $bands {
        set range [expr {100.0 * ($freq($band,2047) - $freq($band,0)) / $freq($band,0)}]
        if {$smallest eq "" || $range < $smallest} { set smallest $range }
    }
    return $smallest
}

# Band whose fine range holds the target nearest its middle, and the fine
# code interpolated between the measured codes on either side.
proc preset {bands target} {
    upvar freq freq
    set best ""
    foreach band $bands {
        set f0 $freq($band,0)
        set f1 $freq($band,2047)
        if {$target < $f0 || $target > $f1} { continue }
        set distance [expr {abs($target - ($f0 + $f1) / 2.0)}]
        if {$best eq "" || $distance < $nearest} {
            set best $band
            set nearest $distance
        }
    }
    if {$best eq ""} { fail "no band holds $target Hz" }
    set list [codes $best]
    for {set i 1} {$i < [llength $list]} {incr i} {
        set c0 [lindex $list $i-1]
        set c1 [lindex $list $i]
        set f0 $freq($best,$c0)
        set f1 $freq($best,$c1)
        if {$target <= $f1} {
            set fine [expr {round($c0 + ($c1 - $c0) * ($target - $f0) / ($f1 - $f0))}]
            return [list $best $fine]
        }
    }
    return [list $best 2047]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
# With --target the script prints the preset alone, so that a short table of
# a few bands without neighbouring codes can serve the loop bench.
if {[llength $argv] != 1 && [llength $argv] != 3} { usage }
set path [lindex $argv 0]
set target ""
if {[llength $argv] == 3} {
    if {[lindex $argv 1] ne "--target"} { usage }
    set target [lindex $argv 2]
    if {![string is double -strict $target] || $target <= 0} {
        fail "target '$target' is not a frequency in Hz"
    }
}

set bands [read_table $path]

# The loop model fits its ring law through codes 0, 1024 and 2047 of every
# band, so a full table must hold the middle code as well.
if {$target ne ""} {
    lassign [preset $bands $target] band fine
    set figures [list preset_band $band preset_fine $fine]
} else {
    foreach band $bands {
        if {![info exists freq($band,1024)]} {
            fail "$path: band $band has no frequency at fine code 1024"
        }
    }
    set figures [list \
        osc_fmin_ghz       [format %.4f [expr {[extreme $bands 0 min] / 1e9}]] \
        osc_fmax_ghz       [format %.4f [expr {[extreme $bands 2047 max] / 1e9}]] \
        osc_band_order_errors [band_order_errors $bands] \
        osc_cover_bands    [cover_bands $bands 2.0e9 3.0e9] \
        osc_band_step_pct  [format %.3f [band_step $bands 2.0e9 3.0e9]] \
        osc_fine_step_ppm  [format %.2f [fine_step $bands]] \
        osc_fine_range_pct [format %.3f [fine_range $bands]]]
}
foreach {name value} $figures {
    puts "$name = $value"
}
