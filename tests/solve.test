# ------------------------------------------------------------------------------
# solve.test   strings, divider lag, least-area solver
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import -force ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {spice design equations ngspice extract limits predict reference strings divider rate solve refsigma} {
    source [file join $root tool lib $library.tcl]
}
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set scratch [file join $root build tests solve]
file mkdir $scratch
set design_file [file join $root designs onoff_monitor design.tcl]
set rows [dict get [atalaia::extract::read_table [file join $root models sg13g2_hv.tcl] {extraction 8}] extraction]
set limits [atalaia::limits::read [file join $root signoff onoff_monitor.limits.toml]]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ------------------------------------------------------------------------------
# Strings
# ------------------------------------------------------------------------------

test solve-strings-1 {15 gives 15 parallel units against one} -body {
    set result [atalaia::strings::realise 15]
    list [dict get $result p] [dict get $result s]
} -result {15 1}

test solve-strings-2 {4.5 gives 9 in parallel against 2} -body {
    set result [atalaia::strings::realise 4.5]
    list [dict get $result p] [dict get $result s]
} -result {9 2}

test solve-strings-3 {a ratio no pair within 20 units meets within 1 % fails} -body {
    atalaia::strings::realise 19.75
} -returnCodes error -result {ratio 19.75 cannot be met within 1.0 % by strings of at most 20 units}

test solve-strings-4 {just inside 1 % is met, just past is not} -body {
    list [dict get [atalaia::strings::realise [expr {7 / 1.0099}] 7] p] \
         [catch {atalaia::strings::realise [expr {7 / 1.0101}] 7}]
} -result {7 1}

test solve-strings-5 {fewer units win, candidates in both orders} -body {
    list [atalaia::strings::better {8 0.0 7 1} {9 0.0 6 3}] [atalaia::strings::better {9 0.0 6 3} {8 0.0 7 1}]
} -result {1 0}

test solve-strings-6 {equal units: the smaller error wins, both orders} -body {
    list [atalaia::strings::better {8 0.002 5 3} {8 0.004 6 2}] [atalaia::strings::better {8 0.004 6 2} {8 0.002 5 3}]
} -result {1 0}

test solve-strings-7 {a garbled ratio fails} -body {
    atalaia::strings::realise 4.5x
} -returnCodes error -result {ratio must be a positive number, not '4.5x'}

# ------------------------------------------------------------------------------
# Divider
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Tap capacitors
# ------------------------------------------------------------------------------
# Shares of the inner shunts drawn through the tap of 3 of 7, by hand:
#   (1/7)(1/3) + (2/7)(2/3) + (4/7)(3/4) + (5/7)(2/4) + (6/7)(1/4) = 26/21

test solve-tap-1 {inner weight of a tap 3 of 7 by hand, 26/21} -body {
    near [atalaia::divider::inner_weight 3 7] [expr {26.0 / 21}] 1e-12
} -result 1

test solve-tap-2 {a stack of two has no inner node but the tap} -body {
    atalaia::divider::inner_weight 1 2
} -result 0.0

test solve-tap-3 {the drawn pair divides by exactly k with the loads counted} -body {
    set drawn [atalaia::divider::tap_capacitors 3 7 2e-12 6e-15 2.5e-15]
    near [atalaia::divider::tap_ratio [dict get $drawn c_vdc] [dict get $drawn c_vss] 6e-15 \
        [dict get $drawn c_inner]] [expr {3.0 / 7}] 1e-12
} -result 1

test solve-tap-4 {the inner load of 2.5 fF at 3 of 7 by hand: 2.5 fF 26/21 7/3} -body {
    near [atalaia::divider::inner_load 3 7 2.5e-15] [expr {2.5e-15 * 26.0 / 21 * 7 / 3}] 1e-24
} -result 1

test solve-tap-5 {a total too small for the tap load fails} -body {
    atalaia::divider::tap_capacitors 3 7 10e-15 6e-15 2.5e-15
} -returnCodes error -match glob -result {a total of 10e-15 F cannot carry the tap load of 1.32*e-14 F}

test solve-tap-6 {a negative and a garbled shunt fail} -body {
    list [catch {atalaia::divider::inner_load 3 7 -1e-15} first] $first \
         [catch {atalaia::divider::inner_load 3 7 2e-15x} second] $second
} -result {1 {inner shunt '-1e-15' is not a capacitance} 1 {inner shunt '2e-15x' is not a capacitance}}

test solve-tap-8 {a measured shunt at each inner node equals the design's shunt, in either order} -body {
    set uniform [atalaia::divider::inner_load 3 7 4e-15]
    list [near [atalaia::divider::inner_load 3 7 0 {{0 1 4e-15} {0 2 4e-15} {0 4 4e-15} {0 5 4e-15} {0 6 4e-15}}] $uniform 1e-24] \
         [near [atalaia::divider::inner_load 3 7 0 {{1 0 4e-15} {2 0 4e-15} {4 0 4e-15} {5 0 4e-15} {6 0 4e-15}}] $uniform 1e-24]
} -result {1 1}

test solve-tap-9 {a capacitor from the tap to the rail by hand: a load of -c (1 - k) / k} -body {
    near [atalaia::divider::inner_load 3 7 0 {{3 7 3e-15}}] [expr {-3e-15 * 4.0 / 3}] 1e-24
} -result 1

test solve-tap-10 {a coupling from E4 to E5 by hand: (3/4 - 2/4)(-c/7) / k = -c/12} -body {
    list [near [atalaia::divider::inner_load 3 7 0 {{4 5 12e-15}}] -1e-15 1e-24] \
         [near [atalaia::divider::inner_load 3 7 0 {{5 4 12e-15}}] -1e-15 1e-24]
} -result {1 1}

test solve-tap-11 {a measured capacitor past the rail fails} -body {
    atalaia::divider::inner_load 3 7 0 {{3 8 1e-15}}
} -returnCodes error -result {divider parasitic '3 8 1e-15': node '8' is not one of 0 to 7}

test solve-tap-7 {a larger shunt error lags a rising tap more, and leads a falling one} -body {
    set device [dict create i_s 1e-9 n 1.3 vt0 0.6]
    set small [atalaia::divider::tap_ramp_error $device 3 7 2e-12 5e-15 0 2.2 1e3 85]
    set large [atalaia::divider::tap_ramp_error $device 3 7 2e-12 10e-15 0 2.2 1e3 85]
    set fall [atalaia::divider::tap_ramp_error $device 3 7 2e-12 10e-15 3.3 1.9 -1e3 85]
    list [expr {$large < $small && $small < 0}] [expr {$fall > 0}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Divider parasitics check
# ------------------------------------------------------------------------------

test solve-divider-check-1 {the monitor's measured parasitics pass} -body {
    set solver [dict get [atalaia::design::read $design_file] solver]
    atalaia::divider::check_parasitics [dict get $solver divider_parasitics] [dict get $solver stack_sizes]
} -result {}

test solve-divider-check-2 {both rails and a capacitor of zero pass} -body {
    atalaia::divider::check_parasitics {{0 7 0} {7 0 1e-15}} 7
} -result {}

test solve-divider-check-3 {a node past the rail fails} -body {
    atalaia::divider::check_parasitics {{0 1 1e-15} {3 8 1e-15}} 7
} -returnCodes error -result {divider parasitic '3 8 1e-15': node '8' is not one of 0 to 7}

test solve-divider-check-4 {a node below VSS fails} -body {
    atalaia::divider::check_parasitics {{-1 3 1e-15}} 7
} -returnCodes error -result {divider parasitic '-1 3 1e-15': node '-1' is not one of 0 to 7}

test solve-divider-check-5 {a node that is not a whole number fails} -body {
    atalaia::divider::check_parasitics {{2.5 3 1e-15}} 7
} -returnCodes error -result {divider parasitic '2.5 3 1e-15': node '2.5' is not one of 0 to 7}

test solve-divider-check-6 {a node joined to itself fails} -body {
    atalaia::divider::check_parasitics {{3 3 1e-15}} 7
} -returnCodes error -result {divider parasitic '3 3 1e-15' joins a node to itself}

test solve-divider-check-7 {a negative capacitance fails} -body {
    atalaia::divider::check_parasitics {{0 3 -1e-15}} 7
} -returnCodes error -result {divider parasitic '0 3 -1e-15': '-1e-15' is not a capacitance}

test solve-divider-check-8 {a garbled capacitance fails} -body {
    atalaia::divider::check_parasitics {{0 3 1e-15x}} 7
} -returnCodes error -result {divider parasitic '0 3 1e-15x': '1e-15x' is not a capacitance}

test solve-divider-check-9 {two fields fail} -body {
    atalaia::divider::check_parasitics {{0 3}} 7
} -returnCodes error -result {divider parasitic '0 3' is not {node node farads}}

test solve-divider-check-10 {four fields fail} -body {
    atalaia::divider::check_parasitics {{0 3 1e-15 2e-15}} 7
} -returnCodes error -result {divider parasitic '0 3 1e-15 2e-15' is not {node node farads}}

test solve-divider-check-11 {a triple with an open quote fails} -body {
    atalaia::divider::check_parasitics [list {0 "3 1e-15}] 7
} -returnCodes error -result {divider parasitic '0 "3 1e-15' is not {node node farads}}

test solve-divider-check-12 {a list with an open brace fails} -body {
    atalaia::divider::check_parasitics "\{0 3 1e-15\} \{0 4 1e-15" 7
} -returnCodes error -match glob -result {divider parasitics '*0 4 1e-15' are not a list of {node node farads}}

test solve-divider-3 {tap sigma by hand: sigma sqrt(m (n - m) / n)} -body {
    near [atalaia::divider::tap_sigma 0.002 2 5] [expr {0.002 * sqrt(6.0 / 5)}] 1e-15
} -result 1

test solve-divider-4 {a tap outside the stack fails} -body {
    atalaia::divider::tap_sigma 0.002 5 5
} -returnCodes error -result {tap 5 of 5 elements is not a stack tap}

test solve-divider-6 {a ramp of the wrong sense fails} -body {
    set device [dict create i_s 1e-9 n 1.5 vt0 0.7]
    atalaia::divider::tap_ramp_error $device 2 5 1e-12 5e-15 0.0 2.0 -1e3 27
} -returnCodes error -result {a ramp from 0.0 V to 2.0 V cannot have slope -1e3 V/s}

# ------------------------------------------------------------------------------
# Least area and constraints
# ------------------------------------------------------------------------------

test solve-pick-1 {the smallest passing candidate, then the next} -body {
    set grid [list [dict create name a area 120 pass 1 rate_met 1] [dict create name b area 100 pass 1 rate_met 1] \
                   [dict create name c area 110 pass 1 rate_met 1]]
    lassign [atalaia::solve::pick $grid] first second
    list [dict get $first name] [dict get $second name]
} -result {b c}

test solve-pick-2 {the same grid with the smallest failing} -body {
    set grid [list [dict create name a area 120 pass 1 rate_met 1] [dict create name b area 100 pass 0 rate_met 1] \
                   [dict create name c area 110 pass 1 rate_met 1]]
    lassign [atalaia::solve::pick $grid] first second
    list [dict get $first name] [dict get $second name]
} -result {c a}

test solve-pick-3 {the grid in the other order gives the same choice} -body {
    set grid [list [dict create name c area 110 pass 1 rate_met 1] [dict create name b area 100 pass 1 rate_met 1] \
                   [dict create name a area 120 pass 1 rate_met 1]]
    lassign [atalaia::solve::pick $grid] first second
    list [dict get $first name] [dict get $second name]
} -result {b c}

test solve-pick-4 {the least block area wins over the least gate area} -body {
    set grid [list [dict create name a area 100 block_area_um2 5200 pass 1 rate_met 1] \
                   [dict create name b area 120 block_area_um2 5100 pass 1 rate_met 1] \
                   [dict create name c area 110 block_area_um2 5150 pass 1 rate_met 1]]
    lassign [atalaia::solve::pick $grid] first second
    lassign [atalaia::solve::pick [lreverse $grid]] first_reversed second_reversed
    list [dict get $first name] [dict get $second name] [dict get $first_reversed name] [dict get $second_reversed name]
} -result {b c b c}

test solve-pick-5 {without a block estimate on both, the gate area decides} -body {
    set grid [list [dict create name a area 100 pass 1 rate_met 1] \
                   [dict create name b area 120 block_area_um2 5100 pass 1 rate_met 1]]
    lassign [atalaia::solve::pick $grid] first second
    lassign [atalaia::solve::pick [lreverse $grid]] first_reversed second_reversed
    list [dict get $first name] [dict get $first_reversed name]
} -result {a a}

# A one-corner context and a candidate whose figures are set by hand, with
# a rate term of a few microvolts: V_on = (0.9 + 0.1) / 0.5 = 2.0 V, V_off =
# (0.9 - 0.05) / 0.5 = 1.7 V.
proc hand_context {{vref 0.9}} {
    dict create references [list tt [list vref $vref current 10e-9]] \
        specs {v_on {min 1.9 max 2.5} hysteresis {min 0.25 max 0.40}} \
        corners {tt {process tt temp 27 vdd 3.3 res typ cap typ}} rows $::rows \
        solver {mismatch_sigmas 1 load_capacitance 5e-15 node_capacitance 70e-15 rate_scale 1e-6}
}
proc hand_candidate {args} {
    set candidate [dict create m 1 n 2 b 10 polarity n sigma_input 0.010 sigma_mirror_input 0.001 \
        mirror {1 5} strings {p 10 s 1} \
        tail_worst 20e-9 divider_2v0 10e-9 divider_3v3 100e-9 tail_level 0.2 \
        offsets {tt {1.3 0.025865 1e-6 20e-9 0.6 0.1 -0.05}} order tt \
        divider {errors {tt {0.0 0.0 0.0}}}]
    return [dict merge $candidate $args]
}

test solve-check-1 {the hand candidate passes} -body {
    lindex [atalaia::solve::check [hand_context] [hand_candidate]] 0
} -result 1

test solve-check-2 {sigma of V_on just inside 40 mV passes, just past fails} -body {
    list [lindex [atalaia::solve::check [hand_context] [hand_candidate sigma_input 0.01999]] 0] \
         [lindex [atalaia::solve::check [hand_context] [hand_candidate sigma_input 0.02001]] 0]
} -result {1 0}

test solve-check-3 {a divider error just past 10 mV fails} -body {
    list [lindex [atalaia::solve::check [hand_context] [hand_candidate divider {errors {tt {0.0 0.0099 0.0}}}]] 0] \
         [lindex [atalaia::solve::check [hand_context] [hand_candidate divider {errors {tt {0.0 0.0101 0.0}}}]] 0]
} -result {1 0}

test solve-check-4 {a tail current just past 80 nA fails} -body {
    list [lindex [atalaia::solve::check [hand_context] [hand_candidate tail_worst 79.9e-9]] 0] \
         [lindex [atalaia::solve::check [hand_context] [hand_candidate tail_worst 80.1e-9]] 0]
} -result {1 0}

test solve-check-5 {V_on just past the window less one sigma fails} -body {
    # sigma_on = 0.02 V, so V_on must stay above 1.92 V: VREF 0.859 gives 1.918 V
    list [lindex [atalaia::solve::check [hand_context 0.859] [hand_candidate]] 0] \
         [lindex [atalaia::solve::check [hand_context 0.861] [hand_candidate]] 0]
} -result {0 1}

test solve-check-6 {the binding constraint is the least relative margin, both orders} -body {
    list [atalaia::solve::binding {lag 0.002 hysteresis 0.001}] [atalaia::solve::binding {hysteresis 0.001 lag 0.002}]
} -result {hysteresis hysteresis}

test solve-check-8 {the rate term by hand: K (n phi_t)^(1/3) (k S tau)^(2/3) / k} -body {
    set context [dict merge [hand_context] {solver {load_capacitance 5e-15 node_capacitance 70e-15 rate_scale 2.0}}]
    set row [atalaia::predict::lookup $rows sg13_hv_pmos tt 27 5]
    set rate [atalaia::solve::latch_rate $context {temp 27} {p 4 s 1} {1 5} 10e-9 4.0 0.4 $row]
    set phi [atalaia::equations::phi_t 27]
    set n [dict get $row n]
    set capacitance [expr {(4 + 2) * 5 * 5e-15 + 70e-15}]
    set tau [expr {$capacitance * $n * $phi / (10e-9 * 4 / 5.0)}]
    set hand [expr {2.0 * pow($n * $phi, 1.0 / 3) * pow(0.4 * 1e3 * $tau, 2.0 / 3) / 0.4}]
    expr {abs($rate / $hand - 1.0) < 1e-9}
} -result 1

test solve-check-9 {a 1 V/ms hysteresis just past the window fails, the static one inside} -body {
    # static hysteresis 0.30 V; rate terms of 49.4 mV and 50.6 mV at the rail
    # put the ramp hysteresis at 0.3988 V and 0.4012 V against 0.40 V less
    # 1 mV of mismatch
    set context [dict merge [hand_context] {solver {mismatch_sigmas 1 load_capacitance 5e-15 node_capacitance 70e-15 rate_scale 1.0}}]
    set unit [atalaia::solve::latch_rate $context {temp 27} {p 10 s 1} {1 5} 20e-9 10 0.5 \
        [atalaia::predict::lookup $rows sg13_hv_pmos tt 27 5]]
    set results {}
    foreach rate {0.0494 0.0506} {
        dict set context solver rate_scale [expr {$rate / $unit}]
        lassign [atalaia::solve::check $context [hand_candidate offsets {tt {1.3 0.025865 1e-6 20e-9 0.6 0.1 -0.05}} \
            sigma_mirror_input 0.00035355]] pass margins
        lappend results $pass [expr {[dict get $margins hysteresis_static] > 0}]
    }
    set results
} -result {1 1 0 1}

test solve-check-10 {a rate term over the target ranks a candidate after every one under it, both orders} -body {
    set grid [list [dict create name slow area 50 pass 1 rate_met 0] [dict create name fast area 90 pass 1 rate_met 1] \
                   [dict create name faster area 95 pass 1 rate_met 1]]
    lassign [atalaia::solve::pick $grid] first second
    lassign [atalaia::solve::pick [lreverse $grid]] first_reversed second_reversed
    list [dict get $first name] [dict get $second name] [dict get $first_reversed name] [dict get $second_reversed name]
} -result {fast faster fast faster}

test solve-check-7 {an unknown constraint fails} -body {
    atalaia::solve::binding {speed 1}
} -returnCodes error -result {binding: unknown constraint speed}

# ------------------------------------------------------------------------------
# The whole grid
# ------------------------------------------------------------------------------

set design [atalaia::design::read $design_file]
set pelgrom [dict create]
foreach row [dict get [atalaia::extract::read_table [file join $root models sg13g2_hv_mismatch.tcl] {pairs 6 pelgrom 3}] pelgrom] {
    lassign $row model a_vt a_beta
    dict set pelgrom $model [list [expr {$a_vt * 1e-3}] [expr {$a_beta / 100.0}]]
}

# The grid runs once here for the tests below, which fail if it did not run.
set first_status [catch {atalaia::solve::run $design $rows $pelgrom $limits} first_run]

test solve-grid-1 {the candidate count is the grid's and stays under 300000} -body {
    if {$first_status} {
        error $first_run
    }
    set solver [dict get $design solver]
    set b_count 0
    foreach b [dict get $solver b_values] {
        if {![catch {atalaia::strings::realise $b [dict get $solver unit_limit]}]} {
            incr b_count
        }
    }
    set expected [expr {[llength [dict get $solver pair_types]] * [llength [dict get $solver pair_units]]
        * [llength [dict get $solver pair_counts]] * [llength [dict get $solver tail_units]] * $b_count
        * [llength [dict get $solver mirror_units]] * [llength [dict get $solver stacks]]}]
    list [expr {[dict get $first_run evaluated] == $expected}] [expr {$expected <= 300000}]
} -result {1 1}

test solve-grid-2 {the same design on a second run} -body {
    if {$first_status} {
        error $first_run
    }
    set second_run [atalaia::solve::run $design $rows $pelgrom $limits]
    expr {[atalaia::solve::sizing_of [dict get $first_run first] [dict get $design solver]]
          eq [atalaia::solve::sizing_of [dict get $second_run first] [dict get $design solver]]}
} -result 1

test solve-grid-3 {the committed sizing is the solver's} -body {
    if {$first_status} {
        error $first_run
    }
    lassign [atalaia::solve::read_sizing [file join $root designs onoff_monitor sizing.tcl]] sizing predicted
    set fresh [atalaia::solve::sizing_of [dict get $first_run first] [dict get $design solver]]
    set differences {}
    dict for {key value} $fresh {
        if {![dict exists $sizing $key] || [lrange [dict get $sizing $key] 0 end] ne [lrange $value 0 end]} {
            lappend differences $key
        }
    }
    set differences
} -result {}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

test solve-bad-1 {a design file without a solver entry fails} -setup {
    set path [makeFile "kit ihp-sg13g2\ncorners tt\ntemperatures 27\n" no_solver.tcl $scratch]
} -body {
    atalaia::solve::run [atalaia::design::read $path] $rows $pelgrom $limits
} -cleanup {
    removeFile no_solver.tcl $scratch
} -returnCodes error -match glob -result {*no_solver.tcl: no reference entry, which the solver needs}

test solve-bad-2 {a garbled pair type fails} -setup {
    set text [string map {"pair_types         {n}" "pair_types         {x}"} [read [set channel [open $design_file]]]]
    close $channel
    set path [makeFile $text garbled_solver.tcl $scratch]
} -body {
    atalaia::design::read $path
} -cleanup {
    removeFile garbled_solver.tcl $scratch
} -returnCodes error -match glob -result {*solver: pair type 'x' is neither n nor p}

test solve-bad-3 {a design naming kit nokit fails in atalaia size} -setup {
    set text [string map {"kit ihp-sg13g2" "kit nokit"} [read [set channel [open $design_file]]]]
    close $channel
    set path [makeFile $text nokit_design.tcl $scratch]
} -body {
    exec tclsh [file join $root tool atalaia] size $path -out $scratch/nokit_sizing.tcl 2>@1
} -cleanup {
    removeFile nokit_design.tcl $scratch
} -returnCodes error -match glob -result {*kit nokit: no */nokit/libs.tech/ngspice/.spiceinit*}

test solve-bad-4 {a sizing file with a garbled predicted row fails} -setup {
    set channel [open [file join $root designs onoff_monitor sizing.tcl]]
    set text [read $channel]
    close $channel
    regsub {(\n    tt +[0-9.]+ +[0-9.]+ +[0-9.]+)} $text {\1x} text
    set path [makeFile $text garbled_sizing.tcl $scratch]
} -body {
    atalaia::solve::read_sizing $path
} -cleanup {
    removeFile garbled_sizing.tcl $scratch
} -returnCodes error -match glob -result {*predicted row 'tt *' holds '*x'}

test solve-bad-5 {a sizing file without its sizing block fails} -setup {
    set path [makeFile "predicted {\n}\n" no_block.tcl $scratch]
} -body {
    atalaia::solve::read_sizing $path
} -cleanup {
    removeFile no_block.tcl $scratch
} -returnCodes error -match glob -result {*no sizing block}

test solve-closest-1 {with no candidate passing, the greater least margin is kept, both orders} -body {
    set near [dict create name near least -0.01 area 200]
    set far [dict create name far least -0.30 area 50]
    set tie [dict create name tie least -0.01 area 100]
    list [atalaia::solve::closer $near $far] [atalaia::solve::closer $far $near] \
         [atalaia::solve::closer $tie $near] [atalaia::solve::closer $near $tie]
} -result {1 0 1 0}

# ------------------------------------------------------------------------------
# Layout offsets
# ------------------------------------------------------------------------------

# The committed sizing checked with the design's offsets replaced.
proc checked_with {offsets} {
    global design rows pelgrom limits root
    lassign [atalaia::solve::read_sizing [file join $root designs onoff_monitor sizing.tcl]] sizing stored
    set edited $design
    dict set edited solver layout_offsets $offsets
    lassign [atalaia::solve::rebuild $edited $rows $pelgrom $limits $sizing] context candidate
    lindex [atalaia::solve::check $context $candidate 0] 2
}

test solve-offsets-1 {each offset moves its own trip point at its own corner} -body {
    set plain [checked_with {}]
    set moved [checked_with {{tt 0.001 0.002 0.004 0.008} {ff_85 -0.016 0 0 0}}]
    set shifts {}
    foreach corner {tt ff_85 ss_m20} {
        lassign [dict get $plain $corner] on_static off_static - on off
        lassign [dict get $moved $corner] on_static_moved off_static_moved - on_moved off_moved
        lappend shifts [lmap value [list [expr {$on_static_moved - $on_static}] [expr {$off_static_moved - $off_static}] \
            [expr {$on_moved - $on}] [expr {$off_moved - $off}]] {format %.3f $value}]
    }
    set shifts
} -result {{0.001 0.002 0.004 0.008} {-0.016 0.000 0.000 0.000} {0.000 0.000 0.000 0.000}}

test solve-offsets-2 {the committed pick passes with its offsets and fails with V_off 0.2 V lower at tt} -body {
    lassign [atalaia::solve::read_sizing [file join $root designs onoff_monitor sizing.tcl]] sizing stored
    set results {}
    foreach shift {0.0 -0.2} {
        set edited $design
        set offsets [lmap entry [dict get $design solver layout_offsets] {
            if {[lindex $entry 0] eq "tt"} {
                lset entry 2 [expr {[lindex $entry 2] + $shift}]
            }
            set entry
        }]
        dict set edited solver layout_offsets $offsets
        lassign [atalaia::solve::rebuild $edited $rows $pelgrom $limits $sizing] context candidate
        lappend results [lindex [atalaia::solve::check $context $candidate 0] 0]
    }
    set results
} -result {1 0}

test solve-offsets-3 {the agreement's evaluation leaves the offsets out} -body {
    lassign [atalaia::solve::read_sizing [file join $root designs onoff_monitor sizing.tcl]] sizing stored
    set edited $design
    dict set edited solver layout_offsets {{tt 0.1 0.1 0.1 0.1}}
    set with [lindex [atalaia::solve::evaluate $edited $rows $pelgrom $limits $sizing] 2]
    dict set edited solver layout_offsets {}
    set without [lindex [atalaia::solve::evaluate $edited $rows $pelgrom $limits $sizing] 2]
    expr {[dict get $with tt] eq [dict get $without tt]}
} -result 1

test solve-offsets-4 {an offset at a corner the limits do not hold fails} -body {
    set edited $design
    dict set edited solver layout_offsets {{zz_m20 0 0 0 0}}
    atalaia::solve::run $edited $rows $pelgrom $limits
} -returnCodes error -result {solver: layout_offsets names corner zz_m20, which the limits do not hold}
