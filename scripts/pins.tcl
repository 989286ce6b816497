# ==============================================================================
# pins.tcl                     Logic inputs against the top netlist's pins
# ==============================================================================
namespace eval pins {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # register interface and reset, not driven by an analog block
    variable register_inputs {rst_n reg_write reg_address reg_write_data}

    variable kit_cell sg13g2_*
}

proc pins::read_text {path} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# Module ports
# ------------------------------------------------------------------------------
# Skips any package import and parameter list between the module name and the
# port list, then reads the port list one line at a time.
proc pins::read_inputs {path module} {
    set text [read_text $path]
    regsub -all {//[^\n]*} $text {} text

    set name [regsub -all {[^A-Za-z0-9_]} $module {\\&}]
    if {![regexp -indices "\\mmodule\\s+$name\\M" $text match]} {
        error "$path holds no module $module"
    }
    set at [expr {[lindex $match 1] + 1}]
    set start -1
    while {$start < 0} {
        set rest [string range $text $at end]
        if {[regexp -indices {^\s*import\s[^;]*;} $rest skip]} {
            incr at [expr {[lindex $skip 1] + 1}]
        } elseif {[regexp -indices {^\s*#\s*\(} $rest skip]} {
            set at [close_paren $text [expr {$at + [lindex $skip 1]}] $path $module]
            incr at
        } elseif {[regexp -indices {^\s*\(} $rest skip]} {
            set start [expr {$at + [lindex $skip 1]}]
        } else {
            error "$path: module $module has no port list"
        }
    }
    set end [close_paren $text $start $path $module]

    # line numbers of the port list
    set first [expr {[regexp -all {\n} [string range $text 0 $start]] + 1}]
    set declaration {^(input|output|inout)\s+((?:[A-Za-z_][\w:]*\s*|\[[^\]]*\]\s*)*?)([A-Za-z_]\w*(?:\s*,\s*[A-Za-z_]\w*)*)\s*,?$}
    set inputs {}
    set number $first
    foreach line [split [string range $text [expr {$start + 1}] [expr {$end - 1}]] \n] {
        set line [string trim $line]
        if {$line ne ""} {
            if {![regexp $declaration $line -> direction type names]} {
                error "$path line $number: cannot read port line '$line'"
            }
            if {$direction eq "input"} {
                lappend inputs {*}[regexp -all -inline {[A-Za-z_]\w*} $names]
            }
        }
        incr number
    }
    if {![llength $inputs]} { error "$path: module $module has no input ports" }
    return $inputs
}

# Index of the parenthesis that closes the one at open.
proc pins::close_paren {text open path module} {
    set depth 0
    set length [string length $text]
    for {set i $open} {$i < $length} {incr i} {
        switch -- [string index $text $i] {
            ( { incr depth }
            ) { if {[incr depth -1] == 0} { return $i } }
        }
    }
    error "$path: module $module has an unclosed parenthesis"
}

# ------------------------------------------------------------------------------
# Subcircuit pins and instances
# ------------------------------------------------------------------------------
# Returns a dict with the pins and, for each X instance, its name, nodes and
# cell. SPICE is case-insensitive, so every name is compared in lower case.
proc pins::read_subckt {path subckt} {
    set text [read_text $path]

    # logical lines without comments
    set lines {}
    foreach line [split $text \n] {
        set line [string trim [regsub {\$.*} $line {}]]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} { error "$path: continuation line before any statement" }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set wanted [string tolower $subckt]
    set pins {}
    set instances {}
    set depth 0
    set found 0
    set closed 0
    foreach line $lines {
        regsub -all {\s*=\s*} $line {=} line
        set tokens [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $tokens 0]]
        if {!$found} {
            if {$keyword eq ".subckt" && [string tolower [lindex $tokens 1]] eq $wanted} {
                set found 1
                set depth 1
                foreach token [lrange $tokens 2 end] {
                    if {[string tolower $token] eq "params:"} break
                    if {[string first = $token] < 0} { lappend pins [string tolower $token] }
                }
            }
            continue
        }

        # nested definitions belong to their own subcircuit
        if {$keyword eq ".subckt"} { incr depth; continue }
        if {$keyword eq ".ends"} {
            if {[incr depth -1] == 0} { set closed 1; break }
            continue
        }
        if {$depth == 1 && [string match x* $keyword]} {
            set fields [lsearch -all -inline -not $tokens *=*]
            if {[llength $fields] < 3} { error "$path: cannot read instance '$line'" }
            lappend instances [list [lindex $fields 0] \
                [string tolower [lrange $fields 1 end-1]] [string tolower [lindex $fields end]]]
        }
    }
    if {!$found} { error "$path holds no subckt $subckt" }
    if {!$closed} { error "$path: subckt $subckt has no .ends" }
    if {![llength $pins]} { error "$path: subckt $subckt has no pins" }
    return [dict create pins $pins instances $instances]
}

# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------
# Returns the report lines and the count of failing inputs.
proc pins::check {inputs subckt} {
    variable register_inputs
    variable kit_cell
    set report {}
    set missing 0
    foreach input $inputs {
        if {$input in $register_inputs} { continue }
        set node [string tolower $input]
        if {$node ni [dict get $subckt pins]} {
            lappend report "pin $input missing"
            incr missing
            continue
        }
        set driver ""
        foreach instance [dict get $subckt instances] {
            lassign $instance name nodes cell
            if {[lindex $nodes 0] eq $node && [string match $kit_cell $cell]} {
                set driver "$name $cell"
                break
            }
        }
        if {$driver eq ""} {
            lappend report "pin $input not driven by a kit cell"
            incr missing
        } else {
            lappend report "pin $input ok ($driver)"
        }
    }
    return [list $report $missing]
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
proc pins::main {arguments} {
    variable root
    set options [dict create \
        --rtl     [file join $root rtl maglock_logic.sv] \
        --module  maglock_logic \
        --netlist [file join $root spice maglock.sp] \
        --subckt  maglock]
    if {[llength $arguments] % 2} { error "usage: pins.tcl ?--rtl FILE? ?--module NAME? ?--netlist FILE? ?--subckt NAME?" }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} { error "unknown option $key" }
        dict set options $key $value
    }

    set inputs [read_inputs [dict get $options --rtl] [dict get $options --module]]
    set subckt [read_subckt [dict get $options --netlist] [dict get $options --subckt]]
    lassign [check $inputs $subckt] report missing
    foreach line $report { puts $line }
    puts "pins_missing = $missing"
    return $missing
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {pins::main $::argv} missing]} {
        puts stderr "error: $missing"
        exit 1
    }
    exit [expr {$missing > 0}]
}
