# ------------------------------------------------------------------------------
# crossings.test   netlist option of the crossings script
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import -force ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file join $root benches onoff_monitor crossings.tcl]

# The script takes the project root from the working directory.
proc run_crossings {args} {
    global root script
    set here [pwd]
    cd $root
    set code [catch {exec tclsh $script {*}$args} message]
    cd $here
    list $code [lindex [split $message \n] 0]
}

test crossings-netlist-1 {a missing netlist stops the run before any bench} -body {
    run_crossings -netlist [file join $root build tests crossings none.spice]
} -match glob -result {1 {crossings.tcl: netlist */none.spice is missing or not readable}}

test crossings-netlist-2 {a netlist without onoff_monitor stops the run} -body {
    run_crossings -netlist [file join $root tests cases monitor_missing_top.spice]
} -match glob -result {1 {crossings.tcl: subcircuit onoff_monitor not found in *}}
