# ==============================================================================
# runlib.tcl                   Run folders, ngspice runs, figure lines
# ==============================================================================

namespace eval runlib {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable stdcells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    variable osdi_dir [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
}

proc runlib::fail {message} {
    puts stderr "error: $message"
    exit 1
}

proc runlib::need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "environment variable $name is not set"
    }
    return $::env($name)
}

# ------------------------------------------------------------------------------
# Mismatch sample or nominal run
# ------------------------------------------------------------------------------
# signoff sets SIGNOFF_SEED for a mismatch sample only, and its header then
# loads the kit's mismatch model sections. The two must agree.
proc runlib::mismatch_sample {header} {
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : ""}]
    if {$seed ne "" && (![string is integer -strict $seed] || $seed < 1)} {
        fail "SIGNOFF_SEED '$seed' is not a sample number"
    }
    set mismatch [regexp -line {^\.lib\s.*_mismatch\s*$} [read_file $header]]
    if {($seed ne "") != $mismatch} {
        fail [expr {$mismatch ? "$header loads mismatch models but SIGNOFF_SEED is not set"
                               : "SIGNOFF_SEED is $seed but $header loads no mismatch models"}]
    }
    return $mismatch
}

# ------------------------------------------------------------------------------
# Run folder: corner header, kit cells, wire table and block netlist
# ------------------------------------------------------------------------------
proc runlib::folder {parent name header netlist} {
    variable root
    variable stdcells
    variable osdi_dir
    foreach path [list $header $netlist $stdcells] {
        if {![file readable $path]} { fail "cannot read $path" }
    }
    set dir [file join $parent $name]
    file delete -force $dir
    file mkdir $dir

    set out [open [file join $dir header.spice] w]
    puts $out ".include [file normalize $header]"
    close $out

    set out [open [file join $dir stdcells.spice] w]
    puts $out ".include $stdcells"
    close $out

    # wire table first, because the block subcircuits use its parameters
    set out [open [file join $dir cells.spice] w]
    puts $out ".include [file join $root spice maglock.sp]"
    puts $out ".include [file normalize $netlist]"
    close $out

    set out [open [file join $dir .spiceinit] w]
    puts $out "set num_threads=1"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $out "osdi '[file join $osdi_dir $model.osdi]'"
    }
    close $out
    return $dir
}

# ------------------------------------------------------------------------------
# One ngspice run; any error, failed measure or missing figure fails
# ------------------------------------------------------------------------------
proc runlib::ngspice {dir deck {log run.log}} {
    set deck [file normalize $deck]
    if {![file readable $deck]} { fail "cannot read deck $deck" }
    set logfile [file join $dir $log]
    set cpufile [file join $dir [file rootname $log].cpu]
    set here [pwd]
    cd $dir
    set status [catch {
        exec /usr/bin/time -f "%U %S" -o $cpufile ngspice -b $deck > $logfile 2>@1
    } message]
    cd $here
    if {$status} { fail "ngspice failed on [file tail $deck] ($message), see $logfile" }
    set cpu [expr [join [lrange [read_file $cpufile] end-1 end] +]]
    set text [read_file $logfile]
    foreach line [split $text \n] {
        # d_cosim cannot take back a time step that ngspice rejects after the
        # Icarus side has moved on. A reversal under 1 ps is far below the
        # half reference period at which the logic acts, so it is let through.
        if {[regexp {^Error: time reversal \((\S+)->(\S+)\) in Icarus Shim VPI!$} $line -> from to]
                && [string is double -strict $from] && [string is double -strict $to]
                && $from - $to < 1e-12} {
            continue
        }
        if {[regexp {^\s*(Error|ERROR|Fatal|fatal error)\b} $line]
                || [regexp {failed!\s*$} $line]
                || [regexp {no such vector} $line]
                || [regexp {simulation\(s\) aborted} $line]} {
            fail "ngspice reported '[string trim $line]' on [file tail $deck], see $logfile"
        }
    }
    return [list $text $cpu]
}

proc runlib::read_file {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set in [open $path r]
    set text [read $in]
    close $in
    return $text
}

# figure lines are 'name = number' and nothing else
proc runlib::figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)\s*$} \
                $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc runlib::require {figures names source} {
    foreach name $names {
        if {![dict exists $figures $name]} { fail "$source printed no figure $name" }
    }
}

# a Tcl measurement script in its own process, figures back as a dict
proc runlib::script {dir script args} {
    lassign [try_script $dir $script {*}$args] done result
    if {!$done} { fail $result }
    return $result
}

# As script, but a failure is returned as {0 message} for the caller to report
proc runlib::try_script {dir script args} {
    variable root
    set path [file join $root scripts $script]
    set here [pwd]
    cd $dir
    set status [catch {exec tclsh $path {*}$args 2>@1} output]
    cd $here
    if {$status} { return [list 0 "$script failed: $output"] }
    return [list 1 [figures $output]]
}

proc runlib::emit {figures} {
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

# ------------------------------------------------------------------------------
# Ring limits for the divider bench
# ------------------------------------------------------------------------------
# The divider runs at 1.1 times the highest and at the lowest ring frequency
# of this corner, so the ring bench must have run earlier in the same call.
proc runlib::divider_params {dir figures} {
    set out [open [file join $dir divider_params.spice] w]
    puts $out "* Ring limits of this corner from the ring bench"
    foreach {name figure} {ring_fmax_ghz osc_fmax_ghz ring_fmin_ghz osc_fmin_ghz} {
        if {![dict exists $figures $figure]} {
            close $out
            fail "the divider bench needs $figure from the ring bench of this run"
        }
        puts $out [format ".param %-14s = %s" $name [dict get $figures $figure]]
    }
    close $out
}
