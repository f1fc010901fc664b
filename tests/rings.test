# ------------------------------------------------------------------------------
# rings.test   guard ring check of the monitor's tiles
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import -force ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]

# The cases are GDS2 text: a top cell monitor holding the tiles alpha and
# beta, each with one device and its ring cell TILE_ring. In the capacitor
# case a third tile gamma holds a Metal5 plate alone.
proc run_rings {path} {
    global root
    set rc [catch {
        exec klayout -b -r [file join $root tool layout rings.py] -rd gds=$path 2>@1
    } output options]
    set code 0
    if {$rc} {
        set code [lindex [dict get $options -errorcode] 2]
        if {$code eq ""} {
            set code 1
        }
    }
    return [list $code $output]
}

proc case {name} {
    return [file join $::cases rings_$name.gds.txt]
}

# ------------------------------------------------------------------------------
# Rings in place
# ------------------------------------------------------------------------------

test rings-1 {every tile inside its closed ring passes} -body {
    lassign [run_rings [case whole]] code output
    list $code [string match "*rings: 2 tiles of monitor, each inside its closed guard ring*" $output]
} -result {0 1}

test rings-8 {a tile of capacitors alone holds no Activ and passes without a ring} -body {
    lassign [run_rings [case capacitor]] code output
    list $code [regexp -line {^rings: gamma +holds no Activ and needs no ring$} $output] \
         [string match "*rings: 2 tiles of monitor, each inside its closed guard ring*" $output]
} -result {0 1 1}

# ------------------------------------------------------------------------------
# Rings lost or broken
# ------------------------------------------------------------------------------

test rings-2 {a tile without its ring fails and is named} -body {
    lassign [run_rings [case dropped]] code output
    list $code [string match "*FAILED: beta has no guard ring (beta_ring)*" $output] \
         [string match "*1 of 2 tiles of monitor failed*" $output]
} -result {1 1 1}

test rings-3 {a ring open on one side fails} -body {
    lassign [run_rings [case open]] code output
    list $code [string match "*FAILED: the guard ring of alpha is not one closed loop of Activ*" $output]
} -result {1 1}

test rings-4 {a device outside its ring fails} -body {
    lassign [run_rings [case outside]] code output
    list $code [string match "*FAILED: alpha has Activ outside its guard ring*" $output]
} -result {1 1}

# ------------------------------------------------------------------------------
# Bad input fails
# ------------------------------------------------------------------------------

test rings-5 {a missing file fails} -body {
    lassign [run_rings [file join $cases rings_absent.gds]] code output
    list $code [string match "*rings_absent.gds not found*" $output]
} -result {1 1}

test rings-6 {a garbled file fails} -body {
    lassign [run_rings [case garbled]] code output
    list $code [string match "*rings_garbled.gds.txt cannot be read*" $output]
} -result {1 1}

test rings-7 {a layout holding no tile fails} -body {
    lassign [run_rings [case flat]] code output
    list $code [string match "*monitor holds no tile*" $output]
} -result {1 1}
