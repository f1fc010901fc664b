# ------------------------------------------------------------------------------
# wiring.test   wiring capacitance per net of an extracted tile
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import -force ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tool lib spice.tcl]
source [file join $root tool lib wiring.tcl]

set cases [file join $root tests cases]
set latch [file join $cases wiring_latch.spice]
set scratch [file join $root build tests wiring]
file mkdir $scratch

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# net total to_VSS to_nets, in fF to 1 aF
proc sums {path names} {
    set rows {}
    foreach result [atalaia::wiring::measure [atalaia::wiring::read $path] $names] {
        lappend rows [dict get $result net] {*}[lmap key {total ground other} {
            format %.3f [expr {[dict get $result $key] * 1e15}]
        }]
    }
    return $rows
}

# Capacitance on a port of the latch case from an ngspice AC run, in F: total
# and to VSS. The port is driven with 1 V at 1 MHz and the other ports held
# at 0 V, so the current through each held port is its coupling. The deck
# holds only the case's R and C lines, because the units need the kit.
proc ac_capacitance {path port} {
    global scratch
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set deck [list "* wiring test: AC current at $port of [file tail $path]" \
        ".subckt latch D1 D2 VDC" {*}[lsearch -all -inline -regexp $lines {^[CcRr]}] ".ends latch" \
        "X1 n_d1 n_d2 n_vdc latch"]
    set ports {D1 D2 VDC}
    foreach name $ports {
        lappend deck "V$name n_[string tolower $name] 0 dc 0 ac [expr {$name eq $port}]"
    }
    lappend deck .control "ac lin 1 1meg 1meg" "let omega = 2 * pi * 1e6" \
        "let total = -imag(i(v$port)) / omega"
    set held {}
    foreach name $ports {
        if {$name ne $port} {
            lappend held "imag(i(v$name))"
        }
    }
    lappend deck "let held = ([join $held { + }]) / omega" "print total held" .endc .end

    set file [file join $scratch ac_$port.sp]
    set channel [open $file w]
    puts $channel [join $deck \n]
    close $channel
    set output [exec ngspice -b $file 2>@1]
    foreach name {total held} {
        if {![regexp -line "^$name = (\\S+)" $output -> $name]} {
            error "no $name in the ngspice output of $file"
        }
    }
    list $total [expr {$total - $held}]
}

proc close_to {measured reference tolerance} {
    expr {abs($measured / $reference - 1.0) <= $tolerance}
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

test wiring-read-1 {a missing netlist fails} -body {
    atalaia::wiring::read [file join $cases wiring_missing.spice]
} -returnCodes error -match glob -result {extracted netlist */wiring_missing.spice not found*}

test wiring-read-2 {a garbled capacitor value fails with its line} -body {
    atalaia::wiring::read [file join $cases wiring_garbled.spice]
} -returnCodes error -match glob -result {*wiring_garbled.spice:9: garbled number '1.0x2e-14' on Cw1}

test wiring-read-3 {a net that is not in the netlist fails} -body {
    sums $latch {D1 D3}
} -returnCodes error -match glob -result {no net D3 in *wiring_latch.spice}

# ------------------------------------------------------------------------------
# Sums
# ------------------------------------------------------------------------------

test wiring-sum-1 {hand sums: a wire joins D1_1 to D1, floating metal is no ground} -body {
    sums $latch {D1 D2 VDC}
} -result {D1 30.000 2.000 28.000 D2 38.500 0.500 38.000 VDC 31.900 0.700 31.200}

test wiring-sum-2 {capacitors and wires in the other order give the same sums} -body {
    expr {[sums $latch {D1 D2 VDC d1_1}]
        eq [sums [file join $cases wiring_latch_reversed.spice] {D1 D2 VDC d1_1}]}
} -result 1

test wiring-sum-3 {an ngspice AC run measures the same D1 and D2} -body {
    set result {}
    foreach row [atalaia::wiring::measure [atalaia::wiring::read $latch] {D1 D2}] {
        lassign [ac_capacitance $latch [dict get $row net]] total ground
        lappend result [dict get $row net] [close_to [dict get $row total] $total 0.01] \
            [close_to [dict get $row ground] $ground 0.01]
    }
    set result
} -result {D1 1 1 D2 1 1}

# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

test wiring-command-1 {tool/atalaia wiring prints each net in fF} -body {
    set output [exec tclsh [file join $root tool atalaia] wiring $latch D2]
    regexp -inline -line {^\s+D2\s.*$} $output
} -result {{  D2                  38.500     0.500    38.000}}

test wiring-command-2 {tool/atalaia wiring exits 1 on a net that is not there} -body {
    list [catch {exec tclsh [file join $root tool atalaia] wiring $latch D3} message] \
        [lindex [split $message \n] 0]
} -match glob -result {1 {atalaia: no net D3 in *}}
