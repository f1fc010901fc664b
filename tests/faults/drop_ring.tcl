# ------------------------------------------------------------------------------
# drop_ring.tcl   deliberate test bug: comparator ring out of the monitor
# ------------------------------------------------------------------------------
# Deletes the guard ring of the comparator as the built monitor holds it
# (XCMP) in a copy of the project, and writes only build/gds/onoff_monitor.gds
# again. make rings must then fail. The kit's drc does not, because other
# substrate ties are within reach of the comparator's devices.

proc give_up {message} {
    puts stderr "drop_ring: $message"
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
if {"comparator" ni [cellname list children onoff_monitor]} {
    give_up "onoff_monitor holds no comparator"
}

# ring deleted in the cell that the monitor uses
load comparator -silent
select top cell
if {"guard_ring" ni [instance list children]} {
    give_up "no guard_ring in comparator"
}
select cell guard_ring
delete

load onoff_monitor -silent
gds write ../gds/onoff_monitor.gds
puts "drop_ring: deleted guard_ring of comparator in onoff_monitor"
exit 0
