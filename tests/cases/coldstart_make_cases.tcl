# ==============================================================================
# coldstart_make_cases.tcl     Code tables for the lock time tests
# ==============================================================================
# Run from tests/cases: tclsh coldstart_make_cases.tcl
#
# One line every 80 ns, ten logic cycles: time state band fine coarse fine tdc_q
# locked cal_fail inj_en. Each stretch is {until_us state locked cal_fail
# inj_en}, and the first lines hold unknown codes as before the first edge.

proc table {name stretches} {
    set out [open $name w]
    puts $out "1.000000000000e-12 x x x x x 0 x 0 x"
    set line 1
    foreach stretch $stretches {
        lassign $stretch until state locked failed injection
        while {$line * 80 < round($until * 1000)} {
            puts $out [format "%.12e %d 21 1042 13 40 %d %d %d %d" [expr {$line * 80e-9}] $state \
                [expr {$line % 2}] $locked $failed $injection]
            incr line
        }
    }
    close $out
}

table coldstart_lock12.txt  {{1 0 0 0 0} {9 2 0 0 0} {12 3 0 0 1} {12.4 4 1 0 1} {12.48 4 1 0 0} {26 4 1 0 1}}
table coldstart_lost.txt    {{1 0 0 0 0} {12 3 0 0 1} {25 4 1 0 1} {26 4 0 0 1}}
table coldstart_relock.txt  {{1 0 0 0 0} {5 3 0 0 1} {6 4 1 0 1} {15.2 2 0 0 0} {26 4 1 0 1}}
table coldstart_calfail.txt {{1 0 0 0 0} {12 3 0 0 1} {26 4 1 1 0}}
table coldstart_injoff.txt  {{1 0 0 0 0} {10 4 1 0 0} {26 4 1 0 1}}
table coldstart_reset.txt   {{26 0 0 0 0}}

set out [open coldstart_garbled.txt w]
puts $out "1.000000000000e-12 x x x x x 0 x 0 x"
puts $out "8.000000000000e-09 4 21 1042 13 40 0 1 0 1"
puts $out "1.600000000000e-08 4 21 fast 13 40 0 1 0 1"
close $out

set out [open coldstart_old_format.txt w]
puts $out "8.000000000000e-09 4 21 1042 0 1"
close $out

# ------------------------------------------------------------------------------
# Edge tables for the settled offset
# ------------------------------------------------------------------------------
# Forty reference edges 8 ns apart. The divided edge is 10 ps late, 2 ps more
# or less on alternate cycles, with one deviation of 5 ps at the given cycle.
proc edges {name offsets} {
    file mkdir $name
    set ref [open [file join $name ref_edges.txt] w]
    set div [open [file join $name div_edges.txt] w]
    set k 0
    foreach offset $offsets {
        set edge [expr {2e-9 + $k * 8e-9}]
        puts $ref [format %.12e $edge]
        puts $div [format %.12e [expr {$edge + $offset * 1e-12}]]
        incr k
    }
    close $ref
    close $div
}

proc offsets {count {cycle -1} {extra 0.0}} {
    set offsets {}
    for {set k 0} {$k < $count} {incr k} {
        set offset [expr {$k % 2 ? 12.0 : 8.0}]
        if {$k == $cycle} { set offset [expr {$offset + $extra}] }
        lappend offsets $offset
    }
    return $offsets
}

edges settle_alternate [offsets 40]
edges settle_late_last [offsets 40 39 5.0]
edges settle_late_first [offsets 40 8 5.0]
edges settle_before_window [offsets 40 7 500.0]
edges settle_short [offsets 20]
edges settle_far [offsets 40 20 5000.0]

file mkdir settle_no_div
file copy -force [file join settle_alternate ref_edges.txt] settle_no_div

file mkdir settle_garbled
file copy -force [file join settle_alternate ref_edges.txt] settle_garbled
set in [open [file join settle_alternate div_edges.txt] r]
set lines [split [string trim [read $in]] \n]
close $in
set out [open [file join settle_garbled div_edges.txt] w]
puts $out [join [lreplace $lines 30 30 "2.42e-07 late"] \n]
close $out

file mkdir settle_swapped
file copy -force [file join settle_alternate ref_edges.txt] [file join settle_swapped div_edges.txt]
file copy -force [file join settle_alternate div_edges.txt] [file join settle_swapped ref_edges.txt]
