# ------------------------------------------------------------------------------
# drop_unit.tcl   deliberate test bug: one B unit out of the monitor
# ------------------------------------------------------------------------------
# Deletes the first M5 unit of hyst_mirror as the built monitor holds it
# (XCMP/XLOAD) in a copy of the project, and writes only
# build/gds/onoff_monitor.gds again. lvs of onoff_monitor must then fail.

proc give_up {message} {
    puts stderr "drop_unit: $message"
    exit 1
}

cd build/layout
if {![file readable onoff_monitor.mag]} {
    give_up "no build/layout/onoff_monitor.mag; run make layout first"
}
load onoff_monitor -silent

# Subcells below the first level are read only when expanded.
select top cell
expand

# hyst_mirror reached through the monitor
if {"comparator" ni [cellname list children onoff_monitor]} {
    give_up "onoff_monitor holds no comparator"
}
if {"hyst_mirror" ni [cellname list children comparator]} {
    give_up "comparator holds no hyst_mirror"
}

# unit deleted in the cell that the monitor uses
load hyst_mirror -silent
select top cell
set victims [lsort -dictionary [lsearch -all -inline [instance list children] XM5_*]]
if {[llength $victims] == 0} {
    give_up "no M5 unit in hyst_mirror"
}
select cell [lindex $victims 0]
delete

load onoff_monitor -silent
gds write ../gds/onoff_monitor.gds
puts "drop_unit: deleted [lindex $victims 0] of hyst_mirror in onoff_monitor"
exit 0
