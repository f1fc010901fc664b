# ------------------------------------------------------------------------------
# divider_deck.test   divider probe decks, runs and worst-of table
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import -force ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {spice ngspice limits divider divider_deck} {
    source [file join $root tool lib $library.tcl]
}
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set cases [file join $root tests cases]
set ladder [file join $cases divider_ladder.spice]
set monitor [file join $root designs onoff_monitor onoff_monitor.spice]
set scratch [file join $root build divider_deck tests]
file mkdir $scratch
set corners [dict get [atalaia::limits::read [file join $root signoff onoff_monitor.limits.toml]] corners]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc settings {args} {
    dict merge [atalaia::divider_deck::options "" 2.2 1.9 0 ""] $args
}

proc lines_matching {text pattern} {
    lsearch -all -inline -glob [split $text \n] $pattern
}

proc close_to {measured reference tolerance} {
    expr {abs($measured / $reference - 1.0) <= $tolerance}
}

# ------------------------------------------------------------------------------
# Stack count
# ------------------------------------------------------------------------------

test divider_deck-count-1 {the ladder is tapped 2 of 5 elements up} -body {
    atalaia::divider_deck::stack_count [dict get [atalaia::divider_deck::probe $ladder] subckt]
} -result {2 5}

test divider_deck-count-2 {the monitor's diode stack is tapped 3 of 7 up} -body {
    atalaia::divider_deck::stack_count [dict get [atalaia::divider_deck::probe $monitor] subckt]
} -result {3 7}

test divider_deck-count-3 {the bias diode on IB is a dead end and not counted} -body {
    atalaia::divider_deck::stack_count [dict get [atalaia::divider_deck::probe \
        [file join $cases divider_bias.spice]] subckt]
} -result {1 3}

test divider_deck-count-4 {an element of an unknown model breaks the chain} -body {
    atalaia::divider_deck::stack_count [dict get [atalaia::divider_deck::probe \
        [file join $cases divider_unknown_model.spice]] subckt]
} -returnCodes error -result {the divider's elements do not run as one chain from VSS to VDC (at net VCRESC); give -k}

# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

test divider_deck-deck-1 {a shunt lands on every inner net and on the tap} -body {
    set deck [atalaia::divider_deck::deck [atalaia::divider_deck::probe $ladder] \
        [settings k 0.4 shunt 0.5e-12] [dict get $corners tt] fast]
    lines_matching $deck CSHUNT*
} -result {{CSHUNT1 xdiv.e1 VSS 5e-13} {CSHUNT2 xdiv.e3 VSS 5e-13} {CSHUNT3 xdiv.e4 VSS 5e-13} {CSHUNT4 VCRESC VSS 5e-13}}

test divider_deck-deck-2 {no shunt, no shunt capacitor} -body {
    set deck [atalaia::divider_deck::deck [atalaia::divider_deck::probe $ladder] \
        [settings k 0.4] [dict get $corners tt] ramp]
    lines_matching $deck CSHUNT*
} -result {}

test divider_deck-deck-3 {the monitor's deck carries the corner and both cells} -body {
    set deck [atalaia::divider_deck::deck [atalaia::divider_deck::probe $monitor] \
        [settings k [expr {3.0 / 7}]] [dict get $corners ss_m20] ramp]
    set lines [split $deck \n]
    list [lrange $lines 0 5] [lindex $lines 6] [lines_matching $deck XDIV*] [lines_matching $deck BTAP*]
} -result [list [list {* divider probe: ramp run} {.lib cornerMOShv.lib mos_ss} {.lib cornerCAP.lib cap_bcs} \
    {.lib cornerRES.lib res_bcs} {.temp -20} {.options reltol=1e-4}] ".include $monitor" \
    {{XDIV VDC VSS VCRESC divider} {XDIVC VDC VSS VCRESC divider_cap}} \
    {{BTAP TAP_ERROR 0 V = V(VCRESC) - 0.4285714286 * V(VDC)}}]

test divider_deck-deck-4 {the ramp run takes its DC point at 3.3 V and measures at von and voff} -body {
    set deck [atalaia::divider_deck::deck [atalaia::divider_deck::probe $ladder] \
        [settings k 0.4 von 2.3 voff 1.8] [dict get $corners tt] ramp]
    concat [lines_matching $deck VRAIL*] [lines_matching $deck meas*]
} -result [list {VRAIL VDC VSS dc 3.3 pwl(0 0 0.0033 3.3 0.0066 0)} \
    {meas tran e_rise find v(tap_error) when v(vdc)=2.3 rise=1} \
    {meas tran e_fall find v(tap_error) when v(vdc)=1.8 fall=1}]

test divider_deck-deck-5 {the fast run starts 0.3 V above von and falls at 50 mV/us} -body {
    set deck [atalaia::divider_deck::deck [atalaia::divider_deck::probe $ladder] \
        [settings k 0.4 von 2.3 voff 1.8] [dict get $corners tt] fast]
    concat [lines_matching $deck VRAIL*] [lines_matching $deck meas*]
} -result [list {VRAIL VDC VSS dc 2.6 pwl(0 2.6 5.2e-05 0)} \
    {meas tran e_fast find v(tap_error) when v(vdc)=1.8 fall=1}]

test divider_deck-deck-6 {a bias port gets the ideal sink, and divider_cap its own port order} -body {
    set deck [atalaia::divider_deck::deck [atalaia::divider_deck::probe [file join $cases divider_bias.spice]] \
        [settings k [expr {1.0 / 3}] ibias 1e-7] [dict get $corners tt] fast]
    concat [lines_matching $deck XDIV*] [lines_matching $deck IBIAS*]
} -result {{XDIV VDC VSS VCRESC IB divider} {XDIVC VSS VCRESC VDC divider_cap} {IBIAS IB VSS dc 1e-07}}

test divider_deck-deck-7 {a bias port without -ibias fails} -body {
    atalaia::divider_deck::deck [atalaia::divider_deck::probe [file join $cases divider_bias.spice]] \
        [settings k 0.5] [dict get $corners tt] fast
} -returnCodes error -result {the divider has a bias port IB; give -ibias}

test divider_deck-deck-8 {-ibias on a divider without a bias port fails} -body {
    atalaia::divider_deck::deck [atalaia::divider_deck::probe $ladder] \
        [settings k 0.4 ibias 1e-7] [dict get $corners tt] fast
} -returnCodes error -result {-ibias given but the divider has no bias port IB}

test divider_deck-wiring-1 {measured wiring lands on the rails, the tap and the inner nets} -body {
    atalaia::divider_deck::wiring_lines [atalaia::divider_deck::probe $monitor] \
        {{0 3 28e-15} {3 7 16e-15} {1 4 1.25e-15}}
} -result {{CWIRE1 VSS VCRESC 2.8e-14} {CWIRE2 VCRESC VDC 1.6e-14} {CWIRE3 xdiv.e1 xdiv.e4 1.25e-15}}

test divider_deck-wiring-2 {wiring on a node whose net is not named E<j> fails} -body {
    atalaia::divider_deck::wiring_lines [atalaia::divider_deck::probe [file join $cases divider_renamed.spice]] \
        {{0 1 1e-15}}
} -returnCodes error -result {wiring node 1 has no net E1 in the divider}

test divider_deck-wiring-3 {garbled wiring fails} -body {
    atalaia::divider_deck::wiring_lines [atalaia::divider_deck::probe $monitor] {{0 3 1e-15x}}
} -returnCodes error -result {divider parasitic '0 3 1e-15x': '1e-15x' is not a capacitance}

test divider_deck-wiring-4 {the deck carries the wiring after the shunts} -body {
    set deck [atalaia::divider_deck::deck [atalaia::divider_deck::probe $monitor] \
        [dict merge [settings k [expr {3.0 / 7}]] {wiring {{0 3 28e-15}}}] [dict get $corners tt] fast]
    lines_matching $deck CWIRE*
} -result {{CWIRE1 VSS VCRESC 2.8e-14}}

# ------------------------------------------------------------------------------
# Capacitive ladder in ngspice
# ------------------------------------------------------------------------------
# k = 2/5 = 0.4 from the resistors. Capacitors C1 = C2 = 2 pF below the tap,
# C3 = C4 = C5 = 1 pF above it, a shunt S to VSS on E1, the tap, E3 and E4.
# Nodal equations for a 1 V rail step, from E1 up:
#   S = 0       E1 = 0.5 t, E3 = 2 t, E4 = 3 t, 4 t = 1,    k_C = 0.25
#   S = 0.5 pF  E1 = 0.4444 t, E3 = 2.6111 t, E4 = 5.5278 t,
#               11.2083 t = 1,                              k_C = 24/269 = 0.089219
# The tap follows the capacitors from its DC point at V_start = 2.5 V, so at
# V_off = 1.9 V the error V(VCRESC) - k V(VDC) is (k_C - k)(V_off - V_start):
#   S = 0       (0.25 - 0.4)(-0.6)     = +90.000 mV
#   S = 0.5 pF  (0.089219 - 0.4)(-0.6) = +186.468 mV
# Its sign is that of a tap left above its share by a falling rail. The
# resistors recover some 0.1 % of it in the 12 us of the fall. The DC rail
# current at 3.3 V is 3.3 V / 50 GOhm = 66 pA.

test divider_deck-ladder-1 {bare inner nets: e_fast from k_C = 0.25, rail current 66 pA} -body {
    set figures [atalaia::divider_deck::run ihp-sg13g2 [atalaia::divider_deck::probe $ladder] \
        [settings k 0.4] $corners tt [file join $scratch bare]]
    set values [dict get $figures tt]
    list [close_to [dict get $values e_fast] 0.090 0.02] [close_to [dict get $values i_rail_3v3] 66e-12 0.01]
} -result {1 1}

test divider_deck-ladder-2 {0.5 pF on each inner net and the tap: e_fast from k_C = 24/269} -body {
    set figures [atalaia::divider_deck::run ihp-sg13g2 [atalaia::divider_deck::probe $ladder] \
        [settings k 0.4 shunt 0.5e-12] $corners tt [file join $scratch shunt]]
    close_to [dict get $figures tt e_fast] 0.186468 0.02
} -result 1

test divider_deck-ladder-3 {a failed ngspice run fails the command} -body {
    set status [catch {exec tclsh [file join $root tool atalaia] divider \
        [file join $cases divider_unknown_model.spice] -corners tt -k 0.333333 \
        -work [file join $scratch unknown]} message]
    list $status [string match "atalaia: 2 of 2 ngspice runs failed;*unknown subckt*" $message]
} -result {1 1}

# ------------------------------------------------------------------------------
# Worst of the corners
# ------------------------------------------------------------------------------

test divider_deck-worst-1 {the larger error wins in either order} -body {
    list [atalaia::divider_deck::worst {tt_85 {e_rise 0.002} ss_85 {e_rise 0.005}} e_rise] \
         [atalaia::divider_deck::worst {ss_85 {e_rise 0.005} tt_85 {e_rise 0.002}} e_rise]
} -result {{ss_85 0.005} {ss_85 0.005}}

test divider_deck-worst-2 {the magnitude counts, not the sign, just past an equal one} -body {
    list [atalaia::divider_deck::worst {ff_85 {e_fast 0.001} ss_m20 {e_fast -0.0010001}} e_fast] \
         [atalaia::divider_deck::worst {ss_m20 {e_fast -0.0010001} ff_85 {e_fast 0.001}} e_fast]
} -result {{ss_m20 -0.0010001} {ss_m20 -0.0010001}}

test divider_deck-worst-3 {a tie goes to the first corner} -body {
    list [atalaia::divider_deck::worst {tt_85 {e_fall -0.003} fs_85 {e_fall 0.003}} e_fall] \
         [atalaia::divider_deck::worst {fs_85 {e_fall 0.003} tt_85 {e_fall -0.003}} e_fall]
} -result {{tt_85 -0.003} {fs_85 0.003}}

test divider_deck-worst-4 {a corner without the figure fails} -body {
    atalaia::divider_deck::worst {tt_85 {e_fall -0.003} fs_85 {e_rise 0.003}} e_fall
} -returnCodes error -result {corner fs_85 has no e_fall}

test divider_deck-table-1 {the table's worst rows do not depend on the corner order} -body {
    set first {e_rise 0.0025 e_fall -0.0012 e_fast -0.0029 i_rail_3v3 2.2e-8}
    set second {e_rise 0.0109 e_fall 0.0068 e_fast -0.0028 i_rail_3v3 5.8e-8}
    set one [lrange [split [atalaia::divider_deck::table [list tt_85 $first ss_m20 $second]] \n] end-1 end]
    set two [lrange [split [atalaia::divider_deck::table [list ss_m20 $second tt_85 $first]] \n] end-1 end]
    list [expr {$one eq $two}] [lindex $one 0] [regexp -all -inline {\S+} [lindex $one 1]]
} -result {1 {worst         10.900       6.800      -2.900          58.00} {at ss_m20 ss_m20 tt_85 ss_m20}}

# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

test divider_deck-fail-1 {a netlist without the divider fails} -body {
    atalaia::divider_deck::probe [file join $cases divider_missing.spice]
} -returnCodes error -result "subcircuit divider not found in [file join $cases divider_missing.spice]"

test divider_deck-fail-2 {a garbled element line fails with its line} -body {
    atalaia::divider_deck::probe [file join $cases divider_garbled.spice]
} -returnCodes error -result "[file join $cases divider_garbled.spice]:8: garbled number '1u0' in parameter l of XE2"

test divider_deck-fail-3 {a missing tap port fails} -body {
    atalaia::divider_deck::probe [file join $cases divider_no_tap.spice]
} -returnCodes error -result "subcircuit divider in [file join $cases divider_no_tap.spice] has no port VCRESC"

test divider_deck-fail-4 {an unreadable netlist fails} -body {
    atalaia::divider_deck::probe [file join $cases divider_absent.spice]
} -returnCodes error -result "netlist [file join $cases divider_absent.spice] not found"

test divider_deck-fail-5 {a garbled shunt fails} -body {
    atalaia::divider_deck::options "" 2.2 1.9 10fx ""
} -returnCodes error -result {-shunt: garbled number '10fx'}

test divider_deck-fail-6 {a garbled k fails} -body {
    atalaia::divider_deck::options 0.4.1 2.2 1.9 0 ""
} -returnCodes error -result {-k: garbled number '0.4.1'}

test divider_deck-fail-7 {a negative shunt fails} -body {
    atalaia::divider_deck::options "" 2.2 1.9 -1f ""
} -returnCodes error -result {-shunt must not be negative, not -1f}

test divider_deck-fail-8 {k at 1 is no tap} -body {
    atalaia::divider_deck::options 1 2.2 1.9 0 ""
} -returnCodes error -result {-k must lie between 0 and 1, not 1}

test divider_deck-fail-9 {voff at the fast fall's start fails} -body {
    atalaia::divider_deck::options "" 2.2 2.5 0 ""
} -returnCodes error -result {-voff 2.5 must lie below the fast fall's start, von + 0.3 V}

test divider_deck-fail-10 {the command exits non-zero on a garbled option before any run} -body {
    set status [catch {exec tclsh [file join $root tool atalaia] divider $ladder -shunt abc \
        -work [file join $scratch garbled]} message]
    list $status [lindex [split $message \n] 0] [file exists [file join $scratch garbled]]
} -result {1 {atalaia: -shunt: garbled number 'abc'} 0}

test divider_deck-fail-11 {an unknown corner fails} -body {
    atalaia::divider_deck::run ihp-sg13g2 [atalaia::divider_deck::probe $ladder] \
        [settings k 0.4] $corners {tt tt_100} [file join $scratch corner]
} -returnCodes error -result {no corner tt_100 in the limits file}


# ------------------------------------------------------------------------------
# Lag model against the deck
# ------------------------------------------------------------------------------
# The solver's tap error for inner shunts off their design value, against the
# deck on the committed monitor at tt_85, with every inner shunt and the tap
# raised from the design's value by 7.5 fF. The model counts the shunts'
# charge drawn through the tap and the diodes' pull, so it is taken at a hot
# corner, where the diodes carry the tap.

foreach library {design equations extract predict divider} {
    source [file join $root tool lib $library.tcl]
}

proc model_against_deck {corner process celsius raise} {
    global root monitor corners scratch
    set solver [dict get [atalaia::design::read [file join $root designs onoff_monitor design.tcl]] solver]
    set shunt [dict get $solver inner_shunt]
    set probe [atalaia::divider_deck::probe $monitor]
    set base [atalaia::divider_deck::run ihp-sg13g2 $probe [settings k [expr {3.0 / 7}] shunt $shunt] \
        $corners $corner [file join $scratch model_base_$corner]]
    set raised [atalaia::divider_deck::run ihp-sg13g2 $probe [settings k [expr {3.0 / 7}] \
        shunt [expr {$shunt + $raise}]] $corners $corner [file join $scratch model_raised_$corner]]

    set rows [dict get [atalaia::extract::read_table [file join $root models sg13g2_hv.tcl] {extraction 8}] extraction]
    lassign [dict get $solver element] model width length
    set row [atalaia::predict::lookup $rows $model $process $celsius $length]
    set device [dict create i_s [expr {[dict get $row i_sq] * $width / $length}] n [dict get $row n] vt0 [dict get $row vt0]]
    set channel [open [file join $root designs onoff_monitor sizing.tcl]]
    regexp {tap_c_vdc\s+(\S+)} [read $channel] -> c_vdc
    close $channel
    set c_total [expr {$c_vdc * 7.0 / 3}]

    set results {}
    foreach figure {e_rise e_fall e_fast} ramp {{0 2.2 1e3} {3.3 1.9 -1e3} {2.5 1.9 -5e4}} {
        lassign $ramp start end slope
        set deck [expr {[dict get $raised $corner $figure] - [dict get $base $corner $figure]}]
        set model [atalaia::divider::tap_ramp_error $device 3 7 $c_total $raise $start $end $slope $celsius]
        lappend results [expr {$deck * $model > 0 && abs($model / $deck - 1.0) <= 0.35}]
    }
    return $results
}

test divider_deck-model-1 {the model's lag for 7.5 fF more at each node is within 35 % of the deck's at tt_85, same sign} -body {
    model_against_deck tt_85 tt 85 7.5e-15
} -result {1 1 1}

# At -20 C the elements carry too little to pull the inner nodes, so a
# shunt's charge no longer passes through the tap as the model draws it.
test divider_deck-model-2 {the model's lag for 10 fF more at each node is within 35 % of the deck's at ss_m20, same sign} -body {
    model_against_deck ss_m20 ss -20 10e-15
} -result {1 1 1}
