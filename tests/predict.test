# ------------------------------------------------------------------------------
# predict.test   trip points per corner, extremes, design entries
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import -force ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {design divider equations extract limits predict} {
    source [file join $root tool lib $library.tcl]
}
set scratch [file join $root build tests predict]
file mkdir $scratch
set design [atalaia::design::read [file join $root designs onoff_monitor design.tcl]]
set rows [dict get [atalaia::extract::read_table [file join $root models sg13g2_hv.tcl] {extraction 8}] extraction]
set limits [atalaia::limits::read [file join $root signoff onoff_monitor.limits.toml]]

proc monitor_of {text} {
    set path [makeFile "kit ihp-sg13g2\ncorners tt\ntemperatures 27\n$text" monitor_design.tcl $::scratch]
    set result [atalaia::design::read $path]
    removeFile monitor_design.tcl $::scratch
    return $result
}

set good {monitor vref 1.2 k 0.5833 B 15 tail_current 40e-9 pair {sg13_hv_nmos 20 1} tail {sg13_hv_nmos 10 1} mirror {sg13_hv_pmos 1 5}}

# ------------------------------------------------------------------------------
# Design entries
# ------------------------------------------------------------------------------

test predict-design-1 {the hand design reads} -body {
    dict get [monitor_of $good] monitor B
} -result 15

test predict-design-2 {a negative tail current fails} -body {
    monitor_of [string map {40e-9 -40e-9} $good]
} -returnCodes error -match glob -result {*tail_current must be a positive current in A, not '-40e-9'}

test predict-design-3 {B just below 1 fails} -body {
    monitor_of [string map {"B 15" "B 0.99"} $good]
} -returnCodes error -match glob -result {*B must be 1 or more, not '0.99'}

test predict-design-4 {an unknown device fails} -body {
    monitor_of [string map [list "pair \{sg13_hv_nmos" "pair \{nokit_nmos"] $good]
} -returnCodes error -match glob -result {*unknown device nokit_nmos*}

test predict-design-5 {a garbled k fails} -body {
    monitor_of [string map {"k 0.5833" "k 0.58x"} $good]
} -returnCodes error -match glob -result {*k must lie between 0 and 1, not '0.58x'}

test predict-design-6 {a missing entry fails} -body {
    monitor_of [string map {"vref 1.2 " ""} $good]
} -returnCodes error -match glob -result {*monitor: no vref}

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

test predict-corners-1 {every locked corner is predicted} -body {
    lmap row [atalaia::predict::corners [dict get $design monitor] $rows [dict get $limits corners]] {
        lindex $row 0
    }
} -result {tt tt_m20 tt_85 ss_m20 ss_85 ff_m20 ff_85 sf_m20 sf_85 fs_m20 fs_85}

test predict-corners-2 {dV_trp+ at tt within 3 % of n phi_t ln B, by hand} -body {
    set row [lindex [atalaia::predict::corners [dict get $design monitor] $rows [dict get $limits corners]] 0]
    set model [atalaia::predict::lookup $rows sg13_hv_nmos tt 27 1]
    set hand [expr {[dict get $model n] * [atalaia::equations::phi_t 27] * log(15)}]
    expr {abs([lindex $row 4] / $hand - 1.0) < 0.03}
} -result 1

test predict-corners-3 {hysteresis rises from -20 C to 85 C at every process} -body {
    set result [atalaia::predict::corners [dict get $design monitor] $rows [dict get $limits corners]]
    set by_name [dict create]
    foreach row $result {
        dict set by_name [lindex $row 0] [lindex $row 3]
    }
    lmap process {tt ss ff sf fs} {
        expr {[dict get $by_name ${process}_85] > [dict get $by_name ${process}_m20]}
    }
} -result {1 1 1 1 1}

test predict-corners-4 {a length not in the table fails} -body {
    atalaia::predict::lookup $rows sg13_hv_nmos tt 27 3
} -returnCodes error -result {no extracted row for sg13_hv_nmos tt at 27 C and L = 3 um}

test predict-corners-5 {a PMOS pair is checked at V_off less 50 mV} -body {
    set monitor [dict get [monitor_of [string map [list "pair \{sg13_hv_nmos" "pair \{sg13_hv_pmos" "tail \{sg13_hv_nmos" "tail \{sg13_hv_pmos"] $good]] monitor]
    set row [lindex [atalaia::predict::corners $monitor $rows [dict create tt {process tt temp 27 vdd 3.3}]] 0]
    lassign $row name v_on v_off hysteresis up down margin
    set pair [atalaia::predict::lookup $rows sg13_hv_pmos tt 27 1]
    set phi [atalaia::equations::phi_t 27]
    set i_s [expr {[dict get $pair i_sq] * 20}]
    set expected [atalaia::equations::headroom_pmos [expr {$v_off - 0.05}] 1.2 [dict get $pair vt0] \
        [dict get $pair n] $phi [expr {15 * 40e-9 / 16 / $i_s}] [expr {40e-9 / ([dict get $pair i_sq] * 10)}]]
    expr {abs($margin - $expected) < 1e-12}
} -result 1

# ------------------------------------------------------------------------------
# Extremes, unequal values in both orders
# ------------------------------------------------------------------------------

test predict-extreme-1 {least, rows in both orders} -body {
    set rows_in {{a 2.3} {b 2.1} {c 2.2}}
    list [atalaia::predict::extreme $rows_in 1 least] [atalaia::predict::extreme [lreverse $rows_in] 1 least]
} -result {{b 2.1} {b 2.1}}

test predict-extreme-2 {greatest, rows in both orders} -body {
    set rows_in {{a 2.3} {b 2.1} {c 2.2}}
    list [atalaia::predict::extreme $rows_in 1 greatest] [atalaia::predict::extreme [lreverse $rows_in] 1 greatest]
} -result {{a 2.3} {a 2.3}}

test predict-extreme-3 {a garbled value fails} -body {
    atalaia::predict::extreme {{a 2.3} {b x}} 1 least
} -returnCodes error -result {extreme: 'x' in row b is not a number}

test predict-extreme-4 {a missing limits file fails} -body {
    atalaia::limits::read [file join $scratch no_limits.toml]
} -returnCodes error -match glob -result {limits file * not found}

test predict-extreme-5 {a garbled limits file fails} -setup {
    set path [makeFile "\[\[corner\]\]\nname = \n" garbled_limits.toml $scratch]
} -body {
    atalaia::limits::read $path
} -cleanup {
    removeFile garbled_limits.toml $scratch
} -returnCodes error -match glob -result {limits file * does not read: *}
