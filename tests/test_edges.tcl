# ==============================================================================
# test_edges.tcl               Tests of the edge and divider script
# ==============================================================================
package require tcltest 2
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts edges.tcl]
set cases  [file join $root tests cases]
source $script

# scratch files go to a folder of their own, removed at the end
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_edges_[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc case {name} {
    global cases
    return [file join $cases $name]
}

# Runs the script in its own process: exit status, figures and stderr text.
proc edges_run {args} {
    global script
    set status 0
    set stderr_text ""
    if {[catch {exec [info nameofexecutable] $script {*}$args 2> [file join [temporaryDirectory] stderr.txt]} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set channel [open [file join [temporaryDirectory] stderr.txt] r]
    set stderr_text [string trim [read $channel]]
    close $channel
    set figures [dict create status $status message $stderr_text]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# A copy of the good divider set with one file replaced or removed.
proc broken_set {name file {source {}}} {
    set dir [file join [temporaryDirectory] $name]
    file delete -force $dir
    file copy [case edges_divider_good] $dir
    file delete [file join $dir $file]
    if {$source ne ""} { file copy [case $source] [file join $dir $file] }
    return $dir
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# ------------------------------------------------------------------------------
# Reading tables
# ------------------------------------------------------------------------------
test read-1 {a wrdata table gives its times and values} -body {
    lassign [edges::read_table [case edges_ramp.dat]] times values
    list [llength $times] [lindex $values end]
} -result {3 2.0}

test read-2 {a missing table fails} -body {
    edges::read_table [case edges_nothing_here.dat]
} -returnCodes error -match glob -result {missing table *}

test read-3 {an empty table fails} -body {
    edges::read_table [case edges_empty.dat]
} -returnCodes error -match glob -result {*fewer than two rows}

test read-4 {a line of text in a table fails} -body {
    edges::read_table [case edges_garbled.dat]
} -returnCodes error -match glob -result {*line 2 is not a time and a value*}

test read-5 {a table of three columns fails} -body {
    edges::read_table [case edges_three_columns.dat]
} -returnCodes error -match glob -result {*line 1 is not a time and a value*}

test read-6 {a table going back in time fails} -body {
    edges::read_table [case edges_backwards.dat]
} -returnCodes error -match glob -result {*line 3 goes back in time}

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------
# The square input rises at 0.25 ns and falls at 0.55 ns of each 1 ns period.
test cross-1 {rising crossings land on the rising edges} -body {
    set edges [edges::table_crossings [case edges_square_in.dat] 0.0 rising]
    list [llength $edges] [near [lindex $edges 0] 0.25e-9 1e-15] [near [lindex $edges 3] 3.25e-9 1e-15]
} -result {20 1 1}

test cross-2 {falling crossings land on the falling edges} -body {
    set edges [edges::table_crossings [case edges_square_in.dat] 0.0 falling]
    list [llength $edges] [near [lindex $edges 0] 0.55e-9 1e-15]
} -result {20 1}

test cross-3 {both directions interleave} -body {
    set edges [edges::table_crossings [case edges_square_in.dat] 0.0 both]
    list [llength $edges] [near [lindex $edges 1] 0.55e-9 1e-15]
} -result {40 1}

test cross-4 {a threshold off zero interpolates along the ramp} -body {
    # the ramp runs from -1 to +1 over 10 ps, so +0.5 is 2.5 ps after centre
    set edges [edges::table_crossings [case edges_square_in.dat] 0.5 rising]
    near [lindex $edges 0] 0.2525e-9 1e-15
} -result 1

test cross-5 {an unknown direction fails} -body {
    edges::crossings {0 1} {-1 1} 0.0 up
} -returnCodes error -match glob -result {direction must be*}

# ------------------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------------------
test count-1 {four input edges in every output period} -body {
    set inputs  [edges::table_crossings [case edges_square_in.dat]]
    set outputs [edges::table_crossings [case edges_square_out.dat]]
    edges::count_between $inputs $outputs
} -result {4 4 4 4}

test count-2 {the count check takes four and refuses two or eight} -body {
    set inputs  [edges::table_crossings [case edges_square_in.dat]]
    set outputs [edges::table_crossings [case edges_square_out.dat]]
    set counts [edges::count_between $inputs $outputs]
    list [edges::counts_ok $counts 4 0 2] [edges::counts_ok $counts 2 0 2] [edges::counts_ok $counts 8 0 2]
} -result {1 0 0}

test count-3 {falling output edges give the same counts} -body {
    set inputs  [edges::table_crossings [case edges_square_in.dat]]
    set outputs [edges::table_crossings [case edges_square_out.dat] 0.0 falling]
    edges::count_between $inputs $outputs
} -result {4 4 4 4}

test count-4 {a wrong period is found first or last, but not in start-up} -body {
    list [edges::counts_ok {4 5 4 4} 4 1 2] [edges::counts_ok {4 4 4 5} 4 1 2] \
        [edges::counts_ok {7 4 4 4} 4 1 2]
} -result {0 0 1}

test count-5 {too few output edges fail} -body {
    edges::count_between {1 2 3} {1.5}
} -returnCodes error -match glob -result {1 output edges, at least 2 needed*}

test count-6 {too few periods after start-up fail} -body {
    edges::counts_ok {4 4} 4 1 2
} -returnCodes error -match glob -result {1 periods after start-up, at least 2 needed}

# ------------------------------------------------------------------------------
# Worst, latency and average
# ------------------------------------------------------------------------------
test worst-1 {the worst is the largest in either order} -body {
    list [edges::worst {285e-12 295e-12}] [edges::worst {295e-12 285e-12}]
} -result {295e-12 295e-12}

test launch-1 {a chain traces back stage by stage} -body {
    # stage edges: input every 10, first stage 3 later, second 4 later again
    set stages [list {0 10 20 30} {3 23} {27}]
    edges::launch_time $stages 40
} -result 20

test launch-2 {an edge with nothing before it fails} -body {
    edges::latest_before {5 6 7} 5
} -returnCodes error -match glob -result {no edge before*}

test average-1 {the average of a ramp over a window is its middle} -body {
    lassign [edges::read_table [case edges_ramp.dat]] times values
    list [edges::average $times $values 0.5e-9 1.5e-9] [edges::average $times $values 0 2e-9]
} -result {1.0 1.0}

test average-2 {a window outside the table fails} -body {
    lassign [edges::read_table [case edges_ramp.dat]] times values
    edges::average $times $values 1e-9 3e-9
} -returnCodes error -match glob -result {*outside the table}

# ------------------------------------------------------------------------------
# Divider figures from the command line
# ------------------------------------------------------------------------------
test divider-1 {the good set passes with the exact ratios, latency, duty and power} -body {
    set figures [edges_run divider [case edges_divider_good]]
    list [dict get $figures status] [dict get $figures div_ok] \
        [dict get $figures div_ratio_high_n16] [dict get $figures div_ratio_low_n24] \
        [dict get $figures div_delay_ps] [dict get $figures div_delay_f_ghz] \
        [near [dict get $figures div_div2_power_mw] 6.0 0.01] \
        [near [dict get $figures div_count_power_mw] 1.2 0.01]
} -result {0 1 16.0000 24.0000 285.0000 4.0000 1 1}

test divider-2 {the duty at each N is that of its own case} -body {
    set figures [edges_run divider [case edges_divider_good]]
    list [near [dict get $figures div_duty_n16] 0.5 0.01] \
        [near [dict get $figures div_duty_n20] 0.4 0.01] \
        [near [dict get $figures div_duty_n24] 0.6667 0.01]
} -result {1 1 1}

test divider-3 {a period of 21 and one of 19 at N = 20 fail the count, not the mean} -body {
    set figures [edges_run divider [case edges_divider_bad]]
    list [dict get $figures status] [dict get $figures div_ok] [dict get $figures div_delay_ps]
} -result {0 0 285.0000}

test divider-4 {latency comes from the side nearest 3.0 GHz, high or low} -body {
    set high [edges_run divider [case edges_divider_good]]
    set low  [edges_run divider [case edges_divider_near_low]]
    list [dict get $high div_delay_f_ghz] [dict get $high div_delay_start_ps] \
        [dict get $low div_delay_f_ghz] [dict get $low div_delay_start_ps]
} -result {4.0000 10.0000 2.5000 10.0000}

test divider-5 {the nearest frequency is found in either order} -body {
    list [edges::nearest {high 4.4e9 low 1.4e9} 3e9] [edges::nearest {low 1.4e9 high 4.4e9} 3e9] \
        [edges::nearest {high 5.8e9 low 1.9e9} 3e9] [edges::nearest {low 1.9e9 high 5.8e9} 3e9]
} -result {high high low low}

test divider-6 {a missing table fails with a message} -body {
    set figures [edges_run divider [broken_set missing high_div.dat]]
    list [dict get $figures status] [string match "*missing table*" [dict get $figures message]] \
        [dict exists $figures div_ok]
} -result {1 1 0}

test divider-7 {a missing stage table of the latency side fails} -body {
    set figures [edges_run divider [broken_set missing_stage high_d2.dat]]
    list [dict get $figures status] [string match "*missing table*" [dict get $figures message]]
} -result {1 1}

test divider-8 {a garbled table fails} -body {
    set figures [edges_run divider [broken_set garbled low_in.dat edges_garbled.dat]]
    list [dict get $figures status] [string match "*not a time and a value*" [dict get $figures message]]
} -result {1 1}

test divider-9 {an empty power table fails} -body {
    set figures [edges_run divider [broken_set empty high_count_power.dat edges_empty.dat]]
    list [dict get $figures status] [string match "*fewer than two rows*" [dict get $figures message]]
} -result {1 1}

test divider-10 {too few divided edges fail} -body {
    set figures [edges_run divider [broken_set short low_div.dat edges_two_edges.dat]]
    list [dict get $figures status] [string match "*periods at N = 16 in the low run*" [dict get $figures message]]
} -result {1 1}

test duty-1 {a square wave high for a quarter of each period gives 0.25, not 0.75} -body {
    set rises [edges::table_crossings [case edges_square_out.dat] 0.0 rising]
    set falls [edges::table_crossings [case edges_square_out.dat] 0.0 falling]
    format %.4f [edges::mean [edges::duty $rises $falls]]
} -result 0.2500

test duty-2 {a period without its falling edge fails} -body {
    edges::duty {0 1e-9 2e-9 3e-9} {0.5e-9 2.5e-9}
} -returnCodes error -match glob -result {0 falling edges in the output period*}

test divider-11 {a missing select pin table fails} -body {
    set figures [edges_run divider [broken_set missing_select low_m1.dat]]
    list [dict get $figures status] [string match "*missing table*" [dict get $figures message]]
} -result {1 1}

test moduli-1 {the select pins give 16, 20 and 24 at the opening edges} -body {
    set low  {{0 1e-9} {-0.6 -0.6}}
    set high {{0 1e-9} {0.6 0.6}}
    list [edges::moduli {0.5e-9} $low $low] [edges::moduli {0.5e-9} $high $low] \
        [edges::moduli {0.5e-9} $low $high]
} -result {16 20 24}

test moduli-2 {the modulus follows the pins at each edge, not at the end} -body {
    lassign [edges::read_table [case edges_divider_good/high_m0.dat]] times values
    set m0 [list $times $values]
    lassign [edges::read_table [case edges_divider_good/high_m1.dat]] times values
    set m1 [list $times $values]
    # the pins switch at 11.25 and 20.75 ns
    edges::moduli {1e-9 12e-9 20e-9 21e-9 30e-9} $m0 $m1
} -result {16 20 20 24 24}

test moduli-3 {both select pins high fail} -body {
    set high {{0 1e-9} {0.6 0.6}}
    edges::moduli {0.5e-9} $high $high
} -returnCodes error -match glob -result {both select pins high*}

test divider-12 {an unknown command fails} -body {
    dict get [edges_run count] status
} -result 1

# ------------------------------------------------------------------------------
# Loop divider run at 3.0 GHz and N = 24
# ------------------------------------------------------------------------------
test loop-divider-1 {the loop run gives its count, latency, duty and power} -body {
    set figures [edges_run loop_divider [case edges_loop_good]]
    list [dict get $figures status] [dict get $figures div_ok] [dict get $figures div_ratio_loop_n24] \
        [dict get $figures div_delay_ps] [dict get $figures div_delay_start_ps] [dict get $figures div_delay_f_ghz] \
        [near [dict get $figures div_duty_n24] 0.6667 0.01] \
        [near [dict get $figures div_div2_power_mw] 6.0 0.01] \
        [near [dict get $figures div_count_power_mw] 1.2 0.01]
} -result {0 1 24.0000 285.0000 10.0000 3.0000 1 1 1}

test loop-divider-2 {the loop run prints no figure of a ratio it did not run} -body {
    set figures [edges_run loop_divider [case edges_loop_good]]
    list [dict exists $figures div_duty_n16] [dict exists $figures div_duty_n20] \
        [dict exists $figures div_ratio_high_n24]
} -result {0 0 0}

test loop-divider-3 {a period of 25 and one of 23 fail the count, not the mean} -body {
    set figures [edges_run loop_divider [case edges_loop_bad]]
    list [dict get $figures status] [dict get $figures div_ok] [dict get $figures div_ratio_loop_n24]
} -result {0 0 24.0000}

test loop-divider-4 {the full plan's tables do not serve the loop run} -body {
    set figures [edges_run loop_divider [case edges_divider_good]]
    list [dict get $figures status] [string match "*missing table*loop_in.dat*" [dict get $figures message]]
} -result {1 1}

test loop-divider-6 {the latency is the last period's, late first or late last} -body {
    set early [edges_run loop_divider [case edges_loop_good]]
    set last  [edges_run loop_divider [case edges_loop_late_last]]
    list [dict get $early div_delay_ps] [dict get $early div_delay_start_ps] \
        [dict get $last div_delay_ps] [dict get $last div_delay_start_ps]
} -result {285.0000 10.0000 295.0000 0.0000}

test loop-divider-5 {a garbled loop table fails} -body {
    set dir [file join [temporaryDirectory] loop_garbled]
    file delete -force $dir
    file copy [case edges_loop_good] $dir
    file copy -force [case edges_garbled.dat] [file join $dir loop_div.dat]
    set figures [edges_run loop_divider $dir]
    list [dict get $figures status] [string match "*not a time and a value*" [dict get $figures message]]
} -result {1 1}

file delete -force $scratch
cleanupTests
