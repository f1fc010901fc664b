# ------------------------------------------------------------------------------
# extracted.tcl   monitor netlist extracted from a fresh layout
# ------------------------------------------------------------------------------

# The sizing holds the layout's divider parasitics, so the benches that test
# the tool's predictions run on the monitor as signoff extracts it.
proc extracted_monitor {root} {
    set log [file join $root build tests extracted.log]
    file mkdir [file dirname $log]
    exec make -C $root layout >& $log
    exec signoff extract [file join $root signoff onoff_monitor.toml] onoff_monitor >>& $log
    set path [file join $root build extracted onoff_monitor.spice]
    if {![file readable $path]} {
        error "signoff extract wrote no $path (see $log)"
    }
    return $path
}
