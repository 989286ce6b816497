# ==============================================================================
# test_lock.tcl                Tests of the lock criterion script
# ==============================================================================
package require tcltest 2
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts lock.tcl]
set cases  [file join $root tests cases]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
# Runs the script and returns its exit status, figures and error text.
proc lock_run {args} {
    global script
    set status 0
    set stderr_text ""
    if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status -1
        }
    }
    set figures [dict create status $status]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        } elseif {$line ne ""} {
            append stderr_text $line
        }
    }
    dict set figures message $stderr_text
    return $figures
}

proc case {name} {
    global cases
    return [file join $cases $name]
}

# Runs one case and returns lock, count errors, spread and mean offset.
proc lock_figures {args} {
    set figures [lock_run {*}$args]
    if {[dict get $figures status] != 0} {
        return "status [dict get $figures status]: [dict get $figures message]"
    }
    return [list [dict get $figures lock] [dict get $figures lock_count_errors] \
                 [dict get $figures lock_div_spread_ps] [dict get $figures lock_mean_offset_ps]]
}

proc lock_out {out} {
    return [lock_figures --n 24 --ref [case lock_ref.txt] --div [case lock_div.txt] --out [case $out]]
}

proc lock_div {div} {
    return [lock_figures --n 24 --ref [case lock_ref.txt] --div [case $div] --out [case lock_out.txt]]
}

# Returns 1 when the script stopped with a non-zero status and a message.
proc lock_fails {args} {
    set figures [lock_run {*}$args]
    return [expr {[dict get $figures status] != 0 && [dict get $figures message] ne ""
                  && ![dict exists $figures lock]}]
}

# ------------------------------------------------------------------------------
# Locked signal
# ------------------------------------------------------------------------------
test lock-1.1 {locked signal, divided edge 3 ps early with 2 ps of alternation} {
    lock_out lock_out.txt
} {1 0 2.000 -3.000}

test lock-1.2 {exactly 33 reference edges are enough} {
    lock_figures --n 24 --ref [case lock_ref_33.txt] --div [case lock_div.txt] --out [case lock_out.txt]
} {1 0 2.000 -3.000}

test lock-1.3 {output edges 1 fs either side of each reference edge count once} {
    lock_out lock_out_on_ref.txt
} {1 0 2.000 -3.000}

test lock-1.4 {wrong divide ratio fails every period} {
    lrange [lock_figures --n 20 --ref [case lock_ref.txt] --div [case lock_div.txt] --out [case lock_out.txt]] 0 1
} {0 32}

test lock-1.5 {half the divide ratio fails every period} {
    lrange [lock_figures --n 12 --ref [case lock_ref.txt] --div [case lock_div.txt] --out [case lock_out.txt]] 0 1
} {0 32}

test lock-1.6 {reference and divided tables swapped give the opposite offset} {
    lindex [lock_figures --n 24 --ref [case lock_div.txt] --div [case lock_ref.txt] --out [case lock_out.txt]] 3
} {3.000}

# ------------------------------------------------------------------------------
# Output cycle count
# ------------------------------------------------------------------------------
test lock-2.1 {N + 1 cycles in the first period of the window} {
    lock_out lock_out_extra_first.txt
} {0 1 2.000 -3.000}

test lock-2.2 {N + 1 cycles in the last period of the window} {
    lock_out lock_out_extra_last.txt
} {0 1 2.000 -3.000}

test lock-2.3 {N - 1 cycles in a period inside the window} {
    lock_out lock_out_short_middle.txt
} {0 1 2.000 -3.000}

test lock-2.4 {N + 1 cycles before the window are ignored} {
    lock_out lock_out_extra_before.txt
} {1 0 2.000 -3.000}

# ------------------------------------------------------------------------------
# Divided edge position
# ------------------------------------------------------------------------------
test lock-3.1 {divided edges without spread} {
    lock_div lock_div_flat.txt
} {1 0 0.000 -3.000}

test lock-3.2 {divided edge 11 ps late, first in the window} {
    lock_div lock_div_late11_first.txt
} {0 0 10.656 -2.656}

test lock-3.3 {divided edge 11 ps late, last in the window} {
    lock_div lock_div_late11_last.txt
} {0 0 10.656 -2.656}

test lock-3.4 {divided edge 9 ps early, first in the window} {
    lock_div lock_div_early9_first.txt
} {1 0 8.719 -3.281}

test lock-3.5 {divided edge 9 ps early, last in the window} {
    lock_div lock_div_early9_last.txt
} {1 0 8.719 -3.281}

test lock-3.6 {worst of 9 ps late first and 5 ps early last} {
    lock_div lock_div_pair_first.txt
} {1 0 8.875 -2.875}

test lock-3.7 {worst of 5 ps early first and 9 ps late last} {
    lock_div lock_div_pair_last.txt
} {1 0 8.875 -2.875}

test lock-3.8 {divided edge 11 ps late before the window is ignored} {
    lock_div lock_div_late11_before.txt
} {1 0 0.000 -3.000}

test lock-3.9 {skipped divided edge breaks lock} {
    lindex [lock_div lock_div_skip.txt] 0
} {0}

# ------------------------------------------------------------------------------
# Mean of the divided edge against ref_d
# ------------------------------------------------------------------------------
test lock-7.1 {mean 9 ps late passes} {
    lock_div lock_div_mean_late9.txt
} {1 0 2.000 9.000}

test lock-7.2 {mean 9 ps early passes} {
    lock_div lock_div_mean_early9.txt
} {1 0 2.000 -9.000}

test lock-7.3 {mean 11 ps late fails} {
    lock_div lock_div_mean_late11.txt
} {0 0 2.000 11.000}

test lock-7.4 {mean 11 ps early fails} {
    lock_div lock_div_mean_early11.txt
} {0 0 2.000 -11.000}

test lock-7.5 {first loop's case: divided edge 2.7 ns early over 10 cycles} {
    lock_figures --n 24 --ref [case lock_ref.txt] --div [case lock_div_early2700.txt] \
        --out [case lock_out.txt] --window 10
} {0 0 2.000 -2700.000}

test lock-7.6 {first loop's case with reference and divided tables swapped} {
    lindex [lock_figures --n 24 --ref [case lock_div_early2700.txt] --div [case lock_ref.txt] \
        --out [case lock_out.txt] --window 10] 3
} {2700.000}

# ------------------------------------------------------------------------------
# Time to lock
# ------------------------------------------------------------------------------
proc lock_time {ref div out} {
    set figures [lock_run --n 24 --ref [case $ref] --div [case $div] --out [case $out]]
    if {![dict exists $figures lock_time_us]} {
        return none
    }
    return [dict get $figures lock_time_us]
}

test lock-5.1 {lock after the last failing window, not the first passing one} {
    lock_time lock_long_ref.txt lock_long_div.txt lock_long_out.txt
} {0.3290}

test lock-5.2 {lock after an extra cycle in the second period} {
    lock_time lock_ref.txt lock_div.txt lock_out_extra_before.txt
} {0.0170}

test lock-5.3 {no time to lock without lock} {
    lock_time lock_ref.txt lock_div.txt lock_out_extra_last.txt
} {none}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
# ------------------------------------------------------------------------------
# Shorter window
# ------------------------------------------------------------------------------
test lock-6.1 {a 10-cycle window ends at the last reference edge} {
    lock_figures --n 24 --ref [case lock_ref.txt] --div [case lock_div.txt] --out [case lock_out.txt] --window 10
} {1 0 2.000 -3.000}

test lock-6.2 {an extra cycle in the last period fails a 10-cycle window too} {
    lindex [lock_figures --n 24 --ref [case lock_ref.txt] --div [case lock_div.txt] \
                --out [case lock_out_extra_last.txt] --window 10] 0
} {0}

test lock-6.3 {a window of one cycle is refused} {
    lock_fails --n 24 --ref [case lock_ref.txt] --div [case lock_div.txt] --out [case lock_out.txt] --window 1
} {1}

test lock-6.4 {a window that is not a number is refused} {
    lock_fails --n 24 --ref [case lock_ref.txt] --div [case lock_div.txt] --out [case lock_out.txt] --window ten
} {1}

test lock-4.1 {32 reference edges} {
    lock_fails --n 24 --ref [case lock_ref_32.txt] --div [case lock_div.txt] --out [case lock_out.txt]
} {1}

test lock-4.2 {garbled line in the reference table} {
    lock_fails --n 24 --ref [case lock_garbled.txt] --div [case lock_div.txt] --out [case lock_out.txt]
} {1}

test lock-4.3 {times with a unit suffix} {
    lock_fails --n 24 --ref [case lock_unit.txt] --div [case lock_div.txt] --out [case lock_out.txt]
} {1}

test lock-4.4 {edge times out of order} {
    lock_fails --n 24 --ref [case lock_falling.txt] --div [case lock_div.txt] --out [case lock_out.txt]
} {1}

test lock-4.5 {empty divided table} {
    lock_fails --n 24 --ref [case lock_ref.txt] --div [case lock_empty.txt] --out [case lock_out.txt]
} {1}

test lock-4.6 {missing output table} {
    lock_fails --n 24 --ref [case lock_ref.txt] --div [case lock_div.txt] --out [case lock_missing.txt]
} {1}

test lock-4.7 {output table ends inside the window} {
    lock_fails --n 24 --ref [case lock_ref.txt] --div [case lock_div.txt] --out [case lock_out_early_end.txt]
} {1}

test lock-4.8 {divide ratio not a number} {
    lock_fails --n 24x --ref [case lock_ref.txt] --div [case lock_div.txt] --out [case lock_out.txt]
} {1}

test lock-4.9 {divide ratio not given} {
    lock_fails --ref [case lock_ref.txt] --div [case lock_div.txt] --out [case lock_out.txt]
} {1}

test lock-4.10 {not-a-number in the reference table} {
    lock_fails --n 24 --ref [case lock_nan.txt] --div [case lock_div.txt] --out [case lock_out.txt]
} {1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
