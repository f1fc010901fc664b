# ------------------------------------------------------------------------------
# mirror_tile.tcl   Magic script: unit-device mirror tile with ring
# ------------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         tool/layout/mirror_tile.tcl
# TILE_NETLIST, TILE_CELL, TILE_GDS and TILE_MAG override the defaults below.

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib spice.tcl]
source [file join $here .. lib tile.tcl]

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

set netlist [setting TILE_NETLIST designs/onoff_monitor/onoff_monitor.spice]
set cell    [setting TILE_CELL    hyst_mirror]
set gds     [setting TILE_GDS     build/gds/$cell.gds]
set mag     [setting TILE_MAG     build/layout/$cell.mag]

# ------------------------------------------------------------------------------
# Geometry, um
# ------------------------------------------------------------------------------
# Offsets of the unit's terminals come from the kit generator's drawing of a
# one-finger device with the gate contact on top only: drain strip on the
# left, source strip on the right.

array set rule {
    columns        8
    pitch_x        6.5
    track_pitch    0.7
    track_width    0.4
    via            0.3
    stub_sd        0.26
    stub_gate      0.3
    sd_offset      2.69
    diffusion_half 2.84
    sd_bottom     -0.525
    sd_top         0.335
    gate_bottom    0.545
    gate_top       0.705
    clearance      0.4
    rail_pitch     0.9
    rail_width     0.4
    ring_gap       1.2
    ring_diffusion 0.5
    well_surround  0.95
}

array set flavour {
    sg13_hv_pmos {generator sg13g2::sg13_hv_pmos contact hvnsc diffusion hvnsd well nwell}
    sg13_hv_nmos {generator sg13g2::sg13_hv_nmos contact hvpsc diffusion hvpsd well {}}
}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc um {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
               [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# The kit's via procedures read the box in internal units.
proc via_at {kind x y} {
    set half [expr {$::rule(via) / 2.0}]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
               [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    units internal
    if {$kind == 1} {
        sg13g2::via1_draw horz
    } else {
        sg13g2::via2_draw
    }
    units microns
}

# ------------------------------------------------------------------------------
# Tile
# ------------------------------------------------------------------------------

proc build_tile {netlist cell gds mag} {
    global rule flavour

    set subckt [atalaia::spice::read_subckt $netlist $cell]
    set units [atalaia::tile::units $subckt]
    set ports [dict get $subckt ports]
    set grid [atalaia::tile::plan $units $rule(columns)]
    set rows [llength $grid]

    # one well and one unit device
    set first [lindex $units 0]
    set model [dict get $first model]
    set well_net [lindex [dict get $first nets] 3]
    foreach unit $units {
        if {[lindex [dict get $unit nets] 3] ne $well_net} {
            error "[dict get $unit name]: body on [lindex [dict get $unit nets] 3], the tile has one well on $well_net"
        }
    }
    if {$well_net ni $ports} {
        error "body net $well_net is not a port of $cell"
    }
    array set kind $flavour($model)
    set params [dict get $first params]
    set width [expr {[dict get $params w] * 1e6}]
    set length [expr {[dict get $params l] * 1e6}]
    if {abs($width - 1.0) > 1e-6 || $length < 1.0 - 1e-6 || $length > 5.0 + 1e-6} {
        error "unit W/L $width/$length um: the tile geometry is drawn for W = 1 um and L from 1 um to 5 um"
    }
    # the strips sit 0.19 um outside the gate and the diffusion ends 0.34 um
    # outside it, as the generator draws a one-finger device
    set rule(sd_offset)      [expr {$length / 2.0 + 0.19}]
    set rule(diffusion_half) [expr {$length / 2.0 + 0.34}]
    set rule(pitch_x)        [expr {$length + 1.5}]

    # dummies at both row ends, all terminals on the well net
    set dummy_nets [list $well_net $well_net $well_net $well_net]
    set placed {}
    for {set r 0} {$r < $rows} {incr r} {
        set row [list [list dummy $dummy_nets]]
        foreach index [lindex $grid $r] {
            if {$index < 0} {
                lappend row [list dummy $dummy_nets]
            } else {
                set unit [lindex $units $index]
                lappend row [list [dict get $unit name] [dict get $unit nets]]
            }
        }
        lappend row [list dummy $dummy_nets]
        lappend placed $row
    }
    set columns [llength [lindex $placed 0]]

    # channel nets: source and drain of the row above, gate of the row below
    set all_nets {}
    for {set k 0} {$k <= $rows} {incr k} {
        set nets [list $well_net]
        if {$k < $rows} {
            foreach entry [lindex $placed $k] {
                lassign [lindex $entry 1] d g s b
                lappend nets $d $s
            }
        }
        if {$k > 0} {
            foreach entry [lindex $placed [expr {$k - 1}]] {
                lappend nets [lindex $entry 1 1]
            }
        }
        set channel($k) [lsort -unique $nets]
        lappend all_nets {*}$channel($k)
    }
    set all_nets [lsort -unique $all_nets]
    set tracks 0
    for {set k 0} {$k <= $rows} {incr k} {
        set tracks [expr {max($tracks, [llength $channel($k)])}]
    }

    # vertical positions
    set span [expr {($tracks - 1) * $rule(track_pitch)}]
    set half_track [expr {$rule(track_width) / 2.0}]
    set base(0) 0.0
    for {set r 0} {$r < $rows} {incr r} {
        set row_y($r) [expr {$base($r) + $span + $half_track + $rule(clearance) - $rule(sd_bottom)}]
        set base([expr {$r + 1}]) [expr {$row_y($r) + $rule(gate_top) + $rule(clearance) + $half_track}]
    }
    for {set k 0} {$k <= $rows} {incr k} {
        set i 0
        foreach net $channel($k) {
            set track_y($k,$net) [expr {$base($k) + $i * $rule(track_pitch)}]
            incr i
        }
    }

    # horizontal positions
    set x_first 0.0
    set x_last [expr {($columns - 1) * $rule(pitch_x)}]
    set rail_start [expr {$x_last + $rule(pitch_x) / 2.0}]
    set i 0
    foreach net $all_nets {
        set rail_x($net) [expr {$rail_start + $i * $rule(rail_pitch)}]
        incr i
    }
    set ring_left   [expr {$x_first - $rule(diffusion_half) - $rule(ring_gap)}]
    set ring_right  [expr {$rail_start + ($i - 1) * $rule(rail_pitch) + $rule(ring_gap)}]
    set ring_bottom [expr {$base(0) - $half_track - $rule(ring_gap)}]
    set ring_top    [expr {$base($rows) + $span + $half_track + $rule(ring_gap)}]

    # cell
    load $cell -silent
    box values 0 0 0 0
    set unit_cell [magic::gencell_makecell $kind(generator) \
        w $width l $length nf 1 m 1 topc 1 botc 0 guard 0 \
        viasrc 0 viadrn 0 viagate 0 doports 0]
    load $cell -silent

    # units and stubs
    array set span_x {}
    set dummy_count 0
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            lassign [lindex $placed $r $c] name nets
            lassign $nets d g s b
            set x [expr {$x_first + $c * $rule(pitch_x)}]
            set y $row_y($r)
            if {$name eq "dummy"} {
                set name XDUMMY_[incr dummy_count]
            }
            box values [um $x] [um $y] [um $x] [um $y]
            getcell $unit_cell child 0 0
            identify $name

            foreach {net offset} [list $d [expr {-$rule(sd_offset)}] $s $rule(sd_offset)] {
                set xs [expr {$x + $offset}]
                set ty $track_y($r,$net)
                rect metal1 [expr {$xs - $rule(stub_sd) / 2}] $ty \
                            [expr {$xs + $rule(stub_sd) / 2}] [expr {$y + $rule(sd_top)}]
                via_at 1 $xs $ty
                lappend span_x($r,$net) $xs
            }
            set k [expr {$r + 1}]
            set ty $track_y($k,$g)
            rect metal1 [expr {$x - $rule(stub_gate) / 2}] [expr {$y + $rule(gate_bottom)}] \
                        [expr {$x + $rule(stub_gate) / 2}] $ty
            via_at 1 $x $ty
            lappend span_x($k,$g) $x
        }
    }

    # tracks to their rails, the well net also to the ring
    for {set k 0} {$k <= $rows} {incr k} {
        foreach net $channel($k) {
            set ty $track_y($k,$net)
            set xs [list $rail_x($net)]
            if {[info exists span_x($k,$net)]} {
                lappend xs {*}$span_x($k,$net)
            }
            if {$net eq $well_net} {
                lappend xs $ring_left
                via_at 1 $ring_left $ty
            }
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - $rule(via) / 2}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + $rule(via) / 2}]
            rect metal2 $x1 [expr {$ty - $half_track}] $x2 [expr {$ty + $half_track}]
            via_at 2 $rail_x($net) $ty
            lappend rail_y($net) $ty
        }
    }

    # rails on metal3, ports labelled at the top
    foreach net $all_nets {
        set x $rail_x($net)
        set half [expr {$rule(rail_width) / 2}]
        set y1 [expr {[tcl::mathfunc::min {*}$rail_y($net)] - $rule(via) / 2}]
        set y2 [expr {$ring_top + $rule(well_surround)}]
        rect metal3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
        if {$net in $ports} {
            box values [um [expr {$x - $half}]] [um [expr {$y2 - 0.4}]] \
                       [um [expr {$x + $half}]] [um $y2]
            label $net c metal3
            port make [expr {[lsearch -exact $ports $net] + 1}]
            port use [expr {$net eq $well_net ? "power" : "signal"}]
        }
    }
    foreach net $ports {
        if {$net ni $all_nets} {
            error "port $net of $cell has no device terminal"
        }
    }

    # guard ring in a cell of its own, so that a copy can lose it
    set ring_cell ${cell}_ring
    load $ring_cell -silent
    tech unlock *
    box values [um $ring_left] [um $ring_bottom] [um $ring_right] [um $ring_top]
    sg13g2::guard_ring_draw $kind(contact) $kind(diffusion)

    # The kit's ring diffusion is 0.3 um wide, which leaves its thick-oxide
    # cover under TGO.f (0.86 um) where no device widens it, so widen it.
    set half [expr {$rule(ring_diffusion) / 2}]
    foreach {x1 y1 x2 y2} [list \
            $ring_left $ring_bottom $ring_right $ring_bottom \
            $ring_left $ring_top $ring_right $ring_top \
            $ring_left $ring_bottom $ring_left $ring_top \
            $ring_right $ring_bottom $ring_right $ring_top] {
        rect $kind(diffusion) [expr {$x1 - $half}] [expr {$y1 - $half}] \
                              [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
    tech revert
    load $cell -silent
    box values 0 0 0 0
    getcell $ring_cell child 0 0 parent 0 0
    identify guard_ring

    if {$kind(well) ne ""} {
        set grow [expr {$rule(well_surround)}]
        rect $kind(well) [expr {$ring_left - $grow}] [expr {$ring_bottom - $grow}] \
                         [expr {$ring_right + $grow}] [expr {$ring_top + $grow}]
    }

    # outputs
    file mkdir [file dirname $gds] [file dirname $mag]
    load $cell -silent
    gds write $gds
    foreach written [list $cell $ring_cell $unit_cell] {
        load $written -silent
        save [file join [file dirname $mag] $written.mag]
    }
    puts "mirror_tile: $cell [llength $units] units, $dummy_count dummies, $rows x $columns, [llength $all_nets] nets"
    puts "mirror_tile: wrote $gds"
}

if {[catch {build_tile $netlist $cell $gds $mag} message]} {
    puts stderr "mirror_tile: $message"
    exit 1
}
exit 0
