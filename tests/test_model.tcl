# ==============================================================================
# test_model.tcl               Known answers of the phase-domain model
# ==============================================================================
package require tcltest
namespace import ::tcltest::*

set root  [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set work  [file join [tcltest::temporaryDirectory] model_test]

# Model and logic builds, and the parameters fitted to the synthetic blocks
# of fit_ok: beta 0.6, 3.0 GHz at band 21 and fine code 961.
file delete -force $work
file mkdir [file join $work build]
exec openvaf [file join $root model phase.va] -o [file join $work build maglock_phase.osdi] 2>@1
exec iverilog -g2012 -s maglock_cosim -o [file join $work build maglock_cosim.vvp] \
    {*}[lmap name {maglock_pkg maglock_pi maglock_regs maglock_logic} {file join $root rtl $name.sv}] \
    [file join $root model maglock_cosim.sv] 2>@1
exec tclsh [file join $root scripts fit.tcl] --blocks [file join $cases fit_ok] \
    --figures [file join $cases fit_ok block_figures.txt] --out [file join $work model_params.spice]

# Forced TRACK at the fitted presets with every code held: Kp off and the
# smallest Ki in GAIN, trim and loop gain measurement off in TRIM. The
# fine preset is written one below the code wanted, because the filter
# starts a preset in the middle of its code and the code reads one higher.
# A beta given replaces the fitted one in the run's parameter file, and the
# shift is the PWL of the reference shift in ps.
proc run {name control phase length {extra {}} {beta {}} {shift {0 0 1 0}}} {
    global work root
    set dir [file join $work $name]
    file mkdir $dir
    foreach {file lines} [list \
        .spiceinit  {"set num_threads=1"} \
        preset.hex  [list "1 0015" "2 03c0" "3 07ed" "4 078f" "7 0004" [format "0 %04x" $control]] \
        run.spice   [list ".param run_n = 24" ".param run_tstop = ${length}u" \
                         ".param run_phase0_ps = $phase" ".param run_ring_noise = 0" \
                         ".param run_tdc_noise_ps = 0" ".option seed = 1" \
                         "voffset offset 0 pwl(0 0 1 0)" "vshift ref_shift 0 pwl($shift)" \
                         {*}[expr {[llength $extra] ? $extra : [list "vextra extra_ps 0 pwl(0 0 1 0)"]}]]] {
        set out [open [file join $dir $file] w]
        foreach line $lines { puts $out $line }
        close $out
    }
    file copy [file join $work model_params.spice] $dir
    if {$beta ne ""} {
        set path [file join $dir model_params.spice]
        set in [open $path r]
        set text [read $in]
        close $in
        if {![regsub -line {^\.param\s+ring_beta\s*=.*$} $text ".param ring_beta = $beta" text]} {
            error "no ring_beta in $path"
        }
        set out [open $path w]
        puts -nonewline $out $text
        close $out
    }
    file link -symbolic [file join $dir build] [file join $work build]
    set here [pwd]
    cd $dir
    catch {exec ngspice -b [file join $root model phase_loop.sp] > run.log 2>@1}
    cd $here
    return $dir
}

proc column {path index} {
    set in [open $path r]
    set values {}
    foreach line [split [read $in] \n] {
        if {[llength $line] > $index} { lappend values [lindex $line $index] }
    }
    close $in
    return $values
}

# divided edge against the reference edge of each period, in whole ps or
# to the number of decimals given
proc errors {dir {digits 0}} {
    lmap reference [column [file join $dir ref_edges.txt] 0] divided [column [file join $dir div_edges.txt] 0] {
        if {$divided eq ""} break
        format %.${digits}f [expr {($divided - $reference) * 1e12}]
    }
}

# fraction of early decisions after the first two logic cycles
proc early {dir} {
    set decisions [lrange [column [file join $dir codes.txt] 6] 3 end]
    format %.1f [expr {[tcl::mathop::+ {*}$decisions] / double([llength $decisions])}]
}

# ------------------------------------------------------------------------------
# Injection pull
# ------------------------------------------------------------------------------
# The phase error is taken from the TDC's decision point, 3 ps after the
# reference edge in fit_ok, and the delay preset aims the injection there.
test model-phase-start {the divided edge starts 30 ps after the decision point} -body {
    lindex [errors [run pull 0xce 30 0.04]] 0
} -result 33

test model-pull {each injection leaves 1 - beta of the error, 30 to 12 to 4.8 ps} -body {
    lrange [errors [file join $work pull]] 1 3
} -result {15 8 5}

# The same 30 ps error at other strengths. At 0.5 one injection halves it,
# and at 1.2 the edge overshoots to 6 ps on the other side and comes back at
# 1.2 ps, so a pull of the wrong sign or twice the size cannot pass.
test model-pull-half {beta 0.5 leaves 15 ps of 30 ps} -body {
    lindex [errors [run half 0xce 30 0.04 {} 0.5]] 1
} -result 18

test model-pull-overshoot {beta 1.2 leaves -6 ps of 30 ps, then 1.2 ps} -body {
    lrange [errors [run overshoot 0xce 30 0.04 {} 1.2]] 1 2
} -result {-3 4}

test model-no-pull {without injection the error stays} -body {
    lrange [errors [run free 0xca 30 0.04]] 0 3
} -result {33 33 33 33}

# ------------------------------------------------------------------------------
# Disturbance hooks
# ------------------------------------------------------------------------------
# A later injection pulls the ring edge after it, so the divided edge settles
# 20 ps later, at 23 ps, from the same start.
test model-extra-delay {20 ps of extra path delay moves the settled edge by 20 ps} -body {
    lindex [errors [run extra 0xce 30 0.1 {"vextra extra_ps 0 pwl(0 20 1 20)"}]] end
} -result 23

test model-table-override {a delay table given after the fit replaces the fitted one} -body {
    lindex [errors [run override 0xce 30 0.1 {"vextra extra_ps 0 pwl(0 0 1 0)"
        ".func dcdl_fine_ps(c) {pwl(c, 0, 20, 63, 114.5)}"}]] end
} -result 23

# The settled edge of both runs above lies 0.5 ps after a whole ps, because
# the preset leaves the ring slightly off 3.0 GHz, so the move is read
# against a run without extra delay to a tenth of a ps.
test model-extra-shift {20 ps of extra path delay moves the settled edge by 20.0 ps} -body {
    set plain [lindex [errors [run plain 0xce 30 0.1] 2] end]
    set extra [lindex [errors [file join $work extra] 2] end]
    format %.1f [expr {$extra - $plain}]
} -result 20.0

test model-table-shift {a fine table 20 ps longer moves the settled edge by 20.0 ps} -body {
    set plain [lindex [errors [file join $work plain] 2] end]
    set override [lindex [errors [file join $work override] 2] end]
    format %.1f [expr {$override - $plain}]
} -result 20.0

# ------------------------------------------------------------------------------
# Reference shift
# ------------------------------------------------------------------------------
# The reference moves 30 ps later a quarter period after its fourth edge
# (cycle 3), from a loop settled at 3.4 ps. The divided edge does not move,
# so it reads 30 ps early at cycle 4, and each injection then takes 0.6 of
# what is left: -26.6, -8.6, -1.4 ps. A shift of the wrong sign, twice the
# size or one that also moved the ring fails here.
set kick {0 0 28n 0 28.01n 30}

test model-shift-error {a 30 ps later reference reads the divided edge 30 ps early, then decays by 0.4} -body {
    lrange [errors [run shift 0xce 0 0.1 {} {} $kick]] 3 6
} -result {3 -27 -9 -1}

test model-shift-decay {the error left after the jump falls by 1 - beta a cycle} -body {
    set error [errors [file join $work shift] 2]
    set settled [lindex $error 3]
    format %.2f [expr {([lindex $error 5] - $settled) / ([lindex $error 4] - $settled)}]
} -result 0.40

test model-shift-edges {the reference edges after the step move 30 ps, the ones before do not} -body {
    set edges [column [file join $work shift ref_edges.txt] 0]
    lmap index {3 4 5} {format %.1f [expr {([lindex $edges $index] - 2e-9 - $index * 8e-9) * 1e12}]}
} -result {1.0 31.0 31.0}

# A run that starts shifted starts 30 ps early and settles before the shift
# is taken back at the same instant, after which the edge reads 30 ps late.
test model-shift-back {a shift back to 0 reads the divided edge 30 ps late} -body {
    lrange [errors [run back 0xce 0 0.1 {} {} {0 30 28n 30 28.01n 0}]] 0 5
} -result {-27 -9 -1 1 33 15}

# ------------------------------------------------------------------------------
# Divider ratio and duty
# ------------------------------------------------------------------------------
# At 3.0 GHz and N = 20 the divided phase moves 0.2 of a period at each
# reference edge, from 0.05 when the divided edge leads by 333 ps. The TDC
# reads the level of div, so two of five decisions are early at a duty of
# 0.4, and three of five would be at 0.5.
test model-duty-n20 {two of five decisions are early at N = 20} -body {
    early [run n20 0xc9 -333.3 0.4]
} -result 0.4

test model-period-n20 {the median divided period at N = 20 is 20 ring cycles} -body {
    set edges [column [file join $work n20 div_edges.txt] 0]
    set periods [lsort -real [lmap a [lrange $edges 0 end-1] b [lrange $edges 1 end] {expr {$b - $a}}]]
    format %.1f [expr {[lindex $periods [expr {[llength $periods] / 2}]] * 1e12}]
} -result 6666.7

test model-duty-n16 {at N = 16 and a duty of 0.5 every other decision is early} -body {
    early [run n16 0xc8 -333.3 0.4]
} -result 0.5

file delete -force $work
cleanupTests
