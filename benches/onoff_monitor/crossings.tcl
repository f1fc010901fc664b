# ------------------------------------------------------------------------------
# crossings.tcl   shortest benches at the corner crossings
# ------------------------------------------------------------------------------
# Run from the project root, outside CI:
#   tclsh benches/onoff_monitor/crossings.tcl ?-netlist PATH?

set root [pwd]
foreach library {spice design equations ngspice extract limits agreement} {
    source [file join $root tool lib $library.tcl]
}
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}

proc fail {message} {
    puts stderr "crossings.tcl: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

set netlist [file join $root designs onoff_monitor onoff_monitor.spice]
set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments option]
    switch -- $option {
        -netlist {
            if {[llength $arguments] == 0} {
                fail "-netlist needs a path"
            }
            set arguments [lassign $arguments netlist]
        }
        default {
            fail "unknown argument '$option' (usage: crossings.tcl ?-netlist PATH?)"
        }
    }
}
if {![file isfile $netlist] || ![file readable $netlist]} {
    fail "netlist $netlist is missing or not readable"
}

# Every bench places the monitor as 'XDUT VDC 0 VCTR onoff_monitor', so an
# extraction must keep that top cell and port order.
if {[catch {atalaia::spice::read_subckt $netlist onoff_monitor} monitor]} {
    fail $monitor
}
set ports [dict get $monitor ports]
if {[string toupper $ports] ne {VDC VSS VCTR}} {
    fail "onoff_monitor in $netlist has ports '$ports', the benches expect 'VDC VSS VCTR'"
}
puts "netlist $netlist"

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# crossing name, process, temperature, res and cap sections
set crossings {
    slow_cold            ss -20 bcs bcs
    fast_hot             ff  85 wcs wcs
    slow_cold_passive    ss -20 wcs wcs
    fast_hot_passive     ff  85 bcs bcs
}
set corners [dict create]
foreach {name process celsius res cap} $crossings {
    dict set corners $name [dict create process $process temp $celsius vdd 3.3 res $res cap $cap]
}

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

set runs {
    trip     {slow_cold slow_cold_passive fast_hot_passive}  500f {v_on v_off hysteresis}
    glitch   {slow_cold slow_cold_passive fast_hot_passive}  20f  {vctr_peak_fast vctr_peak_slow}
    low_rail {fast_hot}                                      500f {vctr_peak_below i_rail_1v55 vctr_before_fall vctr_after_fall}
}
foreach {bench names cload expected} $runs {
    set figures [atalaia::agreement::bench_runs ihp-sg13g2 $netlist \
        [file join $root benches onoff_monitor $bench.sp] $corners $names $cload $expected \
        [file join $root build crossings $bench]]
    dict for {name values} $figures {
        set cells {}
        foreach figure $expected {
            lappend cells "$figure [format %.4g [dict get $values $figure]]"
        }
        puts [format "%-9s %-18s %s" $bench $name [join $cells ", "]]
    }
}
