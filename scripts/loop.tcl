# ==============================================================================
# loop.tcl                     Loop bench at one corner, N = 24
# ==============================================================================
# Two runs stand in for the closed loop on transistors, because the whole
# loop on transistors takes about 9 CPU seconds a simulated nanosecond. The
# settling run is the phase-domain model fitted to this corner's block
# benches. The transistor run starts in lock from the codes that the
# settling run ended with.
source [file join [file dirname [info script]] runlib.tcl]
source [file join [file dirname [info script]] edges.tcl]

set header  [runlib::need_env SIGNOFF_HEADER]
set netlist [runlib::need_env SIGNOFF_NETLIST]
set top     [runlib::need_env SIGNOFF_DIR]
set root    $runlib::root

set n            24
set fref         125e6
set tref         [expr {1.0 / $fref}]
set fring        [expr {$n * $fref}]
set tring        [expr {1.0 / $fring}]
set settle_us    14
set start_time   48e-9
set min_error_ps 30.0

# The reference is placed from the last divided edge before start_time - 2 ns,
# and that edge must not be the divider's first. The first divided period
# after start-up is short (7.75 ns at tt and ss, 7.90 ns at ff, schematic,
# loop bench), and the first divided edge at ss comes only at 34.5 ns.

# Transistor run in reference cycles from its first edge: the phase window
# with four kicks of alternating sign two cycles apart, the frequency window
# with a fine-code offset and Ki raised, and the settled cycles at the gains
# that TRACK chose.
set kick_ps          30.0
set kick_cycle       2
set kick_count       4
set kick_spacing     2
set frequency_cycle  [expr {$kick_cycle + $kick_count * $kick_spacing}]
set frequency_length 8
set raised_ki        2
set settled          10
set cycles           [expr {$frequency_cycle + $frequency_length + $settled}]

# The offset keeps the timing error at the TDC near two sigma of the noise
# that the model carries (0.88 ps of ring and 0.5 ps of TDC noise).
set sigma_estimate_ps 1.0

# Edge times come from waveforms at tring/50 steps, interpolated, and the
# TDC decides within a fraction of a picosecond of its threshold.
set measurement_error_ps 1.0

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
# The same benches and scripts as the block bench, and the figures the fit
# needs from each.
set blocks {
    ring     {tuning.tcl ring_tuning.txt}  {osc_beta osc_land_ps osc_pulse_delay_ps osc_fmin_ghz osc_fmax_ghz}
    dcdl     {delay.tcl dcdl --dir .}      {dcdl_range_ps dcdl_edge_errors}
    pulsegen {delay.tcl pulse --dir .}     {pulse_delay_ps pulse_width_ps pulse_gate_ps}
    divider  {edges.tcl divider .}         {div_ok div_delay_ps div_duty_n16 div_duty_n20 div_duty_n24}
    tdcdelay {}                            {tdc_delay_ps tdc_nominal_offset_ps}
}

# The divider runs at 1.1 times the highest and at the lowest ring frequency
# of this corner, so the ring bench runs first.
set figures [dict create]
foreach {name script names} $blocks {
    step $name {
        set dir [runlib::folder $top $name $header $netlist]
        if {$name eq "divider"} { runlib::divider_params $dir $figures }
        lassign [runlib::ngspice $dir [file join $root benches $name.sp]] text seconds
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
step settling {
    set settle [runlib::script $top coldstart.tcl --blocks $top --mode settle --n $n \
        --state 3 --length $settle_us --phase $min_error_ps]
    runlib::require $settle {settle_time_us model_locked_n24 model_beta model_cpu_seconds
        settle_div_spread_ps settle_mean_offset_ps} "settling run"
    set cpu [expr {$cpu + [dict get $settle model_cpu_seconds]}]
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
lassign [last_codes [file join $settle_dir codes.txt]] band fine coarse delay_fine

# Injection path delay at these codes from the delay line tables, with the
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
foreach {table code} [list $coarse_table $coarse $fine_table $delay_fine $fine_table 0] {
    if {![dict exists $table $code]} { runlib::fail "the delay line tables have no code $code" }
}
set line_delay_ps [expr {[dict get $coarse_table $coarse] + [dict get $fine_table $delay_fine]
                         - [dict get $fine_table 0]}]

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

# GAIN holds Ki shift and Kp of ACQUIRE in bits 3:0 and 6:4 (reset values 2
# and 5), and those of TRACK in bits 10:7 and 12:11. A Kp field k gives
# 2^(k - 1) codes and 0 turns Kp off.
proc gain_word {ki kp} {
    return [format %04x [expr {2 | (5 << 4) | ($ki << 7) | ($kp << 11)}]]
}

# The phase window runs with a Kp of one code, so that every decision moves
# the code and its sign can be judged.
set presets [list \
    [format "1 %04x" $band] \
    [format "2 %04x" $fine] \
    [format "3 %04x" [expr {$coarse | ($delay_fine << 5)}]] \
    "4 [gain_word $ki_chosen 1]" \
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

# Frequency window: the fine code is loaded a few codes high and Ki raised
# with Kp off, and the gains of TRACK return for the settled cycles. A write
# of cycle k is taken on the logic edge after reference edge k + 1; the
# gains act there and the fine code one edge later, so the offset first
# shows at reference edge k + 3.
set beta_measured [dict get $figures osc_beta]
set code_ps [expr {$gain_ppm * 1e-6 * $tref * 1e12 / $beta_measured}]
set offset_codes [expr {max(1, int(floor(2.0 * $sigma_estimate_ps / $code_ps)))}]
if {$fine + $offset_codes > 2047} { set offset_codes [expr {-$offset_codes}] }
set cycle_writes [list \
    [format "%d 2 %04x" [expr {$frequency_cycle - 3}] [expr {$fine + $offset_codes}]] \
    "[expr {$frequency_cycle - 2}] 4 [gain_word $raised_ki 0]" \
    "[expr {$frequency_cycle + $frequency_length - 1}] 4 [gain_word $ki_chosen $kp_chosen]"]

# The ring of the transistor run is measured free-running from 36 to 47 ns,
# before the reference starts, because in a mismatch sample the ring bench's
# ring and the loop's differ. Where the measurement lies beyond half the
# injection's hold range (0.5%) from the ring bench's frequency at the same
# codes, the logic's fine code is moved by the difference at the first
# reference edge, and the FINE write of the frequency window with it. A
# smaller difference is left to the injection and the loop, because the
# ring still settles from the supply ramp: at tt it ran 0.10% slow from 30
# to 44 ns and 0.01% fast from 44 to 48 ns against its ring bench (schematic,
# loop bench).
set correction_least [expr {int(ceil(0.005 * $law_hz / $gain_hz))}]
set correction [list 36 [expr {($start_time - 1e-9) * 1e9}] $law_hz $gain_hz $correction_least]

# ------------------------------------------------------------------------------
# Transistor run
# ------------------------------------------------------------------------------
proc write_params {dir tstop tarm} {
    global tref start_time tring kick_ps kick_cycle kick_count kick_spacing
    write_lines [file join $dir loop_params.spice] [list \
        "* written by scripts/loop.tcl" \
        ".param tref         = $tref" \
        ".param tramp        = 4n" \
        ".param tedge        = 200p" \
        ".param tstop        = $tstop" \
        ".param tprobe       = [expr {$start_time - 8e-9}]" \
        ".param tnoise       = 50p" \
        ".param inoise_sigma = 1.5u" \
        ".csparam tstop        = {tstop}" \
        ".csparam tref         = {tref}" \
        ".csparam tedge        = {tedge}" \
        ".csparam width        = {tref/2-tedge}" \
        ".csparam tarm         = $tarm" \
        ".csparam tfirst       = $start_time" \
        ".csparam kick         = [expr {$kick_ps * 1e-12}]" \
        ".csparam kick_cycle   = $kick_cycle" \
        ".csparam kick_count   = $kick_count" \
        ".csparam kick_spacing = $kick_spacing" \
        ".csparam tstep_max    = [expr {$tring / 50.0}]" \
        ".csparam vcc_volts    = {vcc}" \
        ".csparam vdd_volts    = {vdd}"]
}

proc transistor_run {name presets cycle_writes correction tstop tarm} {
    global top header netlist root cpu
    set dir [runlib::folder $top $name $header $netlist]
    write_lines [file join $dir preset.hex] $presets
    write_lines [file join $dir cycle_writes.txt] $cycle_writes
    write_lines [file join $dir correction.txt] [list $correction]
    build_logic $dir
    write_params $dir $tstop $tarm
    lassign [runlib::ngspice $dir [file join $root benches loop.sp]] text seconds
    set cpu [expr {$cpu + $seconds}]
    return [list $dir [runlib::figures $text]]
}

# Ring frequency from the output edges of the last 4 ns before stop
proc free_ring_hz {dir stop} {
    lassign [edges::read_table [file join $dir out_wave.txt]] times values
    set edges [lmap t [edges::crossings $times $values 0.0 rising] {
        if {$t < $stop - 4e-9 || $t > $stop} continue
        set t
    }]
    if {[llength $edges] < 8} { runlib::fail "the free-running ring gave [llength $edges] edges in 4 ns" }
    return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

# The first reference edge lands on a divided edge within a period after
# start_time, so the run holds one more period than its cycles.
set tstop [expr {$start_time + ($cycles + 1.6) * $tref}]
step transistor {
    lassign [transistor_run loop $presets $cycle_writes $correction $tstop [expr {$start_time - 2e-9}]] dir run
}
runlib::require $run {power_mw ref_first_ns probe_delay_ps kick_ns} "transistor run"

# Correction that the run applied: measured Hz, codes and ring edges
set applied [regexp -all -inline {\S+} [runlib::read_file [file join $dir correction_applied.txt]]]
if {[llength $applied] != 3 || ![string is double -strict [lindex $applied 0]]
        || ![string is integer -strict [lindex $applied 1]] || ![string is integer -strict [lindex $applied 2]]} {
    runlib::fail "cannot read the correction of the transistor run '$applied'"
}
lassign $applied correction_hz correction_codes correction_edges

# The ring runs free at the preset codes until the first reference edge.
set free_hz    [free_ring_hz $dir $start_time]
set aligned_hz [free_ring_hz $dir [expr {[dict get $run ref_first_ns] * 1e-9}]]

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

# ------------------------------------------------------------------------------
# Measurements on the transistor run
# ------------------------------------------------------------------------------
step measurements {
    set count [runlib::script $dir lock.tcl --n $n --window $settled \
        --ref ref_edges.txt --div div_edges.txt --out out_edges.txt]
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
        if {$cycle >= [llength $ref_edges]} { runlib::fail "the run ended before the write of cycle $cycle" }
        format "%.6f 0 0" [expr {[lindex $ref_edges $cycle] * 1e9}]
    }]
    set sign [runlib::script $dir signs.tcl --ref ref_edges.txt --div div_edges.txt \
        --codes codes.txt --error $measurement_error_ps --settled $settled --writes writes_timed.txt]
    runlib::require $sign {sign_decision_errors sign_update_errors sign_judged sign_ok} "transistor run"

    # The seeded noise and the TDC's own noise wait for the noise budget, so
    # the settled spread stands whole for sigma.
    set kbb [runlib::script $dir kbb.tcl --ref ref_edges.txt --div div_edges.txt \
        --seeded 0 --tdc 0 --settled $settled]
    runlib::require $kbb {kbb_per_ps kbb_sigma_ps kbb_seeded_ps kbb_tdc_ps kbb_deterministic_ps
        kbb_settled_spread_ps} "transistor run"
}

# ------------------------------------------------------------------------------
# Tracking transfer function
# ------------------------------------------------------------------------------
# Ki and Kp as TRACK chose them in the settling run, with Kbb, the fine gain
# and beta measured at this corner
set track_options [list --fref $fref --kbb [dict get $kbb kbb_per_ps] --step $gain_ppm \
    --beta $beta_measured --ki_log2 [expr {-$ki_chosen}]]
if {$kp_chosen > 0} { lappend track_options --kp_log2 [expr {$kp_chosen - 1}] }
lassign [runlib::try_script $dir track.tcl {*}$track_options] done track
if {!$done} {
    puts stderr "loop: no tracking figures, $track"
    set track {}
}

# ------------------------------------------------------------------------------
# Model repeat of the transistor run
# ------------------------------------------------------------------------------
# The model starts from the same codes and divided-edge offset, takes the
# same kicks a quarter period after the edge before each, and the same
# register writes. Its times are moved onto the transistor run's for the
# comparison.
set agreement {}
proc nearest_offset {edges time} {
    set nearest {}
    foreach edge $edges {
        if {$nearest eq "" || abs($edge - $time) < abs($nearest)} { set nearest [expr {$edge - $time}] }
    }
    return $nearest
}
set first_error_ps [expr {[nearest_offset $div_edges [lindex $ref_edges 0]] * 1e12}]
set kicks {}
set size $kick_ps
for {set index 0} {$index < $kick_count} {incr index} {
    lappend kicks [expr {$kick_cycle + $index * $kick_spacing - 1}] [expr {$size > 0 ? $kick_ps : 0.0}]
    set size [expr {-$size}]
}
step repeat {
    write_lines [file join $top repeat_writes.txt] $cycle_writes
    write_lines [file join $top repeat_presets.hex] $presets
    lassign [runlib::try_script $top coldstart.tcl --blocks $top --mode repeat --n $n \
        --presets [file join $top repeat_presets.hex] --cycle_writes [file join $top repeat_writes.txt] \
        --kicks $kicks --offset $first_error_ps \
        --length [expr {($cycles + 2.0) * $tref * 1e6 + 0.002}]] done repeat
    if {!$done} {
        puts stderr "loop: the model repeat failed, $repeat"
        set repeat {}
    } else {
        set cpu [expr {$cpu + [dict get $repeat model_cpu_seconds]}]
    }
}
if {[dict exists $repeat repeat_first_edge_ns]} {
    set move [expr {[dict get $repeat repeat_first_edge_ns] * 1e-9 - [lindex $ref_edges 0]}]
    foreach {table edges} [list ref_moved.txt $ref_edges div_moved.txt $div_edges] {
        write_lines [file join $dir $table] [lmap t $edges {format %.15e [expr {$t + $move}]}]
    }
    set model_first [dict get $repeat repeat_first_edge_ns]
    set tref_ns [expr {$tref * 1e9}]
    set repeat_dir [file join $top model repeat_n$n]
    lassign [runlib::try_script $dir agreement.tcl --ref ref_moved.txt --div div_moved.txt \
        --model_ref [file join $repeat_dir ref_edges.txt] --model_div [file join $repeat_dir div_edges.txt] \
        --phase [expr {$model_first + ($kick_cycle - 0.5) * $tref_ns}] \
                [expr {$model_first + ($frequency_cycle - 0.5) * $tref_ns}] \
        --frequency [expr {$model_first + ($frequency_cycle - 0.5) * $tref_ns}] \
                    [expr {$model_first + ($frequency_cycle + $frequency_length - 0.5) * $tref_ns}] \
        --settled $settled] done agreement
    if {!$done} {
        puts stderr "loop: no model agreement, $agreement"
        set agreement {}
    }
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# lock needs the settling run locked from its 30 ps start, and the transistor
# run locked over its last cycles with every judged decision
# and every code update of the right sign.
set settle_lock [dict get $settle model_locked_n24]
set lock [expr {$settle_lock == 1 && [dict get $count lock] == 1 && [dict get $sign sign_ok] == 1}]

runlib::emit [dict create \
    osc_beta [dict get $figures osc_beta] model_beta [dict get $settle model_beta] \
    preset_band $band preset_fine_settled $fine preset_fine [expr {$fine + $correction_codes}] \
    preset_coarse $coarse preset_delay_fine $delay_fine \
    line_delay_ps [format %.3f $line_delay_ps] \
    free_ring_ghz [format %.5f [expr {$free_hz / 1e9}]] law_ring_ghz [format %.5f [expr {$law_hz / 1e9}]] \
    aligned_ring_ghz [format %.5f [expr {$aligned_hz / 1e9}]] \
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
puts "lock = $lock"

# Offset, spur, Kbb and the comparison with the model mean nothing from a run
# that is not in lock, so they are printed only with lock = 1 and their rows
# fail otherwise.
if {$lock} {
    runlib::emit $kbb
    runlib::emit $track
    runlib::emit $agreement
    set offset [runlib::script $dir offset.tcl --n $n --ref ref_edges.txt --out out_edges.txt \
        --delay [expr {$line_delay_ps + [dict get $figures pulse_gate_ps] + [dict get $figures pulse_delay_ps] \
            + [dict get $figures pulse_width_ps] / 2.0}] --settled $settled \
        --kick [expr {[dict get $run kick_ns] - $tref / 4.0 * 1e9}] $kick_ps]
    runlib::require $offset {inj_offset_ps inj_beta} offset.tcl
    runlib::emit $offset
    runlib::emit [runlib::script $dir spur.tcl --n $n --out out_edges.txt --window [expr {$settled - 2}]]
}
puts "power_mw = [dict get $run power_mw]"
puts [format "loop_cpu_minutes = %.2f" [expr {$cpu / 60.0}]]
