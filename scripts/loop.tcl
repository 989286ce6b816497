# ==============================================================================
# loop.tcl                     Loop bench at one corner, N = 24
# ==============================================================================
# Two runs stand in for the closed loop on transistors, because the whole
# loop on transistors takes about 9 CPU seconds a simulated nanosecond (about
# an hour for the settling run). The settling run is the behavioural loop with
# its ring law fitted to this corner's ring bench. The transistor run starts
# every block as transistors at the preset codes and runs ten reference
# cycles after start-up, which must show the right count and corrections of
# the right sign.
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
set cycles       12
set judged       10
set min_error_ps 30.0

set cpu 0.0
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
lassign [bench ring_preset] ring_dir ring_figures
set tuning [runlib::script $ring_dir tuning.tcl ring_preset.txt --target $fring]
runlib::require $tuning {preset_band preset_fine} tuning.tcl
set band [dict get $tuning preset_band]
set fine [dict get $tuning preset_fine]

lassign [bench divider] divider_dir divider_figures
set divider [runlib::script $divider_dir edges.tcl divider .]
runlib::require $divider {div_ok div_delay_ps} "divider bench"

lassign [bench pulsegen] pulse_dir pulse_figures
runlib::require $pulse_figures {pulse_delay_ps} "pulse generator bench"

# The injection must land where the ring edge that launches the divided edge
# would be, a whole number of ring periods before the TDC edge. Calibration
# will find the code on the loop itself; here it comes from the block delays.
set fixed_ps [expr {[dict get $divider div_delay_ps] + [dict get $pulse_figures pulse_delay_ps]}]
lassign [bench dcdl_preset] dcdl_dir dcdl_figures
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
lassign [runlib::ngspice $settle_dir [file join $root model loop.sp]] text seconds
set cpu [expr {$cpu + $seconds}]
set model [runlib::figures $text]
runlib::require $model {model_initial_error_ps} "settling run"
set settle [runlib::script $settle_dir lock.tcl --n $n \
    --ref ref_edges.txt --div div_edges.txt --out out_edges.txt]
runlib::require $settle {lock lock_count_errors lock_div_spread_ps} "settling run"
set settle_error [dict get $model model_initial_error_ps]

# ------------------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------------------
proc write_params {dir tstop} {
    global tref start_time tring
    write_lines [file join $dir loop_params.spice] [list \
        "* written by scripts/loop.tcl" \
        ".param tref         = $tref" \
        ".param tfirst       = $start_time" \
        ".param tramp        = 4n" \
        ".param tedge        = 200p" \
        ".param tstop        = $tstop" \
        ".param tnoise       = 50p" \
        ".param inoise_sigma = 1.5u" \
        ".csparam tstop      = {tstop}" \
        ".csparam tref       = {tref}" \
        ".csparam tstep_max  = [expr {$tring / 50.0}]" \
        ".csparam vcc_volts  = {vcc}" \
        ".csparam vdd_volts  = {vdd}"]
}

proc transistor_run {name presets tstop} {
    global top header netlist root cpu
    set dir [runlib::folder $top $name $header $netlist]
    write_lines [file join $dir preset.hex] $presets
    build_logic $dir
    write_params $dir $tstop
    lassign [runlib::ngspice $dir [file join $root benches loop.sp]] text seconds
    set cpu [expr {$cpu + $seconds}]
    return [list $dir [runlib::figures $text]]
}

# The ring bench sees the ring alone, and the whole IP started from zero runs
# its ring a few percent away from it, which is outside the lock range of the
# injection. A run with injection off measures the free-running ring at the
# preset codes over the last 4 ns before the first reference edge, and the
# fine code is moved by the fine gain of the ring bench.
set free_presets [lreplace $presets 3 3 "0 00ca"]
lassign [transistor_run free $free_presets $start_time] free_dir free_figures
lassign [edges::read_table [file join $free_dir out_wave.txt]] times values
set free_edges [lmap t [edges::crossings $times $values 0.0 rising] {
    if {$t < $start_time - 4e-9} continue
    set t
}]
if {[llength $free_edges] < 8} { runlib::fail "the free-running ring gave [llength $free_edges] edges in 4 ns" }
set free_hz [expr {([llength $free_edges] - 1) / ([lindex $free_edges end] - [lindex $free_edges 0])}]
set gain [expr {[dict get $law kf1] / 2048.0}]
set fine_free $fine
set fine [expr {$fine + round(($fring / $free_hz - 1.0) / $gain)}]
if {$fine < 0 || $fine > 2047} { runlib::fail "the free-running ring at [format %.4g $free_hz] Hz needs fine code $fine" }
set presets [lreplace $presets 1 1 [format "2 %04x" $fine]]

set tstop [expr {$start_time + $cycles * $tref}]
lassign [transistor_run loop $presets $tstop] dir run
runlib::require $run {power_mw} "transistor run"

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

set count [runlib::script $dir lock.tcl --n $n --window $judged \
    --ref ref_edges.txt --div div_edges.txt --out out_edges.txt]
runlib::require $count {lock lock_count_errors lock_div_spread_ps lock_mean_offset_ps} "transistor run"
set spur [runlib::script $dir spur.tcl --n $n --out out_edges.txt --window [expr {$judged - 2}]]

# Corrections: each TDC decision must agree with the edge order at its pins,
# and each logic update must move the fine code against the decision.
set sign [runlib::script $dir signs.tcl --ref ref_edges.txt --div div_edges.txt \
    --codes codes.txt --window $judged]
runlib::require $sign {sign_errors decisions} "transistor run"

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# The settling run carries the lock criterion (count and divided-edge spread
# over its last 32 cycles). The transistor run must show the right count and
# corrections of the right sign. Its spread and offset are printed, and are
# not part of the figure, because the divider's phase is not aligned to the
# reference until ACQUIRE exists.
set lock [expr {[dict get $settle lock] == 1 && abs($settle_error) >= $min_error_ps
                && [dict get $count lock_count_errors] == 0
                && [dict get $sign decisions] > 0 && [dict get $sign sign_errors] == 0}]

runlib::emit [dict create \
    preset_band $band preset_fine_bench $fine_free preset_fine $fine preset_coarse $coarse \
    preset_delay_fine $delay_fine preset_target_ps [format %.1f $target] \
    free_ring_ghz [format %.5f [expr {$free_hz / 1e9}]]]
puts "settle_lock = [dict get $settle lock]"
puts "settle_initial_error_ps = $settle_error"
puts "settle_div_spread_ps = [dict get $settle lock_div_spread_ps]"
puts "transistor_count_errors = [dict get $count lock_count_errors]"
puts "transistor_div_spread_ps = [dict get $count lock_div_spread_ps]"
puts "transistor_mean_offset_ps = [dict get $count lock_mean_offset_ps]"
puts "transistor_sign_errors = [dict get $sign sign_errors]"
puts "transistor_decisions = [dict get $sign decisions]"
puts "lock = $lock"
runlib::emit $spur
puts "power_mw = [dict get $run power_mw]"
puts [format "loop_cpu_minutes = %.2f" [expr {$cpu / 60.0}]]
