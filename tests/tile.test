# ------------------------------------------------------------------------------
# tile.test   unit check, device sorting, centroid placement and plans
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import -force ::tcltest::*

source [file join [file dirname [info script]] .. tool lib spice.tcl]
source [file join [file dirname [info script]] .. tool lib tile.tcl]

set cases [file join [file dirname [info script]] cases]
set monitor [file join [file dirname [info script]] cases hyst_mirror_b15.spice]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc unit {name nets {w 1e-6} {l 5e-6} {model sg13_hv_pmos} {extra {}}} {
    dict create name $name line 0 nets $nets model $model \
        params [dict merge [dict create w $w l $l] $extra]
}

# A subcircuit of count units split between two groups.
proc units_of {first second} {
    set devices {}
    for {set i 0} {$i < $first} {incr i} {
        lappend devices [unit XA_$i {A B VDC VDC}]
    }
    for {set i 0} {$i < $second} {incr i} {
        lappend devices [unit XB_$i {B A VDC VDC}]
    }
    dict create ports {A B VDC} devices $devices
}

proc members {devices prefix} {
    set indices {}
    set i 0
    foreach device $devices {
        if {[string match ${prefix}* [dict get $device name]]} {
            lappend indices $i
        }
        incr i
    }
    return $indices
}

proc rounded {values} {
    lmap value $values {format %.3f $value}
}

# ------------------------------------------------------------------------------
# Unit check
# ------------------------------------------------------------------------------

test tile-units-1 {64 units, the most the array accepts} -body {
    llength [atalaia::tile::units [units_of 32 32]]
} -result 64

test tile-units-2 {65 units, one past what the array accepts} -body {
    atalaia::tile::units [units_of 33 32]
} -returnCodes error -result {65 units, the array accepts at most 64}

test tile-units-3 {a unit of another width fails} -body {
    atalaia::tile::units [dict create ports {A B VDC} devices [list \
        [unit XA_1 {A B VDC VDC}] [unit XA_2 {A B VDC VDC} 2e-6]]]
} -returnCodes error -match glob -result {XA_2: * differs from the unit *}

test tile-units-4 {m above 1 fails} -body {
    atalaia::tile::units [dict create ports {A B VDC} devices [list \
        [unit XA_1 {A B VDC VDC} 1e-6 5e-6 sg13_hv_pmos {m 2}]]]
} -returnCodes error -result {XA_1: m = 2, write each unit on a line of its own}

test tile-units-5 {three terminals fail} -body {
    atalaia::tile::units [atalaia::spice::read_subckt \
        [file join $cases tile_three_terminals.spice] hyst_mirror]
} -returnCodes error -result {XM5_1: 3 terminals, a unit has four (d g s b)}

test tile-units-6 {a model that is not in the kit fails} -body {
    atalaia::tile::units [atalaia::spice::read_subckt \
        [file join $cases tile_nokit_model.spice] hyst_mirror]
} -returnCodes error -match glob -result {XM4_1: model nokit_pmos is not a unit device*}

test tile-units-7 {a unit without a length fails} -body {
    atalaia::tile::units [dict create ports {A} devices [list \
        [dict create name XA_1 line 0 nets {A A A A} model sg13_hv_pmos params {w 1e-6}]]]
} -returnCodes error -result {XA_1: no l}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

test tile-plan-1 {a B = 15 tile: every unit placed once, 4 x 8} -body {
    set devices [atalaia::tile::units [atalaia::spice::read_subckt $monitor hyst_mirror]]
    set grid [atalaia::tile::plan $devices 8]
    set placed [lsort -integer [lsearch -all -inline -not [concat {*}$grid] -1]]
    list [llength $grid] [llength [lindex $grid 0]] [llength $placed] \
         [expr {$placed eq [lsort -integer [lsort -unique $placed]]}]
} -result {4 8 32 1}

test tile-plan-2 {a B = 15 tile: M5 and M6 centroids within 0.05 pitch of the centre} -body {
    set devices [atalaia::tile::units [atalaia::spice::read_subckt $monitor hyst_mirror]]
    set grid [atalaia::tile::plan $devices 8]
    set worst 0.0
    foreach prefix {XM5_ XM6_} {
        foreach offset [atalaia::tile::centroid $grid [members $devices $prefix]] {
            set worst [expr {max($worst, abs($offset))}]
        }
    }
    expr {$worst < 0.05}
} -result 1

test tile-plan-3 {the diode loads M4 and M7 sit beside the centre} -body {
    set devices [atalaia::tile::units [atalaia::spice::read_subckt $monitor hyst_mirror]]
    set grid [atalaia::tile::plan $devices 8]
    concat [rounded [atalaia::tile::centroid $grid [members $devices XM4_]]] \
           [rounded [atalaia::tile::centroid $grid [members $devices XM7_]]]
} -result {-0.500 -0.500 0.500 0.500}

test tile-plan-4 {even groups sit exactly on the centre} -body {
    set devices [dict get [units_of 12 4] devices]
    set grid [atalaia::tile::plan $devices 4]
    concat [rounded [atalaia::tile::centroid $grid [members $devices XA_]]] \
           [rounded [atalaia::tile::centroid $grid [members $devices XB_]]]
} -result {0.000 0.000 0.000 0.000}

test tile-plan-5 {the smaller group takes the centre, groups given small first} -body {
    set devices [dict get [units_of 2 14] devices]
    set grid [atalaia::tile::plan $devices 4]
    list [lindex $grid 1 1] [lindex $grid 2 2]
} -result {0 1}

test tile-plan-6 {the smaller group takes the centre, groups given large first} -body {
    set devices [dict get [units_of 14 2] devices]
    set grid [atalaia::tile::plan $devices 4]
    list [lindex $grid 1 1] [lindex $grid 2 2]
} -result {14 15}

test tile-plan-7 {spare slots are dummies} -body {
    set devices [dict get [units_of 3 2] devices]
    llength [lsearch -all [concat {*}[atalaia::tile::plan $devices 4]] -1]
} -result 3

test tile-plan-8 {a column count below 1 fails} -body {
    atalaia::tile::plan [dict get [units_of 2 2] devices] 0
} -returnCodes error -result {columns must be an integer of at least 1}

test tile-plan-9 {the plan is the same on two runs} -body {
    set devices [atalaia::tile::units [atalaia::spice::read_subckt $monitor hyst_mirror]]
    expr {[atalaia::tile::plan $devices 8] eq [atalaia::tile::plan $devices 8]}
} -result 1

# ------------------------------------------------------------------------------
# Centroids of matched groups, groups given in both orders
# ------------------------------------------------------------------------------

# A subcircuit of units split between two groups, the B group first.
proc units_of_reversed {first second} {
    set devices {}
    for {set i 0} {$i < $second} {incr i} {
        lappend devices [unit XB_$i {B A VDC VDC}]
    }
    for {set i 0} {$i < $first} {incr i} {
        lappend devices [unit XA_$i {A B VDC VDC}]
    }
    dict create ports {A B VDC} devices $devices
}

foreach {case first second} {1 8 4  2 4 8  3 6 6  4 10 2  5 8 8} {
    foreach {order maker} {given units_of reversed units_of_reversed} {
        test tile-centroid-$case-$order "groups of $first and $second units, $order order: both centroids on the centre" -body {
            set devices [dict get [$maker $first $second] devices]
            lassign [atalaia::tile::shape [llength $devices] 8] rows columns
            set grid [atalaia::tile::plan $devices $columns]
            concat [rounded [atalaia::tile::centroid $grid [members $devices XA_]]] \
                   [rounded [atalaia::tile::centroid $grid [members $devices XB_]]]
        } -result {0.000 0.000 0.000 0.000}
    }
}

# ------------------------------------------------------------------------------
# Rows: capacity and wrapping
# ------------------------------------------------------------------------------

test tile-row-1 {short units: the column limit holds a row} -body {
    atalaia::tile::capacity 2.5 340 8
} -result 8

test tile-row-2 {long units: the row width holds a row, two dummies counted} -body {
    atalaia::tile::capacity 41.5 340 8
} -result 6

test tile-row-3 {a unit and its two dummies that do not fit a row fail} -body {
    atalaia::tile::capacity 121.5 340 8
} -returnCodes error -result {a unit of pitch 121.5 um and its two dummies do not fit a row of 340 um}

test tile-row-4 {as many units as a row holds stay in one row} -body {
    atalaia::tile::shape 8 8
} -result {1 8}

test tile-row-5 {one unit past what a row holds wraps to a second row} -body {
    atalaia::tile::shape 9 8
} -result {2 5}

test tile-row-6 {the wrapped plan places every unit once in two rows} -body {
    set devices [dict get [units_of 5 4] devices]
    lassign [atalaia::tile::shape [llength $devices] 8] rows columns
    set grid [atalaia::tile::plan $devices $columns]
    set placed [lsort -integer [lsearch -all -inline -not [concat {*}$grid] -1]]
    list [llength $grid] [llength [lindex $grid 0]] $placed
} -result {2 5 {0 1 2 3 4 5 6 7 8}}

# ------------------------------------------------------------------------------
# Device sorting and blocks
# ------------------------------------------------------------------------------

test tile-classify-1 {transistors, capacitors and subcircuit instances are sorted} -body {
    set subckt [dict create ports {A B VDC VSS} devices [list \
        [unit XP {A B VDC VDC}] \
        [unit XN {A B VSS VSS} 2e-6 1e-6 sg13_hv_nmos] \
        [dict create name XC line 0 nets {A VSS} model cap_cmim params {w 5e-6 l 5e-6}] \
        [dict create name XLOAD line 0 nets {A B VDC} model hyst_mirror params {}]]]
    set sorted [atalaia::tile::classify $subckt {hyst_mirror comparator}]
    lmap key {mos caps instances} {lmap device [dict get $sorted $key] {dict get $device name}}
} -result {{XP XN} XC XLOAD}

test tile-classify-2 {a model that is neither the kit's nor a subcircuit fails} -body {
    atalaia::tile::classify [atalaia::spice::read_subckt \
        [file join $cases tile_nokit_nmos.spice] hyst_mirror] {hyst_mirror}
} -returnCodes error -result {XM1: model nokit_nmos is neither a device the tile draws (sg13_hv_pmos, sg13_hv_nmos, cap_cmim) nor a subcircuit of the netlist}

test tile-classify-3 {a capacitor with three terminals fails} -body {
    atalaia::tile::classify [dict create ports {A} devices [list \
        [dict create name XC line 0 nets {A B C} model cap_cmim params {w 5e-6 l 5e-6}]]] {}
} -returnCodes error -result {XC: 3 terminals, a cap_cmim has 2}

test tile-classify-4 {the subcircuits of the monitor netlist are found} -body {
    atalaia::tile::subcircuits [file join [file dirname [info script]] .. designs onoff_monitor onoff_monitor.spice]
} -result {reference ref_ok timer_cap divider divider_cap hyst_mirror comparator output_stage onoff_monitor}

test tile-blocks-1 {units of one model, W and L form a block, in order of first use} -body {
    set devices [list [unit XA {A B VDC VDC}] [unit XN {A B VSS VSS} 1e-6 5e-6 sg13_hv_nmos] \
        [unit XB {B A VDC VDC}] [unit XC {B A VDC VDC} 2e-6]]
    lmap block [atalaia::tile::blocks $devices] {
        list [dict get $block model] [llength [dict get $block devices]]
    }
} -result {{sg13_hv_pmos 2} {sg13_hv_nmos 1} {sg13_hv_pmos 1}}

test tile-blocks-2 {65 units of one block fail} -body {
    atalaia::tile::blocks [dict get [units_of 33 32] devices]
} -returnCodes error -result {65 units of sg13_hv_pmos W = 1 um L = 5 um, a block accepts at most 64}

# ------------------------------------------------------------------------------
# Wells and the width choice of a plan
# ------------------------------------------------------------------------------

test tile-wells-1 {PMOS all in one well are ringed by an n-tap on it} -body {
    set bodies [atalaia::tile::wells mirror {A B VDC} [dict get [units_of 2 2] devices] 0]
    list [dict get $bodies all_common] [dict get $bodies ring_kind] [dict get $bodies ring_net] \
        [dict get $bodies kinds]
} -result {1 pmos VDC pmos}

test tile-wells-2 {a PMOS with its body neither on the common well nor on its source fails} -body {
    atalaia::tile::wells odd {A B VDC X} [list [unit XA {A B VDC VDC}] [unit XB {A B VDC X}]] 0
} -returnCodes error -result {XB: body on X, neither the common well VDC nor its source}

test tile-better-1 {the smaller of two shaped plans is kept, given first} -body {
    atalaia::tile::better {area 100.0 shaped 1} {area 200.0 shaped 1}
} -result 1

test tile-better-2 {the smaller of two shaped plans is kept, given second} -body {
    atalaia::tile::better {area 200.0 shaped 1} {area 100.0 shaped 1}
} -result 0

test tile-better-3 {a shaped plan beats a smaller one outside the aspect rule} -body {
    list [atalaia::tile::better {area 300.0 shaped 1} {area 100.0 shaped 0}] \
         [atalaia::tile::better {area 100.0 shaped 0} {area 300.0 shaped 1}]
} -result {1 0}

# ------------------------------------------------------------------------------
# Ports the level above leaves alone
# ------------------------------------------------------------------------------

test tile-local-1 {a port on a parent port or a used port of another tile is joined} -body {
    atalaia::tile::local_ports [file join $cases tile_local.spice] leaf
} -result {C D}

test tile-local-2 {a port on another tile's unused port is still joined when its own tile uses it} -body {
    atalaia::tile::local_ports [file join $cases tile_local.spice] other
} -result {}

test tile-local-3 {a subcircuit that nothing places has no local port} -body {
    atalaia::tile::local_ports [file join $cases tile_local.spice] top
} -result {}

test tile-local-4 {an unknown subcircuit is an error} -body {
    atalaia::tile::local_ports [file join $cases tile_local.spice] nokit_leaf
} -returnCodes error -match glob -result {no subcircuit nokit_leaf in *}

test tile-local-5 {used ports reach through a subcircuit instance} -body {
    set path [file join $cases tile_local.spice]
    list [atalaia::tile::used_ports $path top [atalaia::tile::subcircuits $path]] \
         [atalaia::tile::used_ports $path other [atalaia::tile::subcircuits $path]]
} -result {{VSS IN} {VSS P}}
