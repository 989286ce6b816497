# ==============================================================================
# test_logic_bench.tcl         Figure parsing and checks of the logic bench
# ==============================================================================
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set logic_procedures_only 1
source [file join $root scripts logic.tcl]

set lock_checks {
    lock_us    range     {0.001 25}
    cal_fail   equal     0
    offset_ps  magnitude 5
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
test bench-1.1 {figure lines are read, other lines are not} {
    set figures [figures_of "case = cold_n24\nlock_us = 19.488\nnoise line\n  offset_ps = -0.475\n"]
    list [dict get $figures lock_us] [dict get $figures offset_ps] [dict exists $figures noise]
} {19.488 -0.475 0}

test bench-1.2 {a line with two values is not a figure} {
    dict exists [figures_of "lock_us = 19 20\n"] lock_us
} {0}

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
test bench-2.1 {a locked cold start passes} {
    failed_checks cold [figures_of "lock_us = 19.5\ncal_fail = 0\noffset_ps = -0.4\n"] $lock_checks
} {}

test bench-2.2 {a lock time twice the limit fails} {
    llength [failed_checks cold [figures_of "lock_us = 50\ncal_fail = 0\noffset_ps = 0.1\n"] $lock_checks]
} {1}

test bench-2.3 {a run that never locked (-1) fails} {
    failed_checks cold [figures_of "lock_us = -1.000\ncal_fail = 0\noffset_ps = 0.1\n"] $lock_checks
} {{cold.lock_us: -1.000, wanted range 0.001 25}}

test bench-2.4 {the offset limit holds for either sign} {
    list [llength [failed_checks cold [figures_of "lock_us = 19\ncal_fail = 0\noffset_ps = 5.6\n"] $lock_checks]] \
         [llength [failed_checks cold [figures_of "lock_us = 19\ncal_fail = 0\noffset_ps = -5.6\n"] $lock_checks]] \
         [llength [failed_checks cold [figures_of "lock_us = 19\ncal_fail = 0\noffset_ps = -4.9\n"] $lock_checks]]
} {1 1 0}

test bench-2.5 {cal_fail set fails a case that wants none} {
    failed_checks cold [figures_of "lock_us = 19\ncal_fail = 1.000\noffset_ps = 0\n"] $lock_checks
} {{cold.cal_fail: 1.000, wanted equal 0}}

test bench-2.6 {a missing figure fails} {
    failed_checks cold [figures_of "lock_us = 19\ncal_fail = 0\n"] $lock_checks
} {{cold.offset_ps: missing, wanted magnitude 5}}

test bench-2.7 {garbled and non-finite figures fail} {
    list [passes 1.2.3 magnitude 5] [passes nan magnitude 5] [passes -nan magnitude 5] \
         [passes inf at_least 1] [passes "" equal 0]
} {0 0 0 0 0}

test bench-2.8 {at_least and magnitude_at_least} {
    list [passes 145 at_least 145] [passes 144.9 at_least 145] \
         [passes -8.136 magnitude_at_least 8] [passes 7.9 magnitude_at_least 8]
} {1 0 1 0}

test bench-2.9 {an unknown test fails} {
    passes 1 below 2
} {0}

# ------------------------------------------------------------------------------
# Codes of a model run
# ------------------------------------------------------------------------------
set cases [file join $root tests cases]

test bench-3.1 {lock time is the first TRACK line with lock and injection} {
    codes_figures [file join $cases logic_codes_lock.txt]
} {lock_us 0.028 state_end 4 locked_end 1 inj_end 1 cal_fail 0}

test bench-3.2 {a run with cal_fail never counts as locked with injection} {
    codes_figures [file join $cases logic_codes_cal_fail.txt]
} {lock_us -1.000 state_end 4 locked_end 1 inj_end 0 cal_fail 1}

test bench-3.3 {a short line fails} -body {
    codes_figures [file join $cases logic_codes_short.txt]
} -returnCodes error -match glob -result {*line 2: expected 10 columns}

test bench-3.4 {an unknown code after the first logic edge fails} -body {
    codes_figures [file join $cases logic_codes_unknown.txt]
} -returnCodes error -match glob -result {*unknown value after the first logic edge}

test bench-3.5 {an empty table fails} -body {
    codes_figures [file join $cases logic_codes_empty.txt]
} -returnCodes error -match glob -result {*holds no logic cycles}

test bench-3.6 {a missing table fails} -body {
    codes_figures [file join $cases logic_codes_none.txt]
} -returnCodes error -match glob -result {cannot read*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
