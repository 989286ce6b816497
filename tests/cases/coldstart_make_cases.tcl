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
