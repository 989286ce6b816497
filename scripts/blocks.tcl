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
    pulsegen {delay.tcl pulse --dir .}           {pulse_width_ps pulse_runts pulse_delay_ps}
    ring     {tuning.tcl ring_tuning.txt}        {osc_fmin_ghz osc_fmax_ghz osc_cover_bands osc_band_step_pct osc_fine_step_ppm}
    divider  {edges.tcl divider .}               {div_ok div_delay_ps}
    outbuf   {}                                  {outbuf_swing_mv outbuf_rise_ps outbuf_power_mw}
}

# Names on the command line run those benches alone, for work on one block.
set only $argv

set all [dict create]
set cpu 0.0
foreach {bench script names} $benches {
    if {[llength $only] && $bench ni $only} continue
    set dir [runlib::folder $top $bench $header $netlist]
    lassign [runlib::ngspice $dir [file join $root benches $bench.sp]] text seconds
    set cpu [expr {$cpu + $seconds}]
    set figures [runlib::figures $text]
    if {[llength $script]} {
        set figures [dict merge $figures [runlib::script $dir {*}$script]]
    }
    runlib::require $figures $names "bench $bench"
    set all [dict merge $all $figures]
}

runlib::emit $all
puts [format "blocks_cpu_minutes = %.2f" [expr {$cpu / 60.0}]]
