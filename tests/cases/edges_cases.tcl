# ==============================================================================
# edges_cases.tcl              Synthetic inputs for the edges.tcl tests
# ==============================================================================
# Run from anywhere: tclsh tests/cases/edges_cases.tcl
# Edges are written as 10 ps ramps from -1 to +1 centred on the edge time, so
# a zero crossing interpolates back to that time exactly.

set here [file dirname [file normalize [info script]]]

proc write_table {path rows} {
    set out [open $path w]
    foreach row $rows {
        puts $out [format "%.9e %.6e" {*}$row]
    }
    close $out
}

# rises and falls must alternate, starting with a rise
proc square {rises falls {start 0.0} {stop {}}} {
    set ramp 5e-12
    set rows [list [list $start -1.0]]
    set edges {}
    foreach time $rises { lappend edges [list $time 1] }
    foreach time $falls { lappend edges [list $time -1] }
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge time sign
        lappend rows [list [expr {$time - $ramp}] [expr {-$sign * 1.0}]]
        lappend rows [list [expr {$time + $ramp}] [expr {$sign * 1.0}]]
    }
    if {$stop ne "" && $stop > [lindex $rows end 0]} {
        lappend rows [list $stop [lindex $rows end 1]]
    }
    return $rows
}

proc periodic {count period rise fall} {
    set rises {}
    set falls {}
    for {set k 0} {$k < $count} {incr k} {
        lappend rises [expr {($k + $rise) * $period}]
        lappend falls [expr {($k + $fall) * $period}]
    }
    return [list $rises $falls]
}

# ------------------------------------------------------------------------------
# Square wave divided by 4
# ------------------------------------------------------------------------------
# Input period 1 ns, high from 0.25 to 0.55 ns. Output rises 0.6 ns after
# every fourth input period and stays high for 1 ns.
lassign [periodic 20 1e-9 0.25 0.55] rises falls
write_table [file join $here edges_square_in.dat] [square $rises $falls 0.0 20e-9]
lassign [periodic 5 4e-9 0.15 0.4] rises falls
write_table [file join $here edges_square_out.dat] [square $rises $falls 0.0 20e-9]

# ------------------------------------------------------------------------------
# Divider bench tables
# ------------------------------------------------------------------------------
# Each run holds 148 input periods. The modulus steps from 16 to 20 after 45
# periods and to 24 after 83. The chain takes 30, 35, 100 and 120 ps a
# stage, so a divided edge comes 285 ps after the ring edge that launches it,
# and the divided edge numbered late (the third by default) is late by the
# run's extra delay. The first
# period is a start-up period of 20. div stays high for 2, 2 and 4 counter
# clocks at N = 16, 20 and 24 (duty 0.5, 0.4 and 2/3). In the bad run the
# first period at N = 20 is one input period long and the next one short.
proc chain_case {dir label period extra bad {plan full} {late 2}} {
    set total [expr {$plan eq "loop" ? 108 : 148}]
    set stop [expr {$total * $period}]
    lassign [periodic $total $period 0.3 0.8] ring_rises ring_falls
    write_table [file join $dir ${label}_in.dat] [square $ring_rises $ring_falls 0.0 $stop]

    set d1_rises {}
    set d1_falls {}
    foreach time $ring_rises index [lsearch -all $ring_rises *] {
        if {$index % 2 == 0} { lappend d1_rises [expr {$time + 30e-12}] } else { lappend d1_falls [expr {$time + 30e-12}] }
    }
    write_table [file join $dir ${label}_d1.dat] [square $d1_rises $d1_falls 0.0 $stop]

    set d2_rises {}
    set d2_falls {}
    foreach time $d1_rises index [lsearch -all $d1_rises *] {
        if {$index % 2 == 0} { lappend d2_rises [expr {$time + 35e-12}] } else { lappend d2_falls [expr {$time + 35e-12}] }
    }
    write_table [file join $dir ${label}_d2.dat] [square $d2_rises $d2_falls 0.0 $stop]

    set ck_rises [lmap time $d2_rises { expr {$time + 100e-12} }]
    set ck_falls [lmap time $d2_falls { expr {$time + 100e-12} }]
    write_table [file join $dir ${label}_ck.dat] [square $ck_rises $ck_falls 0.0 $stop]

    # select pins, as differences from half the supply
    if {$plan eq "loop"} {
        set switch20 0.0
        set switch24 0.0
        write_table [file join $dir ${label}_m0.dat] [list {0 -1} [list $stop -1]]
        write_table [file join $dir ${label}_m1.dat] [list {0 1} [list $stop 1]]
    } else {
        set switch20 [expr {45 * $period}]
        set switch24 [expr {83 * $period}]
        write_table [file join $dir ${label}_m0.dat] [square [list $switch20] [list $switch24] 0.0 $stop]
        write_table [file join $dir ${label}_m1.dat] [square [list $switch24] {} 0.0 $stop]
    }

    set div_rises {}
    set div_falls {}
    set index 4
    set bad_periods 0
    for {set edge 0} {$index < $total} {incr edge} {
        set time [expr {[lindex $ring_rises $index] + 285e-12}]
        set ratio [expr {$time < $switch20 ? 16 : $time < $switch24 ? 20 : 24}]
        set high [dict get {16 2 20 2 24 4} $ratio]
        set last [expr {$index + ($edge == 0 ? 20 : $ratio) >= $total}]
        if {$late eq "last" ? $last : $edge == $late} { set time [expr {$time + $extra}] }
        lappend div_rises $time
        if {$index + 4 * $high < $total} {
            lappend div_falls [expr {[lindex $ring_rises [expr {$index + 4 * $high}]] + 285e-12}]
        }
        set step [expr {$edge == 0 ? 20 : $ratio}]
        if {$bad && $edge > 0 && $ratio == [expr {$plan eq "loop" ? 24 : 20}] && $bad_periods < 2} {
            set step [expr {$ratio + ($bad_periods == 0 ? 1 : -1)}]
            incr bad_periods
        }
        incr index $step
    }
    write_table [file join $dir ${label}_div.dat] [square $div_rises $div_falls 0.0 $stop]

    # power alternates each half input period: 5 and 7 mW, 1.0 and 1.4 mW
    set div2_rows {}
    set count_rows {}
    for {set k 0} {$k < 2 * $total} {incr k} {
        set start [expr {$k * $period / 2}]
        set end [expr {($k + 1) * $period / 2 - 1e-13}]
        set div2 [expr {$k % 2 ? 7e-3 : 5e-3}]
        set count [expr {$k % 2 ? 1.4e-3 : 1.0e-3}]
        lappend div2_rows [list $start $div2] [list $end $div2]
        lappend count_rows [list $start $count] [list $end $count]
    }
    write_table [file join $dir ${label}_div2_power.dat] $div2_rows
    write_table [file join $dir ${label}_count_power.dat] $count_rows
}

# The run nearest 3.0 GHz has its third divided edge 10 ps late, the other
# run 40 ps late, so the start-up excess shows which run was taken.
#   name                   high period  low period  bad run
foreach {name high_period low_period bad} {
    edges_divider_good     250e-12      800e-12     {}
    edges_divider_bad      250e-12      800e-12     low
    edges_divider_near_low 181.8e-12    400e-12     {}
} {
    set dir [file join $here $name]
    file delete -force $dir
    file mkdir $dir
    set near [expr {abs(1.0 / $high_period - 3e9) < abs(1.0 / $low_period - 3e9) ? "high" : "low"}]
    foreach side {high low} period [list $high_period $low_period] {
        set extra [expr {$side eq $near ? 10e-12 : 40e-12}]
        chain_case $dir $side $period $extra [expr {$side eq $bad}]
    }
}

# The loop's own run: 3.0 GHz and N = 24 from the start, its third divided
# edge 10 ps late, or its last one in the late_last run. In the bad run a
# period of 25 is followed by one of 23.
foreach {name bad late} {
    edges_loop_good      0 2
    edges_loop_bad       1 2
    edges_loop_late_last 0 last
} {
    set dir [file join $here $name]
    file delete -force $dir
    file mkdir $dir
    chain_case $dir loop [expr {1.0 / 3e9}] 10e-12 $bad loop $late
}

# ------------------------------------------------------------------------------
# Small tables for the reader and the average
# ------------------------------------------------------------------------------
write_table [file join $here edges_ramp.dat] {{0 0} {1e-9 1} {2e-9 2}}
set out [open [file join $here edges_empty.dat] w]
close $out
set out [open [file join $here edges_garbled.dat] w]
puts $out " 0.000000000e+00 -1.000000e+00"
puts $out " 1.000000000e-10 tran simulation(s) aborted"
close $out
set out [open [file join $here edges_three_columns.dat] w]
puts $out " 0.000000000e+00 -1.000000e+00  2.0"
puts $out " 1.000000000e-10  1.000000e+00  2.0"
close $out
write_table [file join $here edges_two_edges.dat] [square {2e-9 26e-9} {12e-9 36e-9} 0.0 40e-9]
write_table [file join $here edges_backwards.dat] {{0 -1} {2e-10 1} {1e-10 -1}}
