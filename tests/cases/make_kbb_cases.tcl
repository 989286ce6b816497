# ==============================================================================
# make_kbb_cases.tcl           Writes the edge tables of the Kbb tests
# ==============================================================================
# Run from the repository root: tclsh tests/cases/make_kbb_cases.tcl

set here [file dirname [file normalize [info script]]]

proc write {name times} {
    global here
    set out [open [file join $here $name] w]
    foreach time $times { puts $out [format %.15e $time] }
    close $out
}

# Twenty reference edges 8 ns apart with a small repeating period error
set ref {}
for {set k 0} {$k < 20} {incr k} {
    lappend ref [expr {2e-9 + $k * 8e-9 + 0.3e-12 * (($k % 3) - 1)}]
}
write kbb_ref.txt $ref

# Divided edge 5 ps late with an alternation of the given size, and extra
# errors at chosen cycles
proc divided {swing {extra {}}} {
    global ref
    set edges {}
    for {set k 0} {$k < [llength $ref]} {incr k} {
        set error [expr {5e-12 + (($k % 2) ? -$swing : $swing)}]
        if {[dict exists $extra $k]} { set error [expr {$error + [dict get $extra $k]}] }
        lappend edges [expr {[lindex $ref $k] + $error}]
    }
    return $edges
}

write kbb_swing2_div.txt      [divided 2e-12]
write kbb_swing25_div.txt     [divided 2.5e-12]
write kbb_flat_div.txt        [divided 0.0]
write kbb_before_div.txt      [divided 2e-12 {5 20e-12}]
write kbb_inside_div.txt      [divided 2e-12 {15 20e-12}]
write kbb_far_div.txt         [lmap time [divided 2e-12] {expr {$time - 2.7e-9}}]

set out [open [file join $here kbb_garbled_div.txt] w]
foreach time [lrange [divided 2e-12] 0 9] { puts $out [format %.15e $time] }
puts $out "7.4e-08 ps"
foreach time [lrange [divided 2e-12] 10 end] { puts $out [format %.15e $time] }
close $out
