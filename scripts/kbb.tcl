# ==============================================================================
# kbb.tcl                      Bang-bang gain from the timing-error spread
# ==============================================================================
source [file join [file dirname [info script]] timing.tcl]

set usage "kbb.tcl --ref FILE --div FILE --seeded PS --tdc PS ?--settled CYCLES?"
set options [timing::options $argv {--ref --div --seeded --tdc --settled} {--ref --div --seeded --tdc} $usage]
if {![dict exists $options --settled]} { dict set options --settled 10 }
set settled [timing::integer $options --settled 2]
set seeded  [timing::number $options --seeded 0.0]
set tdc     [timing::number $options --tdc 0.0]

set ref_edges [timing::read_times [dict get $options --ref]]
set div_edges [timing::read_times [dict get $options --div]]
if {[llength $ref_edges] < $settled} {
    timing::fail "[llength $ref_edges] reference edges, $settled settled cycles needed"
}

# ------------------------------------------------------------------------------
# Parts of sigma
# ------------------------------------------------------------------------------
# The settled cycles hold the seeded noise as well as the limit cycle, so the
# seeded part is taken out of their spread in quadrature. A spread below the
# seeded part leaves no deterministic part.
set errors [timing::errors [lrange $ref_edges end-[expr {$settled - 1}] end] $div_edges]
set measured [expr {[timing::spread $errors] * 1e12}]
set deterministic [expr {sqrt(max(0.0, $measured ** 2 - $seeded ** 2))}]
set sigma [expr {sqrt($seeded ** 2 + $tdc ** 2 + $deterministic ** 2)}]
# Below 0.01 ps no noise and no limit cycle reached the TDC, and Kbb would
# only reflect the rounding of the edge tables.
if {$sigma < 0.01} { timing::fail "sigma is zero, so Kbb is not defined" }
set kbb [expr {sqrt(2.0 / acos(-1.0)) / $sigma}]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
puts [format "kbb_per_ps = %.4f"           $kbb]
puts [format "kbb_sigma_ps = %.3f"         $sigma]
puts [format "kbb_seeded_ps = %.3f"        $seeded]
puts [format "kbb_tdc_ps = %.3f"           $tdc]
puts [format "kbb_deterministic_ps = %.3f" $deterministic]
puts [format "kbb_settled_spread_ps = %.3f" $measured]
