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
# Count cases: input period 1 ns. The output starts with one short period,
# then four whole periods of ratio input periods. In the bad set, one period
# of the 1.2 GHz divide by 20 is one input period long and the next one short.
proc count_case {dir label ratio bad} {
    set period 1e-9
    set total [expr {6 * $ratio + 4}]
    lassign [periodic $total $period 0.3 0.6] rises falls
    write_table [file join $dir ${label}_in.dat] [square $rises $falls 0.0 [expr {$total * $period}]]
    set starts [list 2.5 [expr {2.5 + $ratio - 3}]]
    for {set k 1} {$k <= 4} {incr k} {
        set step $ratio
        if {$bad && $k == 2} { set step [expr {$ratio + 1}] }
        if {$bad && $k == 3} { set step [expr {$ratio - 1}] }
        lappend starts [expr {[lindex $starts end] + $step}]
    }
    set rises {}
    set falls {}
    foreach start $starts {
        lappend rises [expr {$start * $period}]
        lappend falls [expr {($start + 0.4 * $ratio) * $period}]
    }
    write_table [file join $dir ${label}_div.dat] [square $rises $falls 0.0 [expr {$total * $period}]]
}

# Latency case at 3.0 GHz: 30 ps, 35 ps, 100 ps and 120 ps per stage, so a
# divided edge comes 285 ps after its ring edge. One divided edge is 10 ps
# late (295 ps): the third edge in the good set, the second in the bad set.
# Power alternates between 5 and 7 mW each half ring period, 6 mW on average.
proc latency_case {dir late_index} {
    set period [expr {1e-9 / 3.0}]
    set count 80
    set stop [expr {$count * $period}]
    lassign [periodic $count $period 0.0 0.5] ring_rises ring_falls
    set ring_rises [lrange $ring_rises 1 end]
    set ring_falls [lrange $ring_falls 1 end]
    write_table [file join $dir f3g_in.dat] [square $ring_rises $ring_falls 0.0 $stop]

    set d1_rises {}
    set d1_falls {}
    foreach time $ring_rises index [lsearch -all $ring_rises *] {
        if {$index % 2 == 0} { lappend d1_rises [expr {$time + 30e-12}] } else { lappend d1_falls [expr {$time + 30e-12}] }
    }
    write_table [file join $dir f3g_d1.dat] [square $d1_rises $d1_falls 0.0 $stop]

    set d2_rises {}
    set d2_falls {}
    foreach time $d1_rises index [lsearch -all $d1_rises *] {
        if {$index % 2 == 0} { lappend d2_rises [expr {$time + 35e-12}] } else { lappend d2_falls [expr {$time + 35e-12}] }
    }
    write_table [file join $dir f3g_d2.dat] [square $d2_rises $d2_falls 0.0 $stop]

    set ck_rises {}
    set ck_falls {}
    foreach time $d2_rises { lappend ck_rises [expr {$time + 100e-12}] }
    foreach time $d2_falls { lappend ck_falls [expr {$time + 100e-12}] }
    write_table [file join $dir f3g_ck.dat] [square $ck_rises $ck_falls 0.0 $stop]

    set div_rises {}
    set div_falls {}
    set edge 0
    foreach time $ck_rises index [lsearch -all $ck_rises *] {
        if {$index % 6 == 1} {
            set delay 120e-12
            if {$edge == $late_index} { set delay 130e-12 }
            lappend div_rises [expr {$time + $delay}]
            lappend div_falls [expr {$time + $delay + 6 * $period}]
            incr edge
        }
    }
    write_table [file join $dir f3g_div.dat] [square $div_rises $div_falls 0.0 $stop]

    set rows {}
    for {set k 0} {$k < 2 * $count} {incr k} {
        set level [expr {$k % 2 ? 7e-3 : 5e-3}]
        lappend rows [list [expr {$k * $period / 2}] $level]
        lappend rows [list [expr {($k + 1) * $period / 2 - 1e-13}] $level]
    }
    write_table [file join $dir f3g_power.dat] $rows
}

foreach {name bad late} {edges_divider_good 0 2 edges_divider_bad 1 1} {
    set dir [file join $here $name]
    file mkdir $dir
    foreach label {f5g f1g2} {
        foreach ratio {16 20 24} {
            count_case $dir ${label}_n$ratio $ratio [expr {$bad && $label eq "f1g2" && $ratio == 20}]
        }
    }
    latency_case $dir $late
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
