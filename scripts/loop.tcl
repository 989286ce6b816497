# ==============================================================================
# loop.tcl                     Loop bench at one corner, N = 24
# ==============================================================================
# Two runs stand in for the closed loop on transistors, because the whole
# loop on transistors takes about 10 CPU seconds a simulated nanosecond. The
# settling run is the phase-domain model fitted to this corner's block
# benches. The transistor run starts in lock from the codes that the
# settling run ended with.
source [file join [file dirname [info script]] runlib.tcl]
source [file join [file dirname [info script]] edges.tcl]

set header  [runlib::need_env SIGNOFF_HEADER]
set netlist [runlib::need_env SIGNOFF_NETLIST]
set top     [runlib::need_env SIGNOFF_DIR]
set root    $runlib::root
set sample  [runlib::mismatch_sample $header]

set n            24
set fref         125e6
set tref         [expr {1.0 / $fref}]
set fring        [expr {$n * $fref}]
set tring        [expr {1.0 / $fring}]
set settle_us    14
set min_error_ps 30.0

# ------------------------------------------------------------------------------
# Transistor run schedule, in reference edges from the first
# ------------------------------------------------------------------------------
# Edges 0 to run_in - 1 let the ring take the injection. The delay line loads
# its code register behind each edge that passes the injection gate, so the
# first injection runs at the register's power-up code and moved the divided
# edge by 64 ps at tt (failure note 65). Four edges let the ring settle from
# it, where two left 14 ps in the settled window. Ten settled cycles follow
# at the gains that TRACK chose, then the phase window with one kick and Kp
# at one code, then the frequency window with a fine-code offset, Ki raised
# and Kp off. A mismatch sample runs its first edges and the settled cycles
# only. Every edge adds 8 ns to the transistor deck, the longest run of the
# sign-off, so the windows hold no more edges than their responses need.
set run_in           4
set settled          10
set kick_ps          30.0
set kick_count       1
set kick_spacing     2
set phase_length     3
set frequency_length 5
set raised_ki        0

set settled_first   $run_in
set settled_last    [expr {$run_in + $settled}]
set phase_first     [expr {$settled_last + 1}]
set frequency_first [expr {$phase_first + $phase_length}]
set last_edge       [expr {$sample ? $settled_last : $frequency_first + $frequency_length - 1}]

# The supply ramp ends at 4 ns and the bias starts near 12 ns. The level
# converter holds its input gates until the bias runs, so the counter starts
# soon after the ring. The deck stops at the third divided edge and places
# the first reference edge one divided period after it, no earlier than
# about 40 ns. Divided edges are counted from probe_time, when the replica
# of the reference buffer takes its edge, and the ring of the transistor
# run is measured for the correction from correction_from to the first
# reference edge. The ring still ran 0.06% slow over 30 to 36 ns at tt while
# the bias settled, and read 3.0056 GHz from 36 ns against 3.0058 GHz
# between the later injections (loop bench at tt with the ring nodes saved,
# schematic), so the window starts at 36 ns.
set probe_time      10e-9
set correction_from 36e-9
set start_bound     80e-9

# The frequency window's offset is sized for this timing error at the TDC.
# Its response came out at 0.69 to 0.77 of it at tt and ff, and the floor of
# three detrended settled spreads reached 11.7 ps at tt and 14.7 ps at ff
# (loop bench at fb06861 and the sign-off run at 6244d92, schematic), where
# 15 ps left the response under the floor at both.
set frequency_error_ps 30.0

# Edge times come from waveforms at tring/50 steps, interpolated, and the
# TDC decides within a fraction of a picosecond of its threshold.
set measurement_error_ps 1.0

# Beta from the ring bench serves the model, the bandwidth and the offset.
# The kick gives a second estimate, and their ratio is held to 0.8 to 1.2 by
# the row beta_agreement.

# ------------------------------------------------------------------------------
# Steps and their CPU time
# ------------------------------------------------------------------------------
# Each step reports on stderr, so that the figures on stdout stay clean.
set cpu 0.0
proc step {name body} {
    global cpu
    puts stderr "loop: $name started"
    set before $cpu
    uplevel 1 $body
    puts stderr [format "loop: %s done, %.1f CPU-s" $name [expr {$cpu - $before}]]
}

proc write_lines {path lines} {
    set out [open $path w]
    foreach line $lines { puts $out $line }
    close $out
}

proc build_logic {dir} {
    global root
    set sources [lmap name {maglock_pkg maglock_pi maglock_regs maglock_logic} {
        file join $root rtl $name.sv
    }]
    lappend sources [file join $root model maglock_cosim.sv]
    if {[catch {exec iverilog -g2012 -s maglock_cosim -o [file join $dir maglock_cosim.vvp] \
            {*}$sources 2>@1} message]} {
        runlib::fail "iverilog: $message"
    }
}

# ------------------------------------------------------------------------------
# Own block measurements
# ------------------------------------------------------------------------------
# One row a bench: its deck in benches/, the script and arguments that read
# its results (none for figures printed by the deck), and the figures that
# the fit and this bench need from it. The divider runs at 1.1 times the
# highest and at the lowest ring frequency of this corner, so the ring
# bench runs first.
set blocks {
    ring     ring.sp     {tuning.tcl ring_tuning.txt --target 3e9} {osc_beta osc_land_ps osc_pulse_delay_ps}
    dcdl     dcdl.sp     {delay.tcl dcdl --dir .}                  {dcdl_range_ps dcdl_edge_errors}
    pulsegen pulsegen.sp {delay.tcl pulse --dir .}                 {pulse_delay_ps pulse_width_ps pulse_gate_ps}
    divider  divider.sp  {edges.tcl loop_divider .}                {div_ok div_delay_ps div_duty_n24}
    tdcdelay tdcdelay.sp {}                                        {tdc_delay_ps tdc_nominal_offset_ps}
}

# The ring and the divider run in their loop modes: the ring measures only
# the two bands that bracket 3.0 GHz and beta at the preset, and the divider
# runs once at 3.0 GHz and N = 24.
set figures [dict create]
foreach {name deck script names} $blocks {
    step $name {
        set dir [runlib::folder $top $name $header $netlist]
        if {$name in {ring divider}} {
            file copy [file join $root benches ${name}_mode_loop.spice] [file join $dir ${name}_mode.spice]
        }
        lassign [runlib::ngspice $dir [file join $root benches $deck]] text seconds
        set cpu [expr {$cpu + $seconds}]
        set found [runlib::figures $text]
        if {[llength $script]} {
            set found [dict merge $found [runlib::script $dir {*}$script]]
        }
        runlib::require $found $names "bench $name"
        set figures [dict merge $figures $found]
    }
}
write_lines [file join $top block_figures.txt] [lmap {name value} $figures {format "%s = %s" $name $value}]

# ------------------------------------------------------------------------------
# Settling run: phase-domain model fitted to this corner
# ------------------------------------------------------------------------------
# A forced CALIBRATE from the fitted presets with the divided edge 30 ps
# late, through the delay search and into TRACK.
proc settling_run {} {
    global top n settle_us min_error_ps cpu
    set settle [runlib::script $top coldstart.tcl --blocks $top --mode settle --n $n \
        --state 3 --length $settle_us --phase $min_error_ps]
    runlib::require $settle {settle_time_us model_locked_n24 model_beta model_cpu_seconds
        settle_div_spread_ps settle_mean_offset_ps} "settling run"
    set cpu [expr {$cpu + [dict get $settle model_cpu_seconds]}]
    return $settle
}
set settle_dir [file join $top model settle_n$n]

# ------------------------------------------------------------------------------
# Codes that the settling run ended with
# ------------------------------------------------------------------------------
# codes.txt: time state band fine dcdl_coarse dcdl_fine tdc_q locked cal_fail inj_en
# The row that the logic writes before its reset holds unknowns, so only the
# last row must be whole.
proc last_codes {path} {
    set last {}
    foreach line [split [runlib::read_file $path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} { continue }
        if {[llength $fields] != 10} { runlib::fail "$path: expected 10 fields, got '$line'" }
        set last $fields
    }
    if {$last eq ""} { runlib::fail "$path holds no codes" }
    foreach field [lrange $last 1 end] {
        if {![string is integer -strict $field]} { runlib::fail "$path: cannot read its last row '$last'" }
    }
    return [lrange $last 2 5]
}

# Gate and line delay at these codes from the delay line tables, with the
# fine steps taken from fine code 0 as the fit does
proc delay_table {path} {
    set table [dict create]
    foreach line [split [runlib::read_file $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[llength $line] != 2 || ![string is integer -strict [lindex $line 0]]
                || ![string is double -strict [lindex $line 1]]} {
            runlib::fail "$path: cannot read '$line'"
        }
        dict set table [lindex $line 0] [lindex $line 1]
    }
    return $table
}
set coarse_table [delay_table [file join $top dcdl dcdl_coarse.txt]]
set fine_table   [delay_table [file join $top dcdl dcdl_fine.txt]]
foreach code {0 63} {
    if {![dict exists $fine_table $code]} { runlib::fail "the delay line's fine table has no code $code" }
}
set fine_step_ps [expr {([dict get $fine_table 63] - [dict get $fine_table 0]) / 63.0}]

proc line_delay {coarse delay_fine} {
    global coarse_table fine_table
    if {![dict exists $coarse_table $coarse] || ![dict exists $fine_table $delay_fine]} {
        runlib::fail "the delay line tables have no code $coarse, $delay_fine"
    }
    return [expr {[dict get $coarse_table $coarse] + [dict get $fine_table $delay_fine]
                  - [dict get $fine_table 0]}]
}

# ------------------------------------------------------------------------------
# Reference path in place
# ------------------------------------------------------------------------------
# The line's tables come from a bench at a looser time step, and the line ran
# 8 ps shorter in the transistor run than its table (failure note 70). The
# reference path, between its own neighbours and at the transistor run's
# step, is timed at the settling run's code, the difference from the gate
# and the line tables joins the model's path, and the settling run is
# repeated until the path in place at its code lies within one fine step of
# the model's, at most twice.
set gate_ps [dict get $figures pulse_gate_ps]
set line_offset_ps 0.0
set refpath_runs 0

proc refpath_delay {coarse delay_fine} {
    global top header netlist root tref tring cpu refpath_runs
    incr refpath_runs
    step refpath {
        set folder [runlib::folder $top refpath_$refpath_runs $header $netlist]
        write_lines [file join $folder refpath_params.spice] [list \
            "* written by scripts/loop.tcl" \
            ".param coarse       = $coarse" \
            ".param fine         = $delay_fine" \
            ".param tref         = $tref" \
            ".param tedge        = 200p" \
            ".csparam tref       = {tref}" \
            ".csparam tstep_max  = [expr {$tring / 50.0}]" \
            ".csparam vdd_volts  = {vdd}"]
        lassign [runlib::ngspice $folder [file join $root benches refpath.sp]] text seconds
        set cpu [expr {$cpu + $seconds}]
        set found [runlib::figures $text]
        runlib::require $found {refpath_line_ps refpath_pulse_ps} "reference path bench"
    }
    return [dict get $found refpath_line_ps]
}

set first_codes {}
for {set round 1} {1} {incr round} {
    step settling { set settle [settling_run] }
    lassign [last_codes [file join $settle_dir codes.txt]] band fine coarse delay_fine
    if {$round == 1} { set first_codes [list $coarse $delay_fine] }
    set inplace_ps [refpath_delay $coarse $delay_fine]
    set residual_ps [expr {$inplace_ps - $gate_ps - [line_delay $coarse $delay_fine] - $line_offset_ps}]
    if {abs($residual_ps) <= $fine_step_ps || $round == 3} { break }
    set line_offset_ps [expr {$line_offset_ps + $residual_ps}]
    dict set figures line_inplace_offset_ps [format %.3f $line_offset_ps]
    write_lines [file join $top block_figures.txt] [lmap {name value} $figures {format "%s = %s" $name $value}]
}
lassign $first_codes first_coarse first_delay_fine
set line_delay_ps [expr {$inplace_ps - $gate_ps}]

# Ki that TRACK chose from its loop-gain measurement in the settling run
# gains.txt: time ki_shift kp_field, a row at the start and at each change
proc last_gains {path} {
    set last {}
    foreach line [split [runlib::read_file $path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} { continue }
        if {[llength $fields] != 3 || ![string is double -strict [lindex $fields 0]]
                || ![string is integer -strict [lindex $fields 1]]
                || ![string is integer -strict [lindex $fields 2]]} {
            runlib::fail "$path: cannot read '$line'"
        }
        set last $fields
    }
    if {$last eq ""} { runlib::fail "$path holds no gains" }
    return [lrange $last 1 2]
}
lassign [last_gains [file join $settle_dir gains.txt]] ki_chosen kp_chosen
if {$ki_chosen < 1 || $ki_chosen > 12} { runlib::fail "the settling run ended with a Ki shift of $ki_chosen" }

# Loop gain that TRACK measured in the settling run
# loop_gain.txt: time change window step ki_shift ki_half, a row a measurement
proc last_loop_gain {path} {
    set last {}
    foreach line [split [runlib::read_file $path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} { continue }
        if {[llength $fields] != 6 || ![string is double -strict [lindex $fields 0]]} {
            runlib::fail "$path: cannot read '$line'"
        }
        foreach field [lrange $fields 1 end] {
            if {![string is integer -strict $field]} { runlib::fail "$path: cannot read '$line'" }
        }
        set last $fields
    }
    if {$last eq ""} { runlib::fail "$path holds no loop-gain measurement" }
    return [lrange $last 1 end]
}
lassign [last_loop_gain [file join $settle_dir loop_gain.txt]] gain_change gain_window gain_step ki_measured ki_half
if {$ki_measured != $ki_chosen} {
    runlib::fail "the settling run logged Ki shift $ki_measured with its loop gain and $ki_chosen in its gains"
}

# GAIN holds Ki shift and Kp of ACQUIRE in bits 3:0 and 6:4 (reset values 2
# and 7), those of TRACK in bits 10:7 and 12:11, and the half step of TRACK's
# Ki in bit 13. A Kp field k gives 2^(k - 1) codes and 0 turns Kp off.
proc gain_word {ki kp {half 0}} {
    return [format %04x [expr {2 | (7 << 4) | ($ki << 7) | ($kp << 11) | ($half << 13)}]]
}

set presets [list \
    [format "1 %04x" $band] \
    [format "2 %04x" $fine] \
    [format "3 %04x" [expr {$coarse | ($delay_fine << 5)}]] \
    "4 [gain_word $ki_chosen $kp_chosen $ki_half]" \
    "0 00ce"]

# Ring frequency and fine gain in Hz a code at the settled codes, from the
# two points of the ring table that bracket the fine code in the settled band
proc ring_law {path band fine} {
    set below {}
    set above {}
    foreach line [split [runlib::read_file $path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} { continue }
        if {[llength $fields] != 3} { runlib::fail "$path: cannot read '$line'" }
        foreach field $fields {
            if {![string is double -strict $field]} { runlib::fail "$path: cannot read '$line'" }
        }
        lassign $fields row_band code hz
        if {round($row_band) != $band} { continue }
        if {$code <= $fine && ($below eq "" || $code > [lindex $below 0])} { set below [list $code $hz] }
        if {$code > $fine && ($above eq "" || $code < [lindex $above 0])} { set above [list $code $hz] }
    }
    if {$below eq "" || $above eq ""} { runlib::fail "$path holds no fine codes either side of $fine in band $band" }
    lassign $below code_low hz_low
    lassign $above code_high hz_high
    set slope [expr {($hz_high - $hz_low) / ($code_high - $code_low)}]
    return [list [expr {$hz_low + $slope * ($fine - $code_low)}] $slope]
}
lassign [ring_law [file join $top ring ring_tuning.txt] $band $fine] law_hz gain_hz
set gain_ppm [expr {1e6 * $gain_hz / $law_hz}]
if {!($gain_ppm > 0.0)} { runlib::fail [format "the fine gain at band %d code %d is %.3f ppm" $band $fine $gain_ppm] }

# ------------------------------------------------------------------------------
# Register writes of the windows
# ------------------------------------------------------------------------------
# A write of cycle k is taken on the logic edge after reference edge k + 1;
# gains act there, and a fine code shows at reference edge k + 3. Kp of one
# code from the phase window on lets every decision move the code, so that
# its sign can be judged.
set beta [dict get $figures osc_beta]
set code_ps [expr {$gain_ppm * 1e-6 * $tref * 1e12 / $beta}]
set offset_codes [expr {max(1, int(ceil($frequency_error_ps / $code_ps)))}]
if {$fine + $offset_codes > 2047} { set offset_codes [expr {-$offset_codes}] }
set cycle_writes {}
if {!$sample} {
    set cycle_writes [list \
        "[expr {$settled_last - 1}] 4 [gain_word $ki_chosen 1 $ki_half]" \
        [format "%d 2 %04x" [expr {$frequency_first - 3}] [expr {$fine + $offset_codes}]] \
        "[expr {$frequency_first - 2}] 4 [gain_word $raised_ki 0]"]
}

# The ring inside the IP differs from its ring bench's ring, by 1.2% in
# mismatch sample 1 of the sign-off run at f114ea0 and by 0.15 to 0.19% at
# tt, where the ring bench's law gave 3.0001 GHz and the transistor run
# 3.0045 GHz before the first edge and 3.0058 GHz between the injections
# (loop bench at tt with the delay line and ring nodes saved, schematic).
# Left alone, 0.19% drifts the ring by 15 ps a reference cycle, which the
# model, running on the law, does not see. The co-simulation wrapper
# therefore measures the free-running ring before the first reference edge
# and moves the fine code at that edge by the difference from the law,
# whatever its size.
set correction_least 1
set correction [list [expr {$correction_from * 1e9}] 1e6 $law_hz $gain_hz $correction_least]

# ------------------------------------------------------------------------------
# Transistor run
# ------------------------------------------------------------------------------
proc write_params {dir} {
    global tref probe_time start_bound tring kick_ps phase_first kick_count kick_spacing last_edge sample
    set kicks [expr {$sample ? 0 : $kick_count}]
    write_lines [file join $dir loop_params.spice] [list \
        "* written by scripts/loop.tcl" \
        ".param tref         = $tref" \
        ".param tramp        = 4n" \
        ".param tedge        = 200p" \
        ".param tstop        = [expr {$start_bound + ($last_edge + 2) * $tref}]" \
        ".param tprobe       = $probe_time" \
        ".param tnoise       = 50p" \
        ".param inoise_sigma = 1.5u" \
        ".csparam tstop        = {tstop}" \
        ".csparam tref         = {tref}" \
        ".csparam tedge        = {tedge}" \
        ".csparam width        = {tref/2-tedge}" \
        ".csparam tcount       = $probe_time" \
        ".csparam last_edge    = $last_edge" \
        ".csparam kick         = [expr {$kick_ps * 1e-12}]" \
        ".csparam kick_cycle   = $phase_first" \
        ".csparam kick_count   = $kicks" \
        ".csparam kick_spacing = $kick_spacing" \
        ".csparam tstep_max    = [expr {$tring / 50.0}]" \
        ".csparam vcc_volts    = {vcc}" \
        ".csparam vdd_volts    = {vdd}"]
}

step transistor {
    set dir [runlib::folder $top loop $header $netlist]
    write_lines [file join $dir preset.hex] $presets
    write_lines [file join $dir cycle_writes.txt] $cycle_writes
    write_lines [file join $dir correction.txt] [list $correction]
    build_logic $dir
    write_params $dir
    lassign [runlib::ngspice $dir [file join $root benches loop.sp]] text seconds
    set cpu [expr {$cpu + $seconds}]
    set run [runlib::figures $text]
}
runlib::require $run {power_mw ref_first_ns probe_delay_ps kick_ns div_third_ns div_period_ns tend_ns} "transistor run"

# Correction that the run applied: measured Hz, codes and ring edges
set applied [regexp -all -inline {\S+} [runlib::read_file [file join $dir correction_applied.txt]]]
if {[llength $applied] != 3 || ![string is double -strict [lindex $applied 0]]
        || ![string is integer -strict [lindex $applied 1]] || ![string is integer -strict [lindex $applied 2]]} {
    runlib::fail "cannot read the correction of the transistor run '$applied'"
}
lassign $applied correction_hz correction_codes correction_edges

proc edge_file {dir wave file direction} {
    lassign [edges::read_table [file join $dir $wave]] times values
    set threshold [expr {([tcl::mathfunc::max {*}$values] + [tcl::mathfunc::min {*}$values]) / 2.0}]
    if {[string match out* $wave]} { set threshold 0.0 }
    set crossings [edges::crossings $times $values $threshold $direction]
    write_lines [file join $dir $file] [lmap t $crossings {format %.15e $t}]
    return $crossings
}
set ref_edges [edge_file $dir ref_wave.txt ref_edges.txt rising]
set div_edges [edge_file $dir div_wave.txt div_edges.txt rising]
set out_edges [edge_file $dir out_wave.txt out_edges.txt rising]
if {[llength $ref_edges] <= $last_edge} {
    runlib::fail "the transistor run holds [llength $ref_edges] reference edges, [expr {$last_edge + 1}] needed"
}

# The measurements that take the last cycles of a table read the settled
# cycles from tables that end with them.
set settled_end [expr {[lindex $ref_edges $settled_last] + $tref / 4.0}]
write_lines [file join $dir ref_settled.txt] [lmap t [lrange $ref_edges 0 $settled_last] {format %.15e $t}]
write_lines [file join $dir out_settled.txt] [lmap t $out_edges {
    if {$t > $settled_end} break
    format %.15e $t
}]

# ------------------------------------------------------------------------------
# Measurements on the settled cycles
# ------------------------------------------------------------------------------
step measurements {
    set count [runlib::script $dir lock.tcl --n $n --window $settled \
        --ref ref_settled.txt --div div_edges.txt --out out_settled.txt]
    runlib::require $count {lock lock_count_errors lock_div_spread_ps lock_mean_offset_ps} "transistor run"

    # The code rows of the two logic edges after each register write and of
    # the correction at the first edge are not judged, because the write and
    # not a decision moves the code there.
    set excluded [list 0 1]
    foreach write $cycle_writes {
        set cycle [lindex $write 0]
        lappend excluded [expr {$cycle + 1}] [expr {$cycle + 2}]
    }
    write_lines [file join $dir writes_timed.txt] [lmap cycle $excluded {
        format "%.6f 0 0" [expr {[lindex $ref_edges $cycle] * 1e9}]
    }]
    set sign [runlib::script $dir signs.tcl --ref ref_edges.txt --div div_edges.txt \
        --codes codes.txt --error $measurement_error_ps --first [expr {$settled_first + 1}] \
        --settled $settled --writes writes_timed.txt]
    runlib::require $sign {sign_decision_errors sign_update_errors sign_judged sign_ok} "transistor run"

    # The seeded noise and the TDC's own noise wait for the noise budget, so
    # the settled spread stands whole for sigma.
    set kbb [runlib::script $dir kbb.tcl --ref ref_settled.txt --div div_edges.txt \
        --seeded 0 --tdc 0 --settled $settled]
    runlib::require $kbb {kbb_per_ps kbb_sigma_ps kbb_seeded_ps kbb_tdc_ps kbb_deterministic_ps
        kbb_settled_spread_ps} "transistor run"
}

# lock needs the settling run locked from its 30 ps start, and the transistor
# run locked over its settled cycles with every judged decision and every
# code update of the right sign.
set settle_lock [dict get $settle model_locked_n24]
set lock [expr {$settle_lock == 1 && [dict get $count lock] == 1 && [dict get $sign sign_ok] == 1}]

# Injection step on the settled cycles, divided by the ring bench's beta.
# The kick at the start of the phase window gives a second beta beside it.
set path_ps [expr {$line_delay_ps + [dict get $figures pulse_gate_ps] + [dict get $figures pulse_delay_ps]
                   + [dict get $figures pulse_width_ps] / 2.0}]
set offset {}
set spur {}
if {$lock} {
    set offset_options [list --n $n --ref ref_edges.txt --out out_edges.txt --delay $path_ps \
        --beta $beta --first [expr {$settled_first + 1}] --settled [expr {$settled - 1}]]
    if {!$sample} {
        lappend offset_options --kick [expr {[dict get $run kick_ns] - $tref / 4.0 * 1e9}] $kick_ps
    }
    set offset [runlib::script $dir offset.tcl {*}$offset_options]
    runlib::require $offset {inj_offset_ps inj_step_ps inj_beta} offset.tcl
    set spur [runlib::script $dir spur.tcl --n $n --out out_settled.txt --window [expr {$settled - 2}]]
    runlib::require $spur {ref_spur_dbc} spur.tcl
}

# ------------------------------------------------------------------------------
# Mismatch sample: the settled cycles only
# ------------------------------------------------------------------------------
proc finish {} {
    global run cpu
    puts "power_mw = [dict get $run power_mw]"
    puts [format "loop_cpu_minutes = %.2f" [expr {$cpu / 60.0}]]
}

if {$sample} {
    puts "lock = $lock"
    runlib::emit $offset
    runlib::emit $spur
    puts "transistor_mean_offset_ps = [dict get $count lock_mean_offset_ps]"
    puts "preset_fine_settled = $fine"
    puts "correction_codes = $correction_codes"
    finish
    exit 0
}

# ------------------------------------------------------------------------------
# Tracking transfer function
# ------------------------------------------------------------------------------
# The loop gain that TRACK measured in the settling run and the Ki it chose,
# with this corner's beta and the loop latency, through the model's tracking
# transfer function
proc tracking_figures {} {
    global root top gain_change gain_window gain_step ki_chosen ki_half beta
    set command [list python3 [file join $root scripts track.py] --change $gain_change --window $gain_window \
        --step $gain_step --ki_shift $ki_chosen --ki_half $ki_half --beta $beta]
    if {[catch {exec {*}$command 2>@1} output]} {
        puts stderr "loop: no tracking figures, $output"
        return {}
    }
    set track [runlib::figures $output]
    if {![dict exists $track track_bw_mhz] || ![dict exists $track peaking_db]} {
        puts stderr "loop: no tracking figures in '$output'"
        return {}
    }
    return $track
}
set track [tracking_figures]

# ------------------------------------------------------------------------------
# Model repeat of the transistor run
# ------------------------------------------------------------------------------
# The model starts from the same codes and divided-edge offset, takes the
# same kicks a quarter period after the edge before each, and the same
# register writes. Its times are moved onto the transistor run's for the
# comparison.
proc nearest_offset {edges time} {
    set nearest {}
    foreach edge $edges {
        if {$nearest eq "" || abs($edge - $time) < abs($nearest)} { set nearest [expr {$edge - $time}] }
    }
    return $nearest
}
set first_error_ps [expr {[nearest_offset $div_edges [lindex $ref_edges 0]] * 1e12}]
set kicks {}
for {set index 0} {$index < $kick_count} {incr index} {
    set level [expr {$index % 2 ? 0.0 : $kick_ps}]
    lappend kicks [expr {$phase_first + $index * $kick_spacing - 1}] $level
}
set repeat {}
step repeat {
    write_lines [file join $top repeat_writes.txt] $cycle_writes
    write_lines [file join $top repeat_presets.hex] $presets
    lassign [runlib::try_script $top coldstart.tcl --blocks $top --mode repeat --n $n \
        --presets [file join $top repeat_presets.hex] --cycle_writes [file join $top repeat_writes.txt] \
        --kicks $kicks --offset $first_error_ps \
        --length [expr {($last_edge + 3.0) * $tref * 1e6 + 0.002}]] done repeat
    if {!$done} {
        puts stderr "loop: the model repeat failed, $repeat"
        set repeat {}
    } else {
        set cpu [expr {$cpu + [dict get $repeat model_cpu_seconds]}]
    }
}

set agreement {}
if {[dict exists $repeat repeat_first_edge_ns]} {
    set move [expr {[dict get $repeat repeat_first_edge_ns] * 1e-9 - [lindex $ref_edges 0]}]
    foreach {table edges} [list ref_moved.txt $ref_edges div_moved.txt $div_edges] {
        write_lines [file join $dir $table] [lmap t $edges {format %.15e [expr {$t + $move}]}]
    }
    set model_first [dict get $repeat repeat_first_edge_ns]
    set tref_ns [expr {$tref * 1e9}]
    proc edge_window {from to} {
        global model_first tref_ns
        return [list [expr {$model_first + ($from - 0.5) * $tref_ns}] [expr {$model_first + ($to + 0.5) * $tref_ns}]]
    }
    set repeat_dir [file join $top model repeat_n$n]
    lassign [runlib::try_script $dir agreement.tcl --ref ref_moved.txt --div div_moved.txt \
        --model_ref [file join $repeat_dir ref_edges.txt] --model_div [file join $repeat_dir div_edges.txt] \
        --settled {*}[edge_window [expr {$settled_first + 1}] $settled_last] \
        --phase {*}[edge_window $phase_first [expr {$frequency_first - 1}]] \
        --frequency {*}[edge_window $frequency_first $last_edge]] done agreement
    if {!$done} {
        puts stderr "loop: no model agreement, $agreement"
        set agreement {}
    }
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
runlib::emit [dict create \
    preset_band $band preset_fine_settled $fine preset_fine [expr {$fine + $correction_codes}] \
    preset_coarse $coarse preset_delay_fine $delay_fine \
    first_settle_coarse $first_coarse first_settle_delay_fine $first_delay_fine \
    refpath_line_ps [format %.3f $inplace_ps] line_inplace_offset_ps [format %.3f $line_offset_ps] \
    line_inplace_residual_ps [format %.3f $residual_ps] settling_rounds $round \
    line_delay_ps [format %.3f $line_delay_ps] law_ring_ghz [format %.5f [expr {$law_hz / 1e9}]] \
    div_third_ns [dict get $run div_third_ns] div_period_ns [dict get $run div_period_ns] \
    ref_first_ns [dict get $run ref_first_ns] probe_delay_ps [dict get $run probe_delay_ps] \
    track_ki_shift $ki_chosen track_kp_field $kp_chosen fine_gain_ppm [format %.3f $gain_ppm] \
    frequency_offset_codes $offset_codes first_error_ps [format %.3f $first_error_ps] \
    correction_ring_ghz [format %.5f [expr {$correction_hz / 1e9}]] correction_codes $correction_codes \
    correction_edges $correction_edges]
puts "settle_lock = $settle_lock"
puts "settle_time_us = [dict get $settle settle_time_us]"
puts "settle_initial_error_ps = $min_error_ps"
puts "settle_mean_offset_ps = [dict get $settle settle_mean_offset_ps]"
puts "settle_div_spread_ps = [dict get $settle settle_div_spread_ps]"
puts "transistor_lock = [dict get $count lock]"
puts "transistor_count_errors = [dict get $count lock_count_errors]"
puts "transistor_div_spread_ps = [dict get $count lock_div_spread_ps]"
puts "transistor_mean_offset_ps = [dict get $count lock_mean_offset_ps]"
runlib::emit $sign
puts "transistor_settled_spread_ps = [dict get $kbb kbb_settled_spread_ps]"

# TDC threshold of the model against the transistor loop's settled mean
set threshold_ps [dict get $figures tdc_nominal_offset_ps]
puts [format "tdc_threshold_ps = %.3f" $threshold_ps]
puts [format "dcdl_fine_step_mean_ps = %.3f" $fine_step_ps]
puts "tdc_threshold_agrees = [expr {abs([dict get $count lock_mean_offset_ps] - $threshold_ps) <= $fine_step_ps}]"
dict for {name value} $agreement {
    if {![string match model_error* $name]} { puts "$name = $value" }
}
puts "lock = $lock"

# Offset, spur, Kbb, the tracking figures and the model's error mean nothing
# from a run that is not in lock, so they are printed only with lock = 1 and
# their rows fail otherwise.
puts "osc_beta = $beta"
puts "model_beta = [dict get $settle model_beta]"
puts "loop_gain_change = $gain_change"
puts "track_ki_half = $ki_half"
if {$settle_lock} {
    runlib::emit $track
}
if {$lock} {
    runlib::emit $kbb
    runlib::emit $offset
    runlib::emit $spur
    puts [format "ref_spur_from_step_dbc = %.2f" \
        [expr {20.0 * log10(max(1e-6, abs([dict get $offset inj_step_ps])) * 1e-12 * $fring)}]]
    dict for {name value} $agreement {
        if {[string match model_error* $name]} { puts "$name = $value" }
    }
    puts [format "beta_ratio = %.3f" [expr {[dict get $offset inj_kick_beta] / $beta}]]
}
finish
