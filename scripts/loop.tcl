# ==============================================================================
# loop.tcl                     Loop bench at one corner, N = 24
# ==============================================================================
# Two runs stand in for the closed loop on transistors, because the whole
# loop on transistors takes about 9 CPU seconds a simulated nanosecond. The
# settling run is the behavioural loop fitted to this corner's block benches.
# The transistor run starts in lock from the codes that the settling run
# ended with.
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
set settle_time  4e-6
set start_time   32e-9
set min_error_ps 30.0

# Transistor run in reference cycles from its first edge: four phase kicks
# of alternating sign two cycles apart, then the settled cycles.
set kick_ps      30.0
set kick_cycle   2
set kick_count   4
set kick_spacing 2
set settled      10
set cycles       [expr {$kick_cycle + $kick_count * $kick_spacing + $settled}]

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

proc bench {name} {
    global top header netlist root cpu
    set dir [runlib::folder $top $name $header $netlist]
    lassign [runlib::ngspice $dir [file join $root benches $name.sp]] text seconds
    set cpu [expr {$cpu + $seconds}]
    return [list $dir [runlib::figures $text]]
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
step ring_preset { lassign [bench ring_preset] ring_dir ring_figures }
set tuning [runlib::script $ring_dir tuning.tcl ring_preset.txt --target $fring]
runlib::require $tuning {preset_band preset_fine} tuning.tcl
set band [dict get $tuning preset_band]
set fine [dict get $tuning preset_fine]

step divider { lassign [bench divider] divider_dir divider_figures }
set divider [runlib::script $divider_dir edges.tcl divider .]
runlib::require $divider {div_ok div_delay_ps} "divider bench"

step pulsegen { lassign [bench pulsegen] pulse_dir pulse_figures }
runlib::require $pulse_figures {pulse_delay_ps} "pulse generator bench"

# The injection must land where the ring edge that launches the divided edge
# would be, a whole number of ring periods before the TDC edge. Calibration
# will find the code on the loop itself; here it comes from the block delays.
set fixed_ps [expr {[dict get $divider div_delay_ps] + [dict get $pulse_figures pulse_delay_ps]}]
step dcdl_preset { lassign [bench dcdl_preset] dcdl_dir dcdl_figures }
set low  [dict get [runlib::script $dcdl_dir delay.tcl preset --dir . --target 0] preset_delay_ps]
set high [dict get [runlib::script $dcdl_dir delay.tcl preset --dir . --target 1e9] preset_delay_ps]
set middle [expr {($low + $high) / 2.0}]
set period_ps [expr {$tring * 1e12}]
set periods [expr {round(($middle + $fixed_ps) / $period_ps)}]
set target [expr {$periods * $period_ps - $fixed_ps}]
set delay [runlib::script $dcdl_dir delay.tcl preset --dir . --target $target]
runlib::require $delay {preset_coarse preset_delay_ps} delay.tcl
set coarse     [dict get $delay preset_coarse]
set delay_fine 32

set presets [list \
    [format "1 %04x" $band] \
    [format "2 %04x" $fine] \
    [format "3 %04x" [expr {$coarse | ($delay_fine << 5)}]] \
    "0 00ce"]

# ------------------------------------------------------------------------------
# Settling run: behavioural ring fitted to this corner
# ------------------------------------------------------------------------------
# The law is fitted around the preset band: kb1 from the neighbouring bands at
# mid fine code, kf1 and kf2 through fine codes 0, 1024 and 2047.
proc fit_ring {table band} {
    array set frequency {}
    foreach line [split [runlib::read_file $table] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} { continue }
        if {[llength $fields] != 3 || ![string is double -strict [lindex $fields 0]]
                || ![string is double -strict [lindex $fields 1]]
                || ![string is double -strict [lindex $fields 2]]} {
            runlib::fail "$table: cannot read '$line'"
        }
        lassign $fields b code hz
        set frequency([expr {round($b)}],[expr {round($code)}]) $hz
    }
    foreach key [list $band,0 $band,1024 $band,2047] {
        if {![info exists frequency($key)]} { runlib::fail "$table has no entry for band,code $key" }
    }
    set f0   $frequency($band,0)
    set fmid $frequency($band,1024)
    set fmax $frequency($band,2047)
    set lower [expr {$band - 1}]
    set upper [expr {$band + 1}]
    if {[info exists frequency($upper,1024)]} {
        set kb1 [expr {$frequency($upper,1024) - $fmid}]
    } elseif {[info exists frequency($lower,1024)]} {
        set kb1 [expr {$fmid - $frequency($lower,1024)}]
    } else {
        runlib::fail "$table has no neighbour of band $band at code 1024"
    }
    # x = -0.5, 0, +0.5 at codes 0, 1024, 2047 (to 1/2048)
    set xa [expr {-1024.0 / 2048.0}]
    set xb [expr {1023.0 / 2048.0}]
    set ya [expr {$f0 / $fmid - 1.0}]
    set yb [expr {$fmax / $fmid - 1.0}]
    set kf2 [expr {($ya / $xa - $yb / $xb) / ($xa - $xb)}]
    set kf1 [expr {$ya / $xa - $kf2 * $xa}]
    return [dict create fbase [expr {$fmid - $kb1 * $band}] kb1 $kb1 kf1 $kf1 kf2 $kf2]
}

set law [fit_ring [file join $ring_dir ring_preset.txt] $band]
set settle_dir [file join $top settle]
file delete -force $settle_dir
file mkdir [file join $settle_dir build]
write_lines [file join $settle_dir .spiceinit] {"set num_threads=1"}
write_lines [file join $settle_dir preset.hex] $presets
write_lines [file join $settle_dir ring_params.spice] [list \
    "* written by scripts/loop.tcl from the ring bench at $::env(SIGNOFF_CORNER)" \
    ".param ring_fbase = [dict get $law fbase]" \
    ".param ring_kb1   = [dict get $law kb1]" \
    ".param ring_kb2   = 0" \
    ".param ring_kf1   = [dict get $law kf1]" \
    ".param ring_kf2   = [dict get $law kf2]" \
    ".param ring_beta  = 0.7"]
file link -symbolic [file join $settle_dir scripts] [file join $root scripts]
if {[catch {exec openvaf [file join $root model ring.va] \
        -o [file join $settle_dir build maglock_ring.osdi] 2>@1} message]} {
    runlib::fail "openvaf: $message"
}
build_logic [file join $settle_dir build]
step settling {
    lassign [runlib::ngspice $settle_dir [file join $root model loop.sp]] text seconds
    set cpu [expr {$cpu + $seconds}]
}
set model [runlib::figures $text]
runlib::require $model {model_initial_error_ps} "settling run"
set settle [runlib::script $settle_dir lock.tcl --n $n \
    --ref ref_edges.txt --div div_edges.txt --out out_edges.txt]
runlib::require $settle {lock lock_count_errors lock_div_spread_ps} "settling run"
set settle_error [dict get $model model_initial_error_ps]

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

set presets [list \
    [format "1 %04x" $band] \
    [format "2 %04x" $fine] \
    [format "3 %04x" [expr {$coarse | ($delay_fine << 5)}]] \
    "0 00ce"]

# ------------------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------------------
# A run whose tarm lies beyond its end has no reference edge at all.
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

proc transistor_run {name presets tstop tarm} {
    global top header netlist root cpu
    set dir [runlib::folder $top $name $header $netlist]
    write_lines [file join $dir preset.hex] $presets
    build_logic $dir
    write_params $dir $tstop $tarm
    lassign [runlib::ngspice $dir [file join $root benches loop.sp]] text seconds
    set cpu [expr {$cpu + $seconds}]
    return [list $dir [runlib::figures $text]]
}

# The ring bench sees the ring alone, and the whole IP started from zero runs
# its ring a few percent away from it, which is outside the lock range of the
# injection. A run with injection off measures the free-running ring at the
# settling run's codes over the last 4 ns before the first reference edge,
# and the fine code is moved by the fine gain of the ring bench.
set free_presets [lreplace $presets 3 3 "0 00ca"]
step free {
    lassign [transistor_run free $free_presets $start_time [expr {2.0 * $start_time}]] free_dir free_figures
}
proc free_ring_hz {dir stop} {
    lassign [edges::read_table [file join $dir out_wave.txt]] times values
    set edges [lmap t [edges::crossings $times $values 0.0 rising] {
        if {$t < $stop - 4e-9 || $t > $stop} continue
        set t
    }]
    if {[llength $edges] < 8} { runlib::fail "the free-running ring gave [llength $edges] edges in 4 ns" }
    return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}
set free_hz [free_ring_hz $free_dir $start_time]
set gain [expr {[dict get $law kf1] / 2048.0}]
set fine_settled $fine
set fine [expr {$fine + round(($fring / $free_hz - 1.0) / $gain)}]
if {$fine < 0 || $fine > 2047} { runlib::fail "the free-running ring at [format %.4g $free_hz] Hz needs fine code $fine" }
set presets [lreplace $presets 1 1 [format "2 %04x" $fine]]

# The first reference edge lands on a divided edge within a period after
# start_time, so the run holds one more period than its cycles.
set tstop [expr {$start_time + ($cycles + 1.6) * $tref}]
step transistor {
    lassign [transistor_run loop $presets $tstop [expr {$start_time - 2e-9}]] dir run
}
runlib::require $run {power_mw ref_first_ns probe_delay_ps kick_ns} "transistor run"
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

    set sign [runlib::script $dir signs.tcl --ref ref_edges.txt --div div_edges.txt \
        --codes codes.txt --error $measurement_error_ps --settled $settled]
    runlib::require $sign {sign_decision_errors sign_update_errors sign_judged sign_ok} "transistor run"

    # Without a seeded or TDC part kbb.tcl gives the spread of the settled
    # timing error alone. Kbb itself waits for both parts from the noise
    # budget.
    set spread [runlib::script $dir kbb.tcl --ref ref_edges.txt --div div_edges.txt \
        --seeded 0 --tdc 0 --settled $settled]
    runlib::require $spread {kbb_settled_spread_ps} "transistor run"
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# lock needs the settling run locked from a large enough phase error, and
# the transistor run locked over its last cycles with every judged decision
# and every code update of the right sign.
set lock [expr {[dict get $settle lock] == 1 && abs($settle_error) >= $min_error_ps
                && [dict get $count lock] == 1 && [dict get $sign sign_ok] == 1}]

runlib::emit [dict create \
    preset_band $band preset_fine_settled $fine_settled preset_fine $fine \
    preset_coarse $coarse preset_delay_fine $delay_fine \
    free_ring_ghz [format %.5f [expr {$free_hz / 1e9}]] \
    aligned_ring_ghz [format %.5f [expr {$aligned_hz / 1e9}]] \
    ref_first_ns [dict get $run ref_first_ns] probe_delay_ps [dict get $run probe_delay_ps]]
puts "settle_lock = [dict get $settle lock]"
puts "settle_initial_error_ps = $settle_error"
puts "settle_div_spread_ps = [dict get $settle lock_div_spread_ps]"
puts "transistor_lock = [dict get $count lock]"
puts "transistor_count_errors = [dict get $count lock_count_errors]"
puts "transistor_div_spread_ps = [dict get $count lock_div_spread_ps]"
puts "transistor_mean_offset_ps = [dict get $count lock_mean_offset_ps]"
runlib::emit $sign
puts "transistor_settled_spread_ps = [dict get $spread kbb_settled_spread_ps]"
puts "lock = $lock"

# Offset and spur mean nothing from a run that is not in lock, so they are
# printed only with lock = 1 and their rows fail otherwise.
if {$lock} {
    set offset [runlib::script $dir offset.tcl --n $n --ref ref_edges.txt --out out_edges.txt \
        --delay [expr {$target + [dict get $pulse_figures pulse_delay_ps]}] --settled $settled \
        --kick [expr {[dict get $run kick_ns] - $tref / 4.0 * 1e9}] $kick_ps]
    runlib::require $offset {inj_offset_ps inj_beta} offset.tcl
    runlib::emit $offset
    runlib::emit [runlib::script $dir spur.tcl --n $n --out out_edges.txt --window [expr {$settled - 2}]]
}
puts "power_mw = [dict get $run power_mw]"
puts [format "loop_cpu_minutes = %.2f" [expr {$cpu / 60.0}]]
