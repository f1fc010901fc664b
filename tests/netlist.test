# ------------------------------------------------------------------------------
# netlist.test   monitor netlist writer
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import -force ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {spice design equations extract limits predict reference strings divider rate solve netlist refsigma} {
    source [file join $root tool lib $library.tcl]
}
set scratch [file join $root build tests netlist]
file mkdir $scratch
set cells [file join $root designs onoff_monitor cells.spice]
lassign [atalaia::solve::read_sizing [file join $root designs onoff_monitor sizing.tcl]] sizing predicted
dict set sizing reference_units \
    [dict get [atalaia::refsigma::read_sizing [file join $root designs onoff_monitor reference_sizing.tcl]] units]

proc write_netlist {sizing name} {
    set path [file join $::scratch $name.spice]
    atalaia::netlist::write $sizing $::cells $path "netlist.test"
    return $path
}

proc nets_of {path subckt name} {
    foreach device [dict get [atalaia::spice::read_subckt $path $subckt] devices] {
        if {[dict get $device name] eq $name} {
            return [list [dict get $device nets] [dict get $device model]]
        }
    }
    error "no $name in $subckt"
}

# ------------------------------------------------------------------------------
# The committed netlist
# ------------------------------------------------------------------------------

test netlist-1 {the committed netlist is the writer's from the committed sizing} -body {
    set text [atalaia::netlist::text $sizing $cells "tool/atalaia netlist"]
    set channel [open [file join $root designs onoff_monitor onoff_monitor.spice]]
    set committed [read $channel]
    close $channel
    expr {$text eq $committed}
} -result 1

test netlist-2 {every part is a subcircuit, and the top has the monitor's ports} -body {
    set path [write_netlist $sizing parts]
    set result {}
    foreach subckt {reference ref_ok divider hyst_mirror comparator output_stage} {
        atalaia::spice::read_subckt $path $subckt
        lappend result $subckt
    }
    lappend result [dict get [atalaia::spice::read_subckt $path onoff_monitor] ports]
} -result {reference ref_ok divider hyst_mirror comparator output_stage {VDC VSS VCTR}}

test netlist-3 {MIM side by hand: 100 fF is 1.5 fF/um^2 s^2 + 0.16 fF/um s} -body {
    set side [atalaia::netlist::mim_side 100e-15]
    list $side [expr {abs(1.5e-15 * $side * $side + 0.16e-15 * $side - 100e-15) < 0.1e-15}]
} -result {8.11 1}

test netlist-4 {the divider taps the sized stack} -body {
    set path [write_netlist [dict merge $sizing {stack {3 7}}] stack]
    set devices [dict get [atalaia::spice::read_subckt $path divider] devices]
    set elements [lsearch -all -inline -glob [lmap device $devices {dict get $device name}] XE*]
    list [llength $elements] [lindex [nets_of $path divider XE3] 0] [lindex [nets_of $path divider XE4] 0]
} -result {7 {E2 E2 VCRESC VCRESC} {VCRESC VCRESC E4 E4}}

# ------------------------------------------------------------------------------
# Wiring for each pair type
# ------------------------------------------------------------------------------

test netlist-pair-1 {NMOS pair: M1 on VREF drives OFF, M2 on VCRESC drives ON, PMOS loads} -body {
    set path [write_netlist [dict merge $sizing {pair_type n}] nmos]
    list [nets_of $path comparator XM1_1] [nets_of $path comparator XM2_1] \
         [dict get [atalaia::spice::read_subckt $path hyst_mirror] ports] \
         [lindex [nets_of $path hyst_mirror XM4_1] 1]
} -result {{{OFF VREF TAIL VSS} sg13_hv_nmos} {{ON VCRESC TAIL VSS} sg13_hv_nmos} {D1 D2 VDC} sg13_hv_pmos}

test netlist-pair-2 {PMOS pair: the inputs swap so that OFF still carries the tail below V_on} -body {
    set path [write_netlist [dict merge $sizing {pair_type p}] pmos]
    list [nets_of $path comparator XM1_1] [nets_of $path comparator XM2_1] \
         [dict get [atalaia::spice::read_subckt $path hyst_mirror] ports] \
         [lindex [nets_of $path hyst_mirror XM4_1] 1]
} -result {{{OFF VCRESC TAIL VDC} sg13_hv_pmos} {{ON VREF TAIL VDC} sg13_hv_pmos} {D1 D2 VSS} sg13_hv_nmos}

test netlist-pair-3 {NMOS pair: N1 is sourced by the OFF copy and sunk by the turned-over ON copy} -body {
    set path [write_netlist [dict merge $sizing {pair_type n}] nmos_out]
    lmap name {XMA_1 XMB_1 XMH XM8 XM11} {lindex [nets_of $path output_stage $name] 0}
} -result {{N1 OFF VDC VDC} {FL ON VDC VDC} {N1 FL VSS VSS} {VCTR PG VDC VDC} {VCTR NG VSS VSS}}

test netlist-pair-4 {PMOS pair: the copies are NMOS, N1 is sunk by the ON copy and sourced by the turned-over OFF copy} -body {
    set path [write_netlist [dict merge $sizing {pair_type p}] pmos_out]
    lmap name {XMA_1 XMB_1 XMH} {nets_of $path output_stage $name}
} -result {{{N1 ON VSS VSS} sg13_hv_nmos} {{FL OFF VSS VSS} sg13_hv_nmos} {{N1 FL VDC VDC} sg13_hv_pmos}}

test netlist-pair-5 {break before make: PG falls only with NG low, NG rises only with PG high} -body {
    set path [write_netlist $sizing bbm]
    lmap name {XNP1 XNP2 XPN1 XPN2 XNI1 XNI2} {lindex [nets_of $path output_stage $name] 0}
} -result {{PG X PG1 VSS} {PG1 NGB VSS VSS} {NG1 X VDC VDC} {NG PGB NG1 VDC} {NGB NG VSS VSS} {PGB PG VSS VSS}}

test netlist-pair-6 {the load copies have as many units as a diode load} -body {
    set path [write_netlist [dict merge $sizing {b_strings {13 2}}] copies]
    set names [lmap device [dict get [atalaia::spice::read_subckt $path output_stage] devices] {dict get $device name}]
    list [llength [lsearch -all $names XMA_*]] [llength [lsearch -all $names XMB_*]]
} -result {2 2}

test netlist-boost-1 {NMOS pair: each boost unit holds TAIL under a gate on the rail} -body {
    set path [write_netlist [dict merge $sizing {pair_type n boost_units 2}] boost_n]
    set names [lmap device [dict get [atalaia::spice::read_subckt $path comparator] devices] {dict get $device name}]
    list [llength [lsearch -all $names XCB_*]] [nets_of $path comparator XCB_2]
} -result {2 {{TAIL VDC TAIL VSS} sg13_hv_nmos}}

test netlist-boost-2 {PMOS pair: the boost's gate is TAIL over VSS} -body {
    set path [write_netlist [dict merge $sizing {pair_type p}] boost_p]
    nets_of $path comparator XCB_1
} -result {{VSS TAIL VSS VSS} sg13_hv_nmos}

test netlist-boost-3 {no boost units, no boost device} -body {
    set path [write_netlist [dict merge $sizing {boost_units 0}] boost_none]
    set names [lmap device [dict get [atalaia::spice::read_subckt $path comparator] devices] {dict get $device name}]
    lsearch -all $names XCB_*
} -result {}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

test netlist-bad-1 {a sizing without b_strings fails} -body {
    atalaia::netlist::text [dict remove $sizing b_strings] $cells x
} -returnCodes error -result {the sizing has no b_strings}

test netlist-bad-2 {a garbled sizing file fails} -setup {
    set path [makeFile "sizing \{pair_type n\npredicted \{\}\n" garbled.tcl $scratch]
} -body {
    atalaia::solve::read_sizing $path
} -cleanup {
    removeFile garbled.tcl $scratch
} -returnCodes error -match glob -result {*garbled.tcl: *}

test netlist-bad-3 {a cells file without the reference fails} -body {
    atalaia::netlist::text $sizing [file join $root tests cases reference_missing.spice] x
} -returnCodes error -match glob -result {subcircuit reference not found in *reference_missing.spice}

test netlist-bad-4 {an unknown device fails} -body {
    atalaia::netlist::text [dict merge $sizing {element {nokit_pmos 1 10}}] $cells x
} -returnCodes error -match glob -result {unknown device nokit_pmos*}

test netlist-bad-5 {a pair type that is neither n nor p fails} -body {
    atalaia::netlist::text [dict merge $sizing {pair_type x}] $cells x
} -returnCodes error -result {pair_type must be n or p, not 'x'}

test netlist-bad-6 {a zero unit count fails} -body {
    atalaia::netlist::text [dict merge $sizing {b_strings {4 0}}] $cells x
} -returnCodes error -result {b_strings must be two positive unit counts, not '4 0'}

test netlist-bad-7 {a sizing without boost_units fails} -body {
    atalaia::netlist::text [dict remove $sizing boost_units] $cells x
} -returnCodes error -result {the sizing has no boost_units}

# ------------------------------------------------------------------------------
# Tap capacitors
# ------------------------------------------------------------------------------
# The tap's load to VSS is the pair's gate with its wiring and the design's
# inner shunt, and the other inner nodes' shunts and the measured wiring seen
# through the tap, as the solver counts them.

set design [atalaia::design::read [file join $root designs onoff_monitor design.tcl]]
set solver [dict get $design solver]
lassign [dict get $sizing stack] tap_m tap_n
set tap_k [expr {double($tap_m) / $tap_n}]
lassign [dict get $sizing pair_unit] pair_width pair_length
set tap_load [expr {[dict get $solver oxide_capacitance] * $pair_width * $pair_length * [dict get $sizing pair_count]
    + [dict get $solver tap_wiring] + [dict get $solver inner_shunt]}]
set tap_inner [atalaia::divider::inner_load $tap_m $tap_n [dict get $solver inner_shunt] \
    [dict get $solver divider_parasitics]]

proc tap_case {name high low} {
    set path [file join $::scratch $name.spice]
    set channel [open $path w]
    puts $channel "* $name\n.subckt divider_cap VDC VSS VCRESC"
    puts $channel "XCH VDC VCRESC cap_cmim w=${high}u l=${high}u"
    puts $channel "XCL VCRESC VSS cap_cmim w=${low}u l=${low}u"
    puts $channel ".ends divider_cap\n.end"
    close $channel
    return $path
}

proc side_of {name} {
    lindex [dict get [lindex [lsearch -index 1 -inline -all [lmap device \
        [dict get [atalaia::spice::read_subckt $::committed_path divider_cap] devices] \
        {list $device [dict get $device name]}] $name] 0 0] params] 1
}

set committed_path [file join $root designs onoff_monitor onoff_monitor.spice]

test netlist-tap-1 {the committed tap capacitors divide by k within 0.5 % with the loads counted} -body {
    set ratio [atalaia::netlist::check_tap_ratio $committed_path $tap_k $tap_load $tap_inner]
    expr {abs($ratio / $tap_k - 1.0) <= 0.005}
} -result 1

test netlist-tap-2 {the capacitors swapped, as first written in the plan, fail} -body {
    set high [expr {[side_of XCH] * 1e6}]
    set low [expr {[side_of XCL] * 1e6}]
    atalaia::netlist::check_tap_ratio [tap_case swapped $low $high] $tap_k $tap_load $tap_inner
} -returnCodes error -match glob -result {divider_cap divides by 0.5*, not k = 0.42857 within 0.5 %}

test netlist-tap-3 {a ratio 0.4 % off passes and one 0.6 % off fails} -body {
    set low [expr {[side_of XCL] * 1e6}]
    set results {}
    foreach error {0.004 0.006} {
        # C_VDC for a ratio k (1 + error): C_VDC = k (1 + e) (C_VSS + load) / (1 - k (1 + e))
        set c_low [atalaia::netlist::mim_capacitance $low]
        set target [expr {$tap_k * (1.0 + $error)}]
        set c_high [expr {$target * ($c_low + $tap_load + $tap_inner) / (1.0 - $target)}]
        set side [atalaia::netlist::mim_side $c_high]
        lappend results [catch {atalaia::netlist::check_tap_ratio [tap_case off_$error $side $low] \
            $tap_k $tap_load $tap_inner}]
    }
    set results
} -result {0 1}

test netlist-tap-4 {a divider_cap with one capacitor fails} -body {
    set path [file join $scratch single.spice]
    set channel [open $path w]
    puts $channel "* single\n.subckt divider_cap VDC VSS VCRESC\nXCH VDC VCRESC cap_cmim w=20u l=20u\n.ends divider_cap\n.end"
    close $channel
    atalaia::netlist::check_tap_ratio $path $tap_k $tap_load $tap_inner
} -returnCodes error -result {divider_cap needs one capacitor from the tap to each rail}

test netlist-tap-5 {a capacitor between the rails fails} -body {
    set path [file join $scratch rails.spice]
    set channel [open $path w]
    puts $channel "* rails\n.subckt divider_cap VDC VSS VCRESC\nXCH VDC VSS cap_cmim w=20u l=20u\nXCL VCRESC VSS cap_cmim w=20u l=20u\n.ends divider_cap\n.end"
    close $channel
    atalaia::netlist::check_tap_ratio $path $tap_k $tap_load $tap_inner
} -returnCodes error -result {divider_cap: XCH joins VDC and VSS, not the tap and a rail}

test netlist-tap-6 {a garbled capacitor size fails} -body {
    atalaia::netlist::check_tap_ratio [tap_case garbled 20x 20] $tap_k $tap_load $tap_inner
} -returnCodes error -match glob -result {*garbled*}

test netlist-tap-7 {the MIM capacitance of a side inverts mim_side} -body {
    expr {abs([atalaia::netlist::mim_capacitance [atalaia::netlist::mim_side 1e-12]] - 1e-12) < 2e-15}
} -result 1
