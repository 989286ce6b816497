# ==============================================================================
# blocks.tcl                   Block benches at one corner
# ==============================================================================
source [file join [file dirname [info script]] runlib.tcl]

set header  [runlib::need_env SIGNOFF_HEADER]
set netlist [runlib::need_env SIGNOFF_NETLIST]
set top     [runlib::need_env SIGNOFF_DIR]
set root    $runlib::root

# ------------------------------------------------------------------------------
# Benches, their measurement scripts and the figures each must give
# ------------------------------------------------------------------------------
set benches {
    bias     {}                                  {bias_vtail_v bias_unit_ua bias_drift_pct bias_startup_ok}
    refbuf   {}                                  {refbuf_delay_ps}
    dcdl     {delay.tcl dcdl --dir .}            {dcdl_fine_step_ps dcdl_coarse_range_ps dcdl_fine_over_coarse dcdl_range_ps dcdl_check_error_ps dcdl_edge_errors}
    pulsegen {delay.tcl pulse --dir .}           {pulse_width_ps pulse_runts pulse_delay_ps pulse_gate_ps}
    ring     {tuning.tcl ring_tuning.txt}        {osc_beta osc_land_ps osc_pulse_delay_ps osc_fmin_ghz osc_fmax_ghz osc_cover_bands osc_band_step_pct osc_fine_step_ppm}
    divider  {edges.tcl divider .}               {div_f_high_ghz div_f_low_ghz div_ok div_delay_ps div_duty_n16 div_duty_n20 div_duty_n24}
    tdcdelay {}                                  {tdc_delay_ps tdc_nominal_offset_ps}
    outbuf   {}                                  {outbuf_swing_mv outbuf_rise_ps outbuf_power_mw}
}

# The ring start check runs as a bench of its own, because its preset search
# needs a band plan in order, and a fault of the band bank must still reach
# the cold starts of this bench.
set named_only {
    ring_preset {}                               {osc_start_op_ghz osc_start_ramp_ghz osc_start_diff_pct osc_lv_max_v}
}

# Names on the command line run those benches alone, for work on one block.
set only $argv
foreach {bench script names} $named_only {
    if {$bench in $only} { lappend benches $bench $script $names }
}

set all [dict create]
set cpu 0.0
foreach {bench script names} $benches {
    if {[llength $only] && $bench ni $only} continue
    set dir [runlib::folder $top $bench $header $netlist]
    if {$bench eq "divider"} { runlib::divider_params $dir $all }
    lassign [runlib::ngspice $dir [file join $root benches $bench.sp]] text seconds
    set cpu [expr {$cpu + $seconds}]
    set figures [runlib::figures $text]
    if {[llength $script]} {
        set figures [dict merge $figures [runlib::script $dir {*}$script]]
    }
    runlib::require $figures $names "bench $bench"
    set all [dict merge $all $figures]
}

# ------------------------------------------------------------------------------
# Model fit and cold starts
# ------------------------------------------------------------------------------
# The name model on the command line runs them after the benches named with
# it, and MODEL_N picks the ratios (16,20,24 when unset).
if {![llength $only] || "model" in $only} {
    set out [open [file join $top block_figures.txt] w]
    dict for {name value} $all { puts $out "$name = $value" }
    close $out
    set ratios [expr {[info exists env(MODEL_N)] && $env(MODEL_N) ne "" ? $env(MODEL_N) : "16,20,24"}]
    set model [runlib::script $top coldstart.tcl --blocks $top --n $ratios]
    runlib::require $model {lock_time_us model_beta model_cpu_seconds} "model cold start"
    set cpu [expr {$cpu + [dict get $model model_cpu_seconds]}]
    set all [dict merge $all $model]
    puts stderr "model runs and their code tables in [file join $top model]"
}

runlib::emit $all
puts [format "blocks_cpu_minutes = %.2f" [expr {$cpu / 60.0}]]
