# ------------------------------------------------------------------------------
# mim_layout.tcl   Magic script: MIM capacitors of a subcircuit on rails
# ------------------------------------------------------------------------------
# Run from the project root with MIM_NETLIST and MIM_CELL set:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         tests/cases/mim_layout.tcl < /dev/null
# MIM_AREA (x1 y1 x2 y2, um) is the rectangle for the capacitors. An instance
# of another subcircuit is taken as a tile drawn beforehand, read from the
# .mag files in MIM_TILE_PATH, and its labelled rails carry its nets.

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. tool lib spice.tcl]
source [file join $here .. .. tool layout mim.tcl]

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    if {$default eq ""} {
        error "$name is not set"
    }
    return $default
}

array set rule {
    rail_gap    1.0
    rail_pitch  0.9
    rail_width  0.4
    label       0.4
    headroom    0.5
}

proc um {value} {
    format %.3f [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
               [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

proc build {} {
    global rule
    set netlist [setting MIM_NETLIST ""]
    set cell    [setting MIM_CELL ""]
    set gds     [setting MIM_GDS "build/mim/gds/$cell.gds"]
    set mag     [setting MIM_MAG "build/mim/layout"]
    set area    [setting MIM_AREA "0 0 100 100"]
    if {[llength $area] != 4} {
        error "MIM_AREA '$area' is not x1 y1 x2 y2"
    }

    set subckt [atalaia::spice::read_subckt $netlist $cell]
    set ports [dict get $subckt ports]

    # capacitors, and at most one tile
    set caps {}
    set tile {}
    foreach device [dict get $subckt devices] {
        set model [dict get $device model]
        if {[string match cap_* $model]} {
            lappend caps [atalaia::mim::device $device]
        } elseif {$tile eq "" && [info exists ::env(MIM_TILE_PATH)]} {
            set tile $device
        } else {
            error "[dict get $device name]: model $model is neither a MIM capacitor nor the tile"
        }
    }
    if {[llength $caps] == 0} {
        error "$cell holds no MIM capacitor"
    }

    load $cell -silent
    units microns
    set right [lindex $area 2]
    set top [lindex $area 3]
    array set rail_x {}
    array set rail_label {}

    # tile and the rails that its labels mark
    if {$tile ne ""} {
        set tile_cell [dict get $tile model]
        set tile_ports [dict get [atalaia::spice::read_subckt $netlist $tile_cell] ports]
        set tile_path [setting MIM_TILE_PATH ""]
        if {![file readable [file join $tile_path $tile_cell.mag]]} {
            error "tile $tile_cell: no $tile_cell.mag in $tile_path"
        }
        addpath $tile_path
        load $tile_cell -silent
        select top cell
        lassign [box values] tile_x1 tile_y1 tile_x2 tile_y2
        if {$tile_x2 <= $tile_x1 || $tile_y2 <= $tile_y1} {
            error "tile $tile_cell is empty"
        }
        set right [expr {max($right, $tile_x2)}]
        set top [expr {max($top, $tile_y2)}]

        # Magic's findlabel reports a missing label but raises no error, so
        # the box is set out of the tile first and must have moved.
        foreach port $tile_ports net [dict get $tile nets] {
            box values [um [expr {$tile_x2 + 100}]] 0 [um [expr {$tile_x2 + 101}]] 1
            findlabel $port
            if {[lindex [box values] 0] > $tile_x2 + 50} {
                error "tile $tile_cell has no label $port"
            }
            set rail_label($net) [box values]
            lassign $rail_label($net) x1 - x2 -
            set rail_x($net) [expr {($x1 + $x2) / 2.0}]
        }
        load $cell -silent
        box values 0 0 0 0
        getcell $tile_cell child 0 0
        identify [dict get $tile name]
    }

    # capacitors
    set placed [atalaia::mim::fill $caps {*}$area]
    foreach cap $caps {
        set name [dict get $cap name]
        foreach side {top bottom} {
            lappend pads([dict get $cap $side]) [dict get $placed $name $side]
        }
        puts "mim_layout: $name plate [dict get $placed $name plate] top [dict get $placed $name top] bottom [dict get $placed $name bottom]"
    }

    # new rails right of everything, labels above
    set next [expr {$right + $rule(rail_gap)}]
    set label_top [expr {$top + $rule(headroom) + $rule(label)}]
    foreach net [lsort [array names pads]] {
        if {![info exists rail_x($net)]} {
            set rail_x($net) $next
            set half [expr {$rule(label) / 2.0}]
            set rail_label($net) [list [expr {$next - $half}] [expr {$label_top - $rule(label)}] \
                                       [expr {$next + $half}] $label_top]
            set next [expr {$next + $rule(rail_pitch)}]
        }
    }

    # straps on Metal4, rails on Metal3 from the lowest strap to the label
    foreach net [array names pads] {
        set x $rail_x($net)
        set low [lindex $rail_label($net) 1]
        foreach pad $pads($net) {
            atalaia::mim::strap $pad $x
            set low [expr {min($low, [lindex $pad 1])}]
        }
        set half [expr {$rule(rail_width) / 2.0}]
        rect metal3 [expr {$x - $half}] [expr {$low - $half}] \
                    [expr {$x + $half}] [lindex $rail_label($net) 3]
    }

    # ports
    set index 0
    foreach port $ports {
        incr index
        if {![info exists rail_label($port)]} {
            error "port $port of $cell reaches no capacitor and no tile rail"
        }
        box values {*}$rail_label($port)
        label $port c metal3
        port make $index
    }

    # outputs. Magic renames a cell that is saved under a path, so the GDS
    # is written first and put in place once the .mag files are saved.
    file mkdir [file dirname $gds] $mag
    set written [list $cell {*}[lsort -unique [lmap cap $caps {
        atalaia::mim::kit_cell [dict get $cap w] [dict get $cap l]
    }]]]
    load $cell -silent
    gds write $gds.part
    foreach name $written {
        load $name -silent
        save [file join $mag $name.mag]
    }
    file rename -force $gds.part $gds
    puts "mim_layout: wrote $gds"
}

if {[catch {build} message]} {
    puts stderr "mim_layout: $message"
    exit 1
}
exit 0
