# ==============================================================================
# tuning_make_cases.tcl        Synthetic band tables for the tuning tests
# ==============================================================================
# Run from tests/cases: tclsh tuning_make_cases.tcl

proc write_table {name rows {reverse 0}} {
    if {$reverse} { set rows [lreverse $rows] }
    set out [open $name w]
    puts $out "# band fine frequency"
    foreach row $rows {
        lassign $row band code freq
        puts $out [format "%d %d %.6f" $band $code $freq]
    }
    close $out
}

# Geometric bands from start with the given steps (one factor a band) and a
# fine range of range times the band's lowest frequency. Code 1024 lies on
# the straight line between codes 0 and 2047.
proc band_rows {band f range} {
    return [list [list $band 0 $f] \
        [list $band 1024 [expr {$f * (1.0 + $range * 1024.0 / 2047.0)}]] \
        [list $band 2047 [expr {$f * (1.0 + $range)}]]]
}

proc bands {start steps range} {
    set f $start
    set band 0
    set rows [band_rows $band $f $range]
    foreach step $steps {
        set f [expr {$f * (1.0 + $step)}]
        incr band
        lappend rows {*}[band_rows $band $f $range]
    }
    return $rows
}

proc repeat {value count} {
    return [lrepeat $count $value]
}

# Adds neighbouring codes code and code+1 to a band, the second one step ppm
# above the first, both on the straight line between codes 0 and 2047.
proc add_pair {rowsName band code step} {
    upvar $rowsName rows
    foreach row $rows {
        lassign $row b c f
        if {$b == $band && $c == 0}    { set f0 $f }
        if {$b == $band && $c == 2047} { set f1 $f }
    }
    set f [expr {$f0 + ($f1 - $f0) * $code / 2047.0}]
    lappend rows [list $band $code $f] [list $band [expr {$code + 1}] [expr {$f * (1.0 + $step * 1e-6)}]]
}

# 4% steps from 1.8 GHz, 10% fine range: cover 2, one pair 100 ppm apart
set rows [bands 1.8e9 [repeat 0.04 15] 0.10]
add_pair rows 5 1000 100.0
write_table tuning_step4.txt $rows

# 6% fine range on the same bands: cover 1
set rows [bands 1.8e9 [repeat 0.04 15] 0.06]
add_pair rows 5 1000 100.0
write_table tuning_cover1.txt $rows

# one 8% step near 2.4 GHz, inside the span
set steps [concat [repeat 0.04 7] 0.08 [repeat 0.04 7]]
set rows [bands 1.8e9 $steps 0.10]
add_pair rows 5 1000 100.0
write_table tuning_step8_inside.txt $rows

# one 8% step at 1.6 GHz, below the span at both ends of the fine range
set steps [concat 0.08 [repeat 0.04 17]]
set rows [bands 1.6e9 $steps 0.10]
add_pair rows 5 1000 100.0
write_table tuning_step8_outside.txt $rows

# worst values in both orders: 60 and 140 ppm pairs, one 12% band among 15%
# bands and one 6% band step, each first low and then high. The 12% band
# sits below or above the 2.0 to 3.0 GHz span, so it adds no band step there.
set steps [concat [repeat 0.04 8] 0.06 [repeat 0.04 11]]
set rows [bands 1.5e9 $steps 0.15]
add_pair rows 3 500 60.0
add_pair rows 9 700 140.0
set rows [lmap row $rows {
    lassign $row b c f
    if {$b == 0 && $c == 2047} { set f [expr {$f / 1.15 * 1.12}] }
    list $b $c $f
}]
write_table tuning_worst_a.txt $rows

set steps [concat [repeat 0.04 13] 0.06 [repeat 0.04 6]]
set rows [bands 1.5e9 $steps 0.15]
add_pair rows 3 500 140.0
add_pair rows 9 700 60.0
set rows [lmap row $rows {
    lassign $row b c f
    if {$b == 20 && $c == 2047} { set f [expr {$f / 1.15 * 1.12}] }
    list $b $c $f
}]
write_table tuning_worst_b.txt $rows 1

# presets: 3.0 GHz is held by bands 0, 1 and 2, nearest the middle of band 1,
# and band 1 has a measured code 1024 that the interpolation must use
write_table tuning_preset_a.txt {
    {0 0 2.80e9} {0 2047 3.08e9}
    {1 0 2.90e9} {1 1024 3.05e9} {1 2047 3.19e9}
    {2 0 3.00e9} {2 2047 3.30e9}
    {2 1000 3.10e9} {2 1001 3.1001e9}
}
# the nearer middle is now the lower band
write_table tuning_preset_b.txt {
    {0 0 2.85e9} {0 2047 3.20e9}
    {1 0 2.95e9} {1 2047 3.25e9}
    {1 1000 3.10e9} {1 1001 3.1001e9}
}
# short preset table as the preset bench writes it: bands 14 to 16 at codes
# 0, 1024 and 2047 with no neighbouring codes, 3.0 GHz nearest the middle
# of band 15 and above its code 1024 row
write_table tuning_preset_short.txt {
    {14 0 2.70e9} {14 1024 2.88e9} {14 2047 3.06e9}
    {15 0 2.82e9} {15 1024 2.96e9} {15 2047 3.16e9}
    {16 0 2.94e9} {16 1024 3.12e9} {16 2047 3.32e9}
}

# the loop mode's two bands: 3.0 GHz is nearer code 1024 of band 22 but
# nearer the middle of band 21, which must win in either row order
set rows {
    {21 0 2.76e9} {21 1024 2.95e9} {21 2047 3.15e9}
    {22 0 2.85e9} {22 1024 3.04e9} {22 2047 3.25e9}
}
write_table tuning_loop_a.txt $rows
write_table tuning_loop_b.txt $rows 1

# inputs that must fail
set out [open tuning_empty.txt w]
puts $out "# band fine frequency"
close $out
write_table tuning_nonmono.txt {
    {0 0 2.0e9} {0 1024 2.3e9} {0 2047 2.2e9}
    {1 0 2.1e9} {1 2047 2.4e9}
}
write_table tuning_duplicate.txt {
    {0 0 2.0e9} {0 2047 2.2e9} {0 2047 2.3e9}
}
write_table tuning_nocode.txt {
    {0 0 2.0e9} {0 2047 2.2e9}
    {1 0 2.1e9} {1 1024 2.2e9}
}
# band 2 below band 1, band 1 the highest and band 2 the lowest
write_table tuning_bandorder.txt {
    {0 0 2.0e9}  {0 1024 2.15e9} {0 2047 2.3e9}
    {1 0 2.3e9}  {1 1024 2.45e9} {1 2047 2.6e9}
    {2 0 1.95e9} {2 1024 2.15e9} {2 2047 2.35e9}
    {3 0 2.2e9}  {3 1024 2.35e9} {3 1025 2.35025e9} {3 2047 2.5e9}
}
write_table tuning_nopair.txt [bands 1.8e9 [repeat 0.04 15] 0.10]
set rows [lmap row [bands 1.8e9 [repeat 0.04 15] 0.10] {
    if {[lrange $row 0 1] eq {6 1024}} continue
    set row
}]
add_pair rows 5 1000 100.0
write_table tuning_nomid.txt $rows
file copy -force tuning_step4.txt tuning_garbled.txt
set out [open tuning_garbled.txt a]
puts $out "3 1024 abc"
close $out
