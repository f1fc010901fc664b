# ------------------------------------------------------------------------------
# netlist.test   monitor netlist writer
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import -force ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {spice design equations extract limits predict reference strings divider rate solve netlist} {
    source [file join $root tool lib $library.tcl]
}
set scratch [file join $root build tests netlist]
file mkdir $scratch
set cells [file join $root designs onoff_monitor cells.spice]
lassign [atalaia::solve::read_sizing [file join $root designs onoff_monitor sizing.tcl]] sizing predicted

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
