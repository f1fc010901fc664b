# ------------------------------------------------------------------------------
# tile.tcl   Magic script: one subcircuit of the netlist laid out as a tile
# ------------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         tool/layout/tile.tcl < /dev/null
# TILE_NETLIST, TILE_CELL, TILE_GDS and TILE_MAG override the defaults below.
# Subcircuit instances are placed from the layouts beside TILE_MAG, so a tile
# is built after the tiles it instantiates. The floorplan is described in
# doc/layout.rst; its rows, tracks, rails and ring are planned by
# atalaia::tile (tool/lib/tile.tcl), which the area estimate shares.

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib spice.tcl]
source [file join $here .. lib tile.tcl]
source [file join $here draw.tcl]

set netlist [setting TILE_NETLIST designs/onoff_monitor/onoff_monitor.spice]
set cell    [setting TILE_CELL    hyst_mirror]
set gds     [setting TILE_GDS     build/gds/$cell.gds]
set mag     [setting TILE_MAG     build/layout/$cell.mag]

# ------------------------------------------------------------------------------
# Geometry, um
# ------------------------------------------------------------------------------

# Metal2 tracks are 0.39 um wide, because a wider line asks 0.24 um beside it
# over a run of more than 1 um (M2.e), and the 0.63 um pitch leaves 0.24 um.
array set rule {
    columns        8
    row_width      340.0
    unit_gap       0.82
    segment_gap    1.5
    row_overhead   6.0
    track_pitch    0.63
    track_width    0.39
    track_space    0.5
    track_least    0.6
    via            0.3
    stub_sd        0.2
    stub_gate      0.3
    m1_space       0.18
    clearance      0.3
    rail_pitch     0.9
    rail_width     0.4
    rail_least     1.0
    tap_gap        0.8
    tap_diffusion  0.5
    tap_end        0.3
    ring_gap       1.2
    ring_diffusion 0.5
    well_surround  0.95
    reach          15.0
    dummy_length   1.0
    aspect         3.0
}

# A well of its own, around one unit and its tie, is drawn at the deck's
# least NWell enclosure of thick-oxide P+ and N+ Activ (NW.c1, NW.e1) and the
# least space between wells on different nets (NW.b1).
array set rule {
    island_surround 0.62
    island_space    1.8
}

# Least distance between the top of one row and the bottom of the next, by
# kind; the well surround is counted in the extent of a well row.
array set row_space {
    nmos,nmos       0.3
    pmos,pmos       0.3
    nmos,pmos       1.0
    nmos,island     1.0
    pmos,island     2.0
    island,island   2.0
    subcell,any     1.5
}

# Bias nets that must follow the rail on a falling supply, so their wiring
# may load nets held at VSS by a few femtofarads at most. Their devices are
# placed after the others, next to the PMOS rows, and their rails are kept a
# free pitch from any other.
set quiet {VBP}

array set flavour {
    sg13_hv_pmos {generator sg13g2::sg13_hv_pmos diff hvpdiff contact hvnsc diffusion hvnsd kind pmos}
    sg13_hv_nmos {generator sg13g2::sg13_hv_nmos diff hvndiff contact hvpsc diffusion hvpsd kind nmos}
}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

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

# Metal1 to Metal3 at one point, with a Metal2 pad of the least area.
proc via_stack {x y} {
    rect metal2 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    via_at 1 $x $y
    via_at 2 $x $y
}

# Bounding box of one layer of the loaded cell within a region, or {}.
proc layer_box {layer x1 y1 x2 y2} {
    select clear
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    select area $layer
    set found [select bbox]
    select clear
    if {[llength $found] != 4 || [lindex $found 0] >= [lindex $found 2]} {
        return {}
    }
    return $found
}

# ------------------------------------------------------------------------------
# Unit cells
# ------------------------------------------------------------------------------

# Draws a one-finger device with the gate contact at the bottom and measures
# it: diffusion, the two source/drain strips and the gate contact's Metal1,
# relative to the cell's origin.
proc unit_cell {model w l} {
    global flavour rule
    array set kind $flavour($model)
    box values 0 0 0 0
    # a gate contact short of the gate's ends leaves room for the stubs
    set polycov [expr {max(10, int(floor(100.0 * ($l - 0.3) / ($l - 0.14))))}]
    set name [magic::gencell_makecell $kind(generator) \
        w $w l $l nf 1 m 1 topc 0 botc 1 guard 0 polycov $polycov \
        viasrc 0 viadrn 0 viagate 0 doports 0]
    load $name -silent
    select top cell
    set bbox [box values]
    set big 1000
    set diff [layer_box $kind(diff) -$big -$big $big $big]
    lassign $diff dx1 dy1 dx2 dy2
    set gate_half [expr {$l / 2.0}]
    set left [layer_box m1 -$big $dy1 -$gate_half $dy2]
    set right [layer_box m1 $gate_half $dy1 $big $dy2]
    set gate [layer_box m1 -$big -$big $big $dy1]
    if {$diff eq "" || $left eq "" || $right eq "" || $gate eq ""} {
        error "$name: the generator's drawing of $model W = $w um L = $l um lacks a source/drain strip or gate contact"
    }
    # stubs take the outer edge of the strips, clear of the gate contact
    set stub_left [list [lindex $left 0] [expr {[lindex $left 0] + $rule(stub_sd)}]]
    set stub_right [list [expr {[lindex $right 2] - $rule(stub_sd)}] [lindex $right 2]]
    if {[lindex $gate 0] - [lindex $stub_left 1] < $rule(m1_space) - 1e-6 ||
        [lindex $stub_right 0] - [lindex $gate 2] < $rule(m1_space) - 1e-6} {
        error "$name: source/drain stubs come closer than $rule(m1_space) um to the gate contact"
    }
    return [dict create name $name model $model kind $kind(kind) bbox $bbox \
        diff $diff left $left right $right gate $gate \
        stub_left $stub_left stub_right $stub_right]
}

# A unit cell with its row kind and pitch: diffusion and the gap to the next,
# or for a well of its own, the well and the well spacing.
proc measured_unit {model w l kind} {
    global rule
    set unit [unit_cell $model $w $l]
    dict set unit kind $kind
    lassign [dict get $unit diff] dx1 dy1 dx2 dy2
    set span [expr {$dx2 - $dx1}]
    if {$kind eq "island"} {
        set gap [expr {2 * $rule(island_surround) + $rule(island_space)}]
    } else {
        set gap $rule(unit_gap)
    }
    dict set unit gap $gap
    dict set unit pitch [expr {$span + $gap}]
    return $unit
}

# ------------------------------------------------------------------------------
# Subcell pins
# ------------------------------------------------------------------------------

# Port labels of a written tile: name -> {x1 y1 x2 y2} in um, from its .mag.
proc mag_pins {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set scale 1.0
    if {[regexp -line {^magscale\s+(\d+)\s+(\d+)} $text -> num den]} {
        set scale [expr {double($num) / $den}]
    }
    set pins [dict create]
    set number {(-?[0-9]+)}
    set gap {[ \t]+}
    foreach line [split $text \n] {
        if {[regexp "^rlabel${gap}\\S+${gap}$number${gap}$number${gap}$number${gap}$number${gap}\\S+${gap}(\\S+)\$" \
                $line -> x1 y1 x2 y2 name] ||
            [regexp "^flabel${gap}\\S+${gap}(?:s${gap})?$number${gap}$number${gap}$number${gap}$number${gap}.*${gap}(\\S+)\$" \
                $line -> x1 y1 x2 y2 name]} {
            dict set pins $name [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale * 0.01}}]
        }
    }
    return $pins
}

# ------------------------------------------------------------------------------
# Tile
# ------------------------------------------------------------------------------

proc build_tile {netlist cell gds mag} {
    global rule row_space quiet flavour

    set subckt [atalaia::spice::read_subckt $netlist $cell]
    set ports [dict get $subckt ports]
    set local [atalaia::tile::local_ports $netlist $cell]
    set known [atalaia::tile::subcircuits $netlist]
    set sorted [atalaia::tile::classify $subckt $known]
    set layout_dir [file dirname $mag]
    set rules [dict create rule [array get rule] row_space [array get row_space] quiet $quiet]

    # capacitors: placed by tool/layout/mim.tcl over the transistors, both
    # plates brought down to Metal3 and strapped to the rails of their nets
    set caps {}
    set cap_nets {}
    if {[llength [dict get $sorted caps]]} {
        set mim [file join [file dirname [file normalize [info script]]] mim.tcl]
        if {![file readable $mim]} {
            set first [lindex [dict get $sorted caps] 0]
            error "[dict get $first name]: cap_cmim is not yet supported ([llength [dict get $sorted caps]] in $cell): tool/layout/mim.tcl is not there"
        }
        source $mim
        lassign [atalaia::tile::capacitors $sorted] caps cap_nets
    }

    # subcells: their ports and written layouts
    set subcells {}
    foreach instance [dict get $sorted instances] {
        set name [dict get $instance name]
        set model [dict get $instance model]
        if {$model eq $cell} {
            error "$name: $cell instantiates itself"
        }
        set child_ports [dict get [atalaia::spice::read_subckt $netlist $model] ports]
        set nets [dict get $instance nets]
        if {[llength $nets] != [llength $child_ports]} {
            error "$name: [llength $nets] nets on $model, which has [llength $child_ports] ports"
        }
        set path [file join $layout_dir $model.mag]
        if {![file readable $path]} {
            error "$name: no layout of $model at $path; build its tile first"
        }
        set pins [mag_pins $path]
        foreach port $child_ports {
            if {![dict exists $pins $port]} {
                error "$name: $path has no label for port $port of $model"
            }
        }
        lappend subcells [dict create name $name model $model path $path \
            ports $child_ports nets $nets pins $pins]
    }

    # wells, blocks and the ring
    set mos [dict get $sorted mos]
    set bodies [atalaia::tile::wells $cell $ports $mos [llength $subcells]]
    dict with bodies {}

    # The tile and its ring are made new in memory, so that no copy written
    # by an earlier run beside a subcell's layout is read in their place.
    units microns
    set fresh [list $cell]
    if {$ringed} {
        lappend fresh ${cell}_ring
    }
    foreach name $fresh {
        if {![cellname list exists $name]} {
            cellname create $name
        }
    }

    # unit cells, before any subcell is read, which may share them
    load $cell -silent
    set unit_cells {}
    set units {}
    foreach block $blocks kind $kinds {
        set model [dict get $block model]
        set w [expr {[dict get $block w] * 1e6}]
        set l [expr {[dict get $block l] * 1e6}]
        set unit [measured_unit $model $w $l $kind]
        lappend unit_cells [dict get $unit name]

        # A dummy only has to give the end unit its neighbour, so it is drawn
        # at the unit's width and a short length rather than at full length.
        set dummy {}
        if {[atalaia::tile::matched [dict get $block devices]]} {
            set dummy_l [expr {min($l, $rule(dummy_length))}]
            if {$dummy_l == $l} {
                set dummy $unit
            } else {
                set dummy [measured_unit $model $w $dummy_l $kind]
                lappend unit_cells [dict get $dummy name]
            }
        }
        lappend units [list $unit $dummy]
        load $cell -silent
    }

    # subcell layouts, read after the unit cells they may share
    set read {}
    foreach subcell $subcells {
        set model [dict get $subcell model]
        if {![cellname list exists $model]} {
            load [file rootname [dict get $subcell path]] -silent
        } else {
            load $model -silent
        }
        select top cell
        dict set subcell bbox [box values]
        lappend read $subcell
    }
    set subcells $read
    load $cell -silent

    # plan of least area over the widths worth trying
    set widths [atalaia::tile::widths $rules $blocks $units $subcells $caps]
    set setting [dict merge $bodies [dict create ports $ports units $units \
        subcells $subcells caps $caps cap_nets $cap_nets]]
    set plan [atalaia::tile::choose $rules $setting $widths]
    dict with plan {}

    # capacitors over the rows
    set cap_plan {}
    if {[llength $caps]} {
        set cap_plan [atalaia::mim::plan $caps $content_x1 $content_y1 $content_x2 $content_y2]
    }

    # ------------------------------------------------------------------
    # drawing
    # ------------------------------------------------------------------
    load $cell -silent
    set half_track [expr {$rule(track_width) / 2.0}]
    set half_rail [expr {$rule(rail_width) / 2.0}]
    array set span_x {}
    if {$ringed} {
        set rail_y($ring_net) [list $ring_top]
    }
    foreach port $alone {
        set rail_y($port) [list [expr {$edge_top - 2.0}]]
    }

    for {set r 0} {$r < $nrows} {incr r} {
        set row [lindex $rows $r]
        set kind [dict get $row kind]

        if {$kind eq "subcell"} {
            set subcell [dict get $row subcell]
            lassign [dict get $subcell bbox] bx1 by1 bx2 by2
            set ox [expr {-$bx1}]
            set oy [expr {[dict get $row_bottom $r] - $by1}]
            box values [um $ox] [um $oy] [um $ox] [um $oy]
            getcell [dict get $subcell model] child 0 0
            identify [dict get $subcell name]
            # pins up into the channel above
            set k [expr {$r + 1}]
            foreach port [dict get $subcell ports] net [dict get $subcell nets] {
                lassign [dict get $subcell pins $port] px1 py1 px2 py2
                set x [expr {$ox + ($px1 + $px2) / 2.0}]
                set ty [dict get $track_y $k,$net]
                rect metal3 [expr {$ox + $px1}] [expr {$oy + $py1}] [expr {$ox + $px2}] [expr {$ty + $rule(via) / 2 + 0.05}]
                via_at 2 $x $ty
                lappend span_x($k,$net) $x
            }
            continue
        }

        set dev_base [dict get $row_base $r]
        foreach segment [dict get $row segments] {
            foreach entry [dict get $segment entries] {
                lassign $entry name nets unit offset
                lassign $nets d g s body
                lassign [dict get $unit bbox] bx1 by1 bx2 by2
                lassign [dict get $unit diff] dx1 dy1 dx2 dy2
                lassign [dict get $unit left] lx1 ly1 lx2 ly2
                lassign [dict get $unit right] rx1 ry1 rx2 ry2
                lassign [dict get $unit gate] gx1 gy1 gx2 gy2
                lassign [dict get $unit stub_left] slx1 slx2
                lassign [dict get $unit stub_right] srx1 srx2
                set y [expr {$dev_base - $by1}]
                set x [expr {[dict get $segment x] + $offset}]
                box values [um $x] [um $y] [um $x] [um $y]
                getcell [dict get $unit name] child 0 0
                identify $name

                # stubs down to the tracks of the channel below
                foreach {net sx1 sx2 top} [list \
                        $d [expr {$x + $slx1}] [expr {$x + $slx2}] [expr {$y + $ly1 + 0.1}] \
                        $s [expr {$x + $srx1}] [expr {$x + $srx2}] [expr {$y + $ry1 + 0.1}] \
                        $g [expr {$x + ($gx1 + $gx2) / 2.0 - $rule(stub_gate) / 2.0}] \
                           [expr {$x + ($gx1 + $gx2) / 2.0 + $rule(stub_gate) / 2.0}] \
                           [expr {$y + $gy2}]] {
                    set ty [dict get $track_y $r,$net]
                    rect metal1 $sx1 $ty $sx2 $top
                    set xc [expr {($sx1 + $sx2) / 2.0}]
                    via_at 1 $xc $ty
                    lappend span_x($r,$net) $xc
                }

                # a well of its own, tied to the source through a tap above
                if {$kind eq "island"} {
                    set tap_y [dict get $row_tap $r]
                    set half [expr {$rule(tap_diffusion) / 2.0}]
                    set tx1 [expr {$x + $dx1}]
                    set tx2 [expr {$x + $dx2}]
                    tie_strip $flavour(sg13_hv_pmos) $tx1 $tx2 $tap_y
                    rect metal1 [expr {$x + $rx1}] [expr {$y + $ry2 - 0.1}] [expr {$x + $rx2}] [expr {$tap_y + 0.08}]
                    set grow $rule(island_surround)
                    rect nwell [expr {$tx1 - $grow}] [expr {$y + $dy1 - $grow}] \
                               [expr {$tx2 + $grow}] [expr {$tap_y + $half + $grow}]
                }
            }
        }

        # tie strip of the row, joined to its body rail
        if {[llength [lindex $strips $r]]} {
            set body [dict get $row_body $r]
            set tap_y [dict get $row_tap $r]
            lassign [lindex $strips $r] tx1 tx2
            set model [expr {$kind eq "nmos" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
            tie_strip $flavour($model) $tx1 $tx2 $tap_y
            rect metal1 [expr {min($tx1, [dict get $rail_x $body] - 0.2)}] [expr {$tap_y - 0.08}] \
                        [expr {max($tx2, [dict get $rail_x $body] + 0.2)}] [expr {$tap_y + 0.08}]
            via_stack [dict get $rail_x $body] $tap_y
            lappend rail_y($body) $tap_y
        }
    }

    # wells of the common PMOS rows, one for each run of such rows
    if {!$all_common} {
        set run {}
        for {set r 0} {$r <= $nrows} {incr r} {
            if {$r < $nrows && [dict get [lindex $rows $r] kind] eq "pmos"} {
                lappend run $r
                continue
            }
            if {[llength $run]} {
                set x1 1e9
                set x2 -1e9
                foreach k $run {
                    lassign [dict get $row_span $k] a z
                    set x1 [expr {min($x1, $a)}]
                    set x2 [expr {max($x2, $z)}]
                }
                set grow $rule(well_surround)
                rect nwell [expr {$x1 - $grow}] [dict get $row_lower [lindex $run 0]] \
                           [expr {$x2 + $grow}] [dict get $row_upper [lindex $run end]]
                set run {}
            }
        }
    }

    # tracks, to their rails or labelled where they stay
    for {set k 0} {$k <= $nrows} {incr k} {
        foreach net [lindex $channels $k] {
            set ty [dict get $track_y $k,$net]
            lassign [dict get $track_span $k,$net] x1 x2
            rect metal2 $x1 [expr {$ty - $half_track}] $x2 [expr {$ty + $half_track}]
            if {[dict exists $rail_x $net]} {
                via_at 2 [dict get $rail_x $net] $ty
                lappend rail_y($net) $ty
            } else {
                box values [um $x1] [um [expr {$ty - $half_track}]] [um $x2] [um [expr {$ty + $half_track}]]
                label $net c metal2
            }
        }
    }

    # the ring's net meets its rail where the rail crosses the ring's top
    if {$ringed} {
        via_stack [dict get $rail_x $ring_net] $ring_top
    }

    # capacitors and their straps to the rails
    set cap_cells {}
    dict for {name placed} $cap_plan {
        load $cell -silent
        atalaia::mim::draw $placed
        foreach cap $caps {
            if {[dict get $cap name] eq $name} {
                break
            }
        }
        foreach end {top bottom} {
            set net [dict get $cap $end]
            set pad [dict get $placed $end]
            atalaia::mim::strap $pad [dict get $rail_x $net]
            lappend rail_y($net) [lindex $pad 1]
        }
    }
    if {[llength $caps]} {
        set cap_cells [dict values $atalaia::mim::cells]
    }
    load $cell -silent

    # rails on metal3, labelled at their top; ports numbered in order
    # A rail that the level above does not join ends at its last via, so that
    # it loads its net and its neighbours no more than it must.
    foreach net $rail_nets {
        set x [dict get $rail_x $net]
        set y1 [expr {[tcl::mathfunc::min {*}$rail_y($net)] - $rule(via) / 2 - 0.05}]
        set y2 $edge_top
        if {($net ni $ports || $net in $local) && $net ni $alone} {
            set y2 [expr {[tcl::mathfunc::max {*}$rail_y($net)] + $rule(via) / 2 + 0.05}]
            set y2 [expr {max($y2, $y1 + $rule(rail_least))}]
        }
        rect metal3 [expr {$x - $half_rail}] $y1 [expr {$x + $half_rail}] $y2
        box values [um [expr {$x - $half_rail}]] [um [expr {$y2 - 0.4}]] \
                   [um [expr {$x + $half_rail}]] [um $y2]
        label $net c metal3
        if {$net in $ports} {
            port make [expr {[lsearch -exact $ports $net] + 1}]
            port use [expr {$net in [list $ring_net $well_net $substrate] ? "power" : "signal"}]
        }
    }

    # guard ring in a cell of its own
    set ring_cell {}
    if {$ringed} {
        set ring_cell ${cell}_ring
        set ring_model [expr {$ring_kind eq "nmos" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
        array set ring $flavour($ring_model)
        load $ring_cell -silent
        tech unlock *
        box values [um $ring_left] [um $ring_bottom] [um $ring_right] [um $ring_top]
        sg13g2::guard_ring_draw $ring(contact) $ring(diffusion)

        # The kit's ring diffusion is 0.3 um wide, which leaves its thick-oxide
        # cover under TGO.f (0.86 um), so widen it.
        set half [expr {$rule(ring_diffusion) / 2}]
        foreach {x1 y1 x2 y2} [list \
                $ring_left $ring_bottom $ring_right $ring_bottom \
                $ring_left $ring_top $ring_right $ring_top \
                $ring_left $ring_bottom $ring_left $ring_top \
                $ring_right $ring_bottom $ring_right $ring_top] {
            rect $ring(diffusion) [expr {$x1 - $half}] [expr {$y1 - $half}] \
                                  [expr {$x2 + $half}] [expr {$y2 + $half}]
        }
        tech revert
        load $cell -silent
        box values 0 0 0 0
        getcell $ring_cell child 0 0 parent 0 0
        identify guard_ring
    }

    if {$all_common} {
        set grow $rule(well_surround)
        rect nwell [expr {$ring_left - $grow}] [expr {$ring_bottom - $grow}] \
                   [expr {$ring_right + $grow}] [expr {$ring_top + $grow}]
    }

    # outputs
    file mkdir [file dirname $gds] $layout_dir
    load $cell -silent
    gds write $gds
    foreach written [concat [list $cell] $ring_cell [lsort -unique $unit_cells] $cap_cells] {
        load $written -silent
        save [file join $layout_dir $written.mag]
    }
    puts "tile: $cell [llength $mos] transistors in [llength $blocks] blocks, [llength $caps] capacitors, [llength $subcells] subcells, $dummy_count dummies, $nrows rows, [llength $all_nets] nets, [llength $rail_nets] rails"
    foreach port $alone {
        puts "tile: note: port $port of $cell has no device terminal; its pin is a rail alone"
    }
    puts "tile: wrote $gds"
}

# A tie strip from x1 to x2 at y: diffusion, contacts along it and Metal1.
proc tie_strip {flavour x1 x2 y} {
    global rule
    array set kind $flavour
    set half [expr {$rule(tap_diffusion) / 2.0}]
    rect $kind(diffusion) $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    rect metal1 [expr {$x1 + $rule(tap_end) - 0.05}] [expr {$y - 0.08}] \
                [expr {$x2 - $rule(tap_end) + 0.05}] [expr {$y + 0.08}]
    rect $kind(contact) [expr {$x1 + $rule(tap_end)}] [expr {$y - 0.08}] \
                        [expr {$x2 - $rule(tap_end)}] [expr {$y + 0.08}]
}


if {[catch {build_tile $netlist $cell $gds $mag} message]} {
    puts stderr "tile: $message"
    exit 1
}
exit 0
