# ==============================================================================
# edges.tcl                    Edge tables, division counts and latency
# ==============================================================================
# Usage: tclsh scripts/edges.tcl divider|loop_divider ?DIR?
#
# The procedures can also be sourced. Each raises a Tcl error on bad input.

namespace eval edges {}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
# A wrdata table holds a time and a value on each line. Times may repeat at a
# breakpoint but never go back.
proc edges::read_table {path} {
    if {![file exists $path]} { error "missing table $path" }
    if {[catch {open $path r} channel]} { error "cannot read $path" }
    set text [read $channel]
    close $channel

    set times {}
    set values {}
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} { continue }
        if {[llength $fields] != 2
                || ![regexp $number [lindex $fields 0]]
                || ![regexp $number [lindex $fields 1]]} {
            error "$path line $line_number is not a time and a value: '$line'"
        }
        lassign $fields time value
        if {[llength $times] > 0 && $time < [lindex $times end]} {
            error "$path line $line_number goes back in time"
        }
        lappend times [expr {double($time)}]
        lappend values [expr {double($value)}]
    }
    if {[llength $times] < 2} { error "$path holds fewer than two rows" }
    return [list $times $values]
}

# ------------------------------------------------------------------------------
# Threshold crossings
# ------------------------------------------------------------------------------
# direction is rising, falling or both. Each crossing time is interpolated
# linearly between the two samples around it.
proc edges::crossings {times values {threshold 0.0} {direction rising}} {
    if {$direction ni {rising falling both}} {
        error "direction must be rising, falling or both, not '$direction'"
    }
    set result {}
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set before [lindex $values [expr {$i - 1}]]
        set after  [lindex $values $i]
        set up   [expr {$before < $threshold && $after >= $threshold}]
        set down [expr {$before >= $threshold && $after < $threshold}]
        if {($up && $direction ne "falling") || ($down && $direction ne "rising")} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            lappend result [expr {$t0 + ($threshold - $before) * ($t1 - $t0) / ($after - $before)}]
        }
    }
    return $result
}

proc edges::table_crossings {path {threshold 0.0} {direction rising}} {
    lassign [read_table $path] times values
    return [crossings $times $values $threshold $direction]
}

# ------------------------------------------------------------------------------
# Counts of input edges in each output period
# ------------------------------------------------------------------------------
# Returns one count for each interval from an output edge to the next, with
# the input edge that coincides with the opening output edge counted in.
proc edges::count_between {inputs outputs} {
    if {[llength $outputs] < 2} {
        error "[llength $outputs] output edges, at least 2 needed for one period"
    }
    set counts {}
    set index 0
    set total [llength $inputs]
    while {$index < $total && [lindex $inputs $index] < [lindex $outputs 0]} { incr index }
    foreach stop [lrange $outputs 1 end] {
        set count 0
        while {$index < $total && [lindex $inputs $index] < $stop} {
            incr count
            incr index
        }
        lappend counts $count
    }
    return $counts
}

# The first skip periods are start-up. At least need periods must remain,
# and every one of them must hold exactly expected input edges.
proc edges::counts_ok {counts expected skip need} {
    set kept [lrange $counts $skip end]
    if {[llength $kept] < $need} {
        error "[llength $kept] periods after start-up, at least $need needed"
    }
    foreach count $kept {
        if {$count != $expected} { return 0 }
    }
    return 1
}

proc edges::mean {numbers} {
    if {[llength $numbers] == 0} { error "mean of an empty list" }
    return [expr {[tcl::mathop::+ {*}$numbers] / double([llength $numbers])}]
}

proc edges::worst {numbers} {
    if {[llength $numbers] == 0} { error "worst of an empty list" }
    return [tcl::mathfunc::max {*}$numbers]
}

# ------------------------------------------------------------------------------
# Latency through a chain of stages
# ------------------------------------------------------------------------------
proc edges::latest_before {edges time} {
    set low 0
    set high [llength $edges]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $edges $middle] < $time} {
            set low [expr {$middle + 1}]
        } else {
            set high $middle
        }
    }
    if {$low == 0} { error "no edge before [format %.4g $time] s" }
    return [lindex $edges [expr {$low - 1}]]
}

# stages lists the edge lists from the chain input onwards. Going back from an
# output edge, each stage gives its latest edge before the one found after it.
# This holds while every stage delay is shorter than its own input period.
proc edges::launch_time {stages time} {
    for {set i [expr {[llength $stages] - 1}]} {$i >= 0} {incr i -1} {
        set time [latest_before [lindex $stages $i] $time]
    }
    return $time
}

# ------------------------------------------------------------------------------
# Time average of a table between two instants
# ------------------------------------------------------------------------------
proc edges::value_at {times values time} {
    set count [llength $times]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "[format %.4g $time] s lies outside the table"
    }
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 >= $time} {
            set t0 [lindex $times [expr {$i - 1}]]
            set v0 [lindex $values [expr {$i - 1}]]
            set v1 [lindex $values $i]
            if {$t1 == $t0} { return $v1 }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $values end]
}

proc edges::average {times values start stop} {
    if {$stop <= $start} { error "empty averaging window" }
    set points [list [list $start [value_at $times $values $start]]]
    foreach time $times value $values {
        if {$time > $start && $time < $stop} { lappend points [list $time $value] }
    }
    lappend points [list $stop [value_at $times $values $stop]]
    set area 0.0
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] t0 v0
        lassign [lindex $points $i] t1 v1
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return [expr {$area / ($stop - $start)}]
}

# ------------------------------------------------------------------------------
# Divider chain figures
# ------------------------------------------------------------------------------
# Files come from the divider bench. Every table is a difference already
# centred on its own threshold, so all crossings are taken at zero.
proc edges::frequency {edges} {
    if {[llength $edges] < 2} { error "[llength $edges] input edges, at least 2 needed" }
    return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

# High time over period of each whole output period after the first.
proc edges::duty {rises falls} {
    set duties {}
    for {set k 1} {$k < [llength $rises] - 1} {incr k} {
        set start [lindex $rises $k]
        set stop  [lindex $rises [expr {$k + 1}]]
        set inside {}
        foreach time $falls {
            if {$time > $start && $time < $stop} { lappend inside $time }
        }
        if {[llength $inside] != 1} {
            error "[llength $inside] falling edges in the output period from [format %.4g $start] s"
        }
        lappend duties [expr {([lindex $inside 0] - $start) / ($stop - $start)}]
    }
    if {[llength $duties] == 0} { error "no whole output period for the duty" }
    return $duties
}

proc edges::nearest {frequencies target} {
    set best ""
    dict for {side frequency} $frequencies {
        if {$best eq "" || abs($frequency - $target) < abs([dict get $frequencies $best] - $target)} {
            set best $side
        }
    }
    return $best
}

# Modulus of each output period from the select pins at its opening edge.
proc edges::moduli {edges select0 select1} {
    lassign $select0 times0 values0
    lassign $select1 times1 values1
    set result {}
    foreach time $edges {
        set code [expr {([value_at $times0 $values0 $time] > 0) + 2 * ([value_at $times1 $values1 $time] > 0)}]
        if {$code == 3} { error "both select pins high at [format %.4g $time] s" }
        lappend result [lindex {16 20 24} $code]
    }
    return $result
}

# Counts of one run at each modulus, after its start-up period. Returns
# whether every period held its modulus, and the mean count at each ratio.
proc edges::run_counts {base ratios} {
    set inputs  [table_crossings ${base}_in.dat]
    set outputs [table_crossings ${base}_div.dat]
    set counts [count_between $inputs $outputs]
    set expected [moduli [lrange $outputs 0 end-1] [read_table ${base}_m0.dat] [read_table ${base}_m1.dat]]
    set ok 1
    set means {}
    foreach ratio $ratios {
        set held {}
        foreach count [lrange $counts 1 end] modulus [lrange $expected 1 end] {
            if {$modulus == $ratio} { lappend held $count }
        }
        if {[llength $held] < 2} {
            error "[llength $held] periods at N = $ratio in the [file tail $base] run, at least 2 needed"
        }
        foreach count $held {
            if {$count != $ratio} { set ok 0 }
        }
        lappend means $ratio [mean $held]
    }
    return [list $ok $means]
}

# Latency of the last period, duty at each ratio and power over the first
# whole period at N = 24
proc edges::chain {base ratios} {
    set stages {}
    foreach stage {in d1 d2 ck} {
        lappend stages [table_crossings ${base}_$stage.dat]
    }
    set rises [table_crossings ${base}_div.dat]
    set falls [table_crossings ${base}_div.dat 0.0 falling]
    set delays {}
    foreach time [lrange $rises 1 end] {
        lappend delays [expr {$time - [launch_time $stages $time]}]
    }
    set expected [moduli [lrange $rises 0 end-1] [read_table ${base}_m0.dat] [read_table ${base}_m1.dat]]
    set duties [duty $rises $falls]
    set figures {}
    foreach ratio $ratios {
        set kept {}
        foreach value $duties modulus [lrange $expected 1 end] {
            if {$modulus == $ratio} { lappend kept $value }
        }
        lappend figures div_duty_n$ratio [mean $kept]
    }

    set first [lsearch $expected 24]
    if {$first < 0 || $first + 1 >= [llength $rises]} { error "no whole output period at N = 24" }
    set start [lindex $rises $first]
    set stop  [lindex $rises [expr {$first + 1}]]
    foreach {name table} {div_div2_power_mw div2_power div_count_power_mw count_power} {
        lassign [read_table ${base}_$table.dat] times values
        lappend figures $name [expr {[average $times $values $start $stop] * 1e3}]
    }
    # The level converter's self-bias settles over the first periods, by 7 ps
    # at tt (divider bench in the loop mode run to 100 ns, schematic), so the
    # model takes the last period's delay and the start-up excess is printed.
    lappend figures div_delay_ps [expr {[lindex $delays end] * 1e12}]
    lappend figures div_delay_start_ps [expr {([worst $delays] - [lindex $delays end]) * 1e12}]
    lappend figures div_delay_f_ghz [expr {[frequency [lindex $stages 0]] / 1e9}]
    return $figures
}

proc edges::divider {dir} {
    set ratios {16 20 24}
    set ok 1
    set figures {}
    set frequencies [dict create]
    foreach side {high low} {
        set base [file join $dir $side]
        lassign [run_counts $base $ratios] held means
        set ok [expr {$ok && $held}]
        foreach {ratio value} $means {
            lappend figures div_ratio_${side}_n$ratio $value
        }
        dict set frequencies $side [frequency [table_crossings ${base}_in.dat]]
    }

    # latency, duty and power from the run nearest the 3.0 GHz band
    set side [nearest $frequencies 3e9]
    return [list div_ok $ok {*}$figures {*}[chain [file join $dir $side] $ratios]]
}

# The loop bench drives the chain at its own frequency and N = 24 alone.
proc edges::loop_divider {dir} {
    set base [file join $dir loop]
    lassign [run_counts $base 24] ok means
    return [list div_ok $ok div_ratio_loop_n24 [dict get $means 24] {*}[chain $base 24]]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
proc edges::main {arguments} {
    lassign $arguments command dir
    if {$command ni {divider loop_divider} || [llength $arguments] > 2} {
        error "usage: edges.tcl divider|loop_divider ?DIR?"
    }
    if {$dir eq ""} { set dir . }
    foreach {name value} [$command $dir] {
        if {[string is integer -strict $value]} {
            puts "$name = $value"
        } else {
            puts [format "%s = %.4f" $name $value]
        }
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {edges::main $::argv} message]} {
        puts stderr "edges.tcl: $message"
        exit 1
    }
}
