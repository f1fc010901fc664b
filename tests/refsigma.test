# ------------------------------------------------------------------------------
# refsigma.test   sigma of VREF: sensitivities, unit scales, Monte Carlo
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import -force ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {spice ngspice design divider refsigma netlist} {
    source [file join $root tool lib $library.tcl]
}
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set cases [file join $root tests cases]
set scratch [file join $root build tests refsigma]
file mkdir $scratch
set instance "XREF VDC 0 VREF VBN VBP KICK VBT reference"
set tt [dict create process tt cap typ res typ temp 27]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Two devices: an NMOS of 2 um by 2 um and a PMOS of 1 um by 4 um.
set pair_devices [list \
    [dict create name XA model sg13_hv_nmos area 4.0 w 2e-6 l 2e-6] \
    [dict create name XB model sg13_hv_pmos area 4.0 w 1e-6 l 4e-6]]
set kit_values [dict create \
    sg13_hv_nmos [dict create delvto 0.007 factuo 0.005 dw 3e-9 dl 3e-9] \
    sg13_hv_pmos [dict create delvto 0.0045 factuo 0.004 dw 3e-9 dl 3e-9]]

# Figures for slopes S_VT and S_beta of each device about 0.8 V, with steps
# of 2 mV and 1 %.
proc figures_for {slopes {settled 0.8}} {
    set figures [dict create settled $settled nominal 0.8]
    set index 0
    foreach {threshold beta} $slopes {
        incr index
        dict set figures up_$index [expr {0.8 + $threshold * 0.002}]
        dict set figures down_$index [expr {0.8 - $threshold * 0.002}]
        dict set figures wup_$index [expr {0.8 + $beta * 0.01}]
        dict set figures wdown_$index [expr {0.8 - $beta * 0.01}]
    }
    return $figures
}

proc close_to {measured reference tolerance} {
    expr {abs($measured / $reference - 1.0) <= $tolerance}
}

# ------------------------------------------------------------------------------
# Sigma from sensitivities, by hand
# ------------------------------------------------------------------------------
# XA: S_VT = 2, S_beta = 0.1 V. sigma_VT = 7 mV / 2 = 3.5 mV, so 7.0 mV;
# sigma_beta = sqrt((0.5 % / 2)^2 + (3 nm / 2 um)^2 * 2) = 0.3279 %, so
# 0.328 mV; together 7.0077 mV.
# XB: S_VT = -1, S_beta = 0. sigma_VT = 4.5 mV / 2 = 2.25 mV, so 2.25 mV.
# Sum: sqrt(7.0077^2 + 2.25^2) = 7.3600 mV.

test refsigma-hand-1 {two devices give the sigma of a hand calculation} -body {
    set result [atalaia::refsigma::from_figures [figures_for {2 0.1 -1 0}] $pair_devices $kit_values 0.002]
    format %.4f [expr {[dict get $result sigma] * 1e3}]
} -result 7.3600

test refsigma-hand-2 {each device's part and slopes, by hand} -body {
    set result [atalaia::refsigma::from_figures [figures_for {2 0.1 -1 0}] $pair_devices $kit_values 0.002]
    lmap entry [dict get $result contributions] {
        list [lindex $entry 0] [format %.3f [lindex $entry 1]] [format %.3f [lindex $entry 2]] \
            [format %.4f [expr {[lindex $entry 3] * 1e3}]]
    }
} -result {{XA 2.000 0.100 7.0077} {XB -1.000 0.000 2.2500}}

test refsigma-hand-3 {the order of the devices does not change the sigma} -body {
    set forward [atalaia::refsigma::from_figures [figures_for {2 0.1 -1 0}] $pair_devices $kit_values 0.002]
    set reverse [atalaia::refsigma::from_figures [figures_for {-1 0 2 0.1}] \
        [list [lindex $pair_devices 1] [lindex $pair_devices 0]] $kit_values 0.002]
    expr {abs([dict get $forward sigma] - [dict get $reverse sigma]) < 1e-12}
} -result 1

# ------------------------------------------------------------------------------
# State checks
# ------------------------------------------------------------------------------

test refsigma-state-1 {an operating point 0.99 mV off the start-up passes} -body {
    set result [atalaia::refsigma::from_figures [figures_for {2 0.1 -1 0} 0.80099] $pair_devices $kit_values 0.002]
    dict get $result vref
} -result 0.8

test refsigma-state-2 {an operating point 1.01 mV off the start-up fails} -body {
    atalaia::refsigma::from_figures [figures_for {2 0.1 -1 0} 0.80101] $pair_devices $kit_values 0.002
} -returnCodes error -match glob -result {the operating point (0.8000 V) is not the state*}

test refsigma-state-3 {a step that leaves the state fails} -body {
    set figures [figures_for {2 0.1 -1 0}]
    dict set figures down_2 0.69
    atalaia::refsigma::from_figures $figures $pair_devices $kit_values 0.002
} -returnCodes error -match glob -result {the step down_2 of device XB left the state*}

test refsigma-state-4 {a missing step figure fails} -body {
    atalaia::refsigma::from_figures [dict remove [figures_for {2 0.1 -1 0}] wup_1] $pair_devices $kit_values 0.002
} -returnCodes error -result {no figure wup_1 in the sensitivity run}

test refsigma-state-5 {a device without mismatch parameters fails} -body {
    atalaia::refsigma::from_figures [figures_for {2 0.1 -1 0}] $pair_devices \
        [dict remove $kit_values sg13_hv_pmos] 0.002
} -returnCodes error -result {no mismatch parameters for sg13_hv_pmos}

# ------------------------------------------------------------------------------
# Kit mismatch parameters
# ------------------------------------------------------------------------------

test refsigma-kit-1 {the kit's HV NMOS parameters are read} -body {
    atalaia::refsigma::kit_mismatch ihp-sg13g2 sg13_hv_nmos
} -result {delvto 0.007 factuo 0.005 dw 3e-9 dl 3e-9}

test refsigma-kit-2 {a kit that is not installed fails} -body {
    atalaia::refsigma::kit_mismatch nokit sg13_hv_nmos
} -returnCodes error -match glob -result {kit nokit: no *}

test refsigma-kit-3 {a model that the kit does not have fails} -body {
    atalaia::refsigma::kit_mismatch ihp-sg13g2 nokit_pmos
} -returnCodes error -match glob -result {*no number for nokit_pmos_delvto_mm}

# ------------------------------------------------------------------------------
# Unit scales
# ------------------------------------------------------------------------------
# Groups a (V = 4 mV^2, A = 1 um^2) and b (V = 1 mV^2, A = 4 um^2) at a target
# of 2 mV: sum sqrt(V A) = 4, so a_a = 2 * 4 / 4 = 2 and a_b = 0.5 * 4 / 4 =
# 0.5, which the floor raises to 1; then a_a = 2 * 2 / 3 = 1.3333.

test refsigma-scales-1 {the least-area scales of two groups, by hand} -body {
    set scales [atalaia::refsigma::scales {a {4e-6 1.0} b {1e-6 4.0}} 2e-3]
    lmap {group scale} $scales {format "%s %.4f" $group $scale}
} -result {{a 1.3333} {b 1.0000}}

test refsigma-scales-2 {the groups in the other order give the same scales} -body {
    set scales [atalaia::refsigma::scales {b {1e-6 4.0} a {4e-6 1.0}} 2e-3]
    list [format %.4f [dict get $scales a]] [format %.4f [dict get $scales b]]
} -result {1.3333 1.0000}

test refsigma-scales-3 {without the floor the scales meet the target exactly} -body {
    set scales [atalaia::refsigma::scales {a {4e-6 1.0} b {1e-6 4.0}} 1e-3]
    set variance [expr {4e-6 / [dict get $scales a] + 1e-6 / [dict get $scales b]}]
    format %.6f [expr {sqrt($variance) * 1e3}]
} -result 1.000000

test refsigma-scales-4 {a target that the least units already meet leaves them} -body {
    atalaia::refsigma::scales {a {4e-6 1.0} b {1e-6 4.0}} 2.3e-3
} -result {a 1.0 b 1.0}

test refsigma-scales-5 {a group held at 1 leaves the others to the target} -body {
    set scales [atalaia::refsigma::scales {a {4e-6 1.0} b {1e-6 4.0} c {0.25e-6 1e4}} 1.5e-3]
    set variance 0.0
    foreach {group total} {a {4e-6 1.0} b {1e-6 4.0} c {0.25e-6 1e4}} {
        set variance [expr {$variance + [lindex $total 0] / [dict get $scales $group]}]
    }
    list [dict get $scales c] [format %.6f [expr {sqrt($variance) * 1e3}]]
} -result {1.0 1.500000}

test refsigma-scales-6 {a garbled target fails} -body {
    atalaia::refsigma::scales {a {4e-6 1.0}} x
} -returnCodes error -result {the sigma target must be a positive number, not 'x'}

test refsigma-unit-1 {a unit scaled by 4 doubles both sides} -body {
    atalaia::refsigma::scaled_unit {0.5 10} 4.0 0.01
} -result {1.0 20.0}

test refsigma-unit-2 {sides are rounded up to the grid} -body {
    atalaia::refsigma::scaled_unit {0.5 10} 1.573 0.01
} -result {0.63 12.55}

test refsigma-group-1 {a string unit belongs to its group, a longer name does not} -body {
    set groups {pair {XM1 XM2} string {XMR}}
    list [atalaia::refsigma::group_of XM2_16 $groups] [atalaia::refsigma::group_of XM1 $groups] \
        [atalaia::refsigma::group_of XM10 $groups] [atalaia::refsigma::group_of XMR_3 $groups]
} -result {pair pair {} string}

# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

test refsigma-stat-1 {mean and sample sigma, by hand} -body {
    set result [atalaia::refsigma::statistics {1 2 3 4}]
    list [dict get $result mean] [format %.5f [dict get $result sigma]]
} -result {2.5 1.29099}

test refsigma-stat-2 {a garbled value fails} -body {
    atalaia::refsigma::statistics {1 2 x}
} -returnCodes error -result {'x' is not a number}

test refsigma-stat-3 {one value gives no sigma} -body {
    atalaia::refsigma::statistics {1}
} -returnCodes error -result {a sigma needs at least 2 values, not 1}

# ------------------------------------------------------------------------------
# Reference sizing file
# ------------------------------------------------------------------------------

test refsigma-file-1 {the committed reference sizing is read} -body {
    set sizing [atalaia::refsigma::read_sizing [file join $root designs onoff_monitor reference_sizing.tcl]]
    list [lsort [dict keys [dict get $sizing units]]] [expr {[dict get $sizing sigma] < 12.5e-3}]
} -result {{mirror pair string} 1}

test refsigma-file-2 {a missing reference sizing fails} -body {
    atalaia::refsigma::read_sizing [file join $cases nofile.tcl]
} -returnCodes error -match glob -result {reference sizing * not found}

test refsigma-file-3 {a reference sizing without its sigma fails} -body {
    atalaia::refsigma::read_sizing [file join $cases reference_sizing_nosigma.tcl]
} -returnCodes error -match glob -result {*: no reference_sigma}

test refsigma-file-4 {a garbled reference sizing fails} -body {
    atalaia::refsigma::read_sizing [file join $cases reference_sizing_garbled.tcl]
} -returnCodes error -match glob -result {*reference_units is not a list of groups and units}

test refsigma-fill-1 {a token that the sizing does not give fails} -body {
    atalaia::netlist::fill_units "w={other_w}" \
        {reference_units {mirror {1 2} pair {1 2} string {1 2}} tail_unit {4 5}}
} -returnCodes error -result {the cells file asks for {other_w}, which the sizing does not give}

test refsigma-fill-2 {a unit of garbled size fails} -body {
    atalaia::netlist::fill_units "w={pair_w}" \
        {reference_units {mirror {1 2} pair {1 x} string {1 2}} tail_unit {4 5}}
} -returnCodes error -result {reference_units pair: 'x' is not a positive size}

test refsigma-fill-3 {the units are written in um} -body {
    atalaia::netlist::fill_units "w={pair_w} l={pair_l} w={tail_w}" \
        {reference_units {mirror {1 2} pair {1.6 8} string {1 2}} tail_unit {4 5}}
} -result {w=1.6u l=8u w=4u}

# ------------------------------------------------------------------------------
# Prediction against Monte Carlo
# ------------------------------------------------------------------------------
# The predicted sigma of VREF on the committed netlist, and on the same cell
# with the least units of the design file, against the kit's mismatch
# library over the fixed seeds 1 to 40 at tt. Over 40 samples a sigma is
# itself known to about 11 % (one sigma).

proc least_cells {} {
    set design [atalaia::design::read [file join $::root designs onoff_monitor design.tcl]]
    set units [dict create]
    dict for {group entry} [dict get $design reference_units groups] {
        dict set units $group [lrange $entry 1 2]
    }
    set path [file join $::scratch least.spice]
    set channel [open [file join $::root designs onoff_monitor cells.spice] r]
    set text [atalaia::netlist::fill_units [read $channel] \
        [dict create reference_units $units tail_unit {4 5}]]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc agreement {path tag} {
    set predicted [atalaia::refsigma::predict ihp-sg13g2 $path reference $::instance VREF $::tt \
        [file join $::scratch $tag predict]]
    set measured [atalaia::refsigma::monte_carlo ihp-sg13g2 $path reference $::instance VREF $::tt \
        40 [file join $::scratch $tag monte_carlo]]
    set ratio [expr {[dict get $predicted sigma] / [dict get $measured sigma]}]
    puts [format "refsigma %s: predicted %.2f mV, 40 samples %.2f mV, ratio %.3f" $tag \
        [expr {[dict get $predicted sigma] * 1e3}] [expr {[dict get $measured sigma] * 1e3}] $ratio]
    return $ratio
}

test refsigma-agree-1 {the committed sizing's predicted sigma is within 20 % of 40 samples} -body {
    set ratio [agreement [file join $root designs onoff_monitor onoff_monitor.spice] chosen]
    expr {abs($ratio - 1.0) <= 0.2}
} -result 1

test refsigma-agree-2 {the least units' predicted sigma is within 20 % of 40 samples} -body {
    set ratio [agreement [least_cells] least]
    expr {abs($ratio - 1.0) <= 0.2}
} -result 1

