# ------------------------------------------------------------------------------
# tile.tcl   Magic script: one subcircuit of the netlist laid out as a tile
# ------------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         tool/layout/tile.tcl < /dev/null
# TILE_NETLIST, TILE_CELL, TILE_GDS and TILE_MAG override the defaults below.
# Subcircuit instances are placed from the layouts beside TILE_MAG, so a tile
# is built after the tiles it instantiates. The floorplan is described in
# doc/layout.rst.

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

array set rule {
    columns        8
    row_width      340.0
    unit_gap       0.82
    segment_gap    1.5
    row_overhead   6.0
    track_pitch    0.63
    track_width    0.4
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

# NWell beyond the devices of a row: a well of its own for each unit, the
# common well unless it covers the whole tile, or none.
proc well_grow {kind all_common} {
    global rule
    if {$kind eq "island"} {
        return $rule(island_surround)
    }
    if {$kind eq "pmos" && !$all_common} {
        return $rule(well_surround)
    }
    return 0.0
}

proc row_space {a b} {
    global row_space
    if {$a eq "subcell" || $b eq "subcell"} {
        return $row_space(subcell,any)
    }
    if {[info exists row_space($a,$b)]} {
        return $row_space($a,$b)
    }
    return $row_space($b,$a)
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

proc unit_height {unit} {
    lassign [dict get $unit bbox] x1 y1 x2 y2
    expr {$y2 - $y1}
}

# A block is matched, and so gets an array with dummies, when it has two or
# more units and they are not all MOS capacitors (drain on source).
proc matched {block} {
    set devices [dict get $block devices]
    if {[llength $devices] < 2} {
        return 0
    }
    foreach device $devices {
        lassign [dict get $device nets] d g s
        if {$d ne $s} {
            return 1
        }
    }
    return 0
}

# A segment from entries {name nets unit}: each entry gets the offset of its
# cell origin from the segment's left end, the diffusions a unit gap apart.
proc segment {kind grid_rows entries} {
    set placed {}
    set x 0.0
    set previous {}
    foreach entry $entries {
        lassign $entry name nets unit
        lassign [dict get $unit diff] dx1 dy1 dx2 dy2
        if {$previous eq ""} {
            set x [expr {[dict get $unit gap] / 2.0 - $dx1}]
        } else {
            set x [expr {$x + $previous + [dict get $unit gap] - $dx1}]
        }
        set previous $dx2
        lappend placed [list $name $nets $unit $x]
    }
    set width [expr {$x + $previous + [dict get $unit gap] / 2.0}]
    dict create kind $kind grid_rows $grid_rows entries $placed width $width
}

# Left and right ends of a placed segment's diffusion.
proc segment_span {segment} {
    set x [dict get $segment x]
    lassign [lindex [dict get $segment entries] 0] - - first first_x
    lassign [lindex [dict get $segment entries] end] - - last last_x
    list [expr {$x + $first_x + [lindex [dict get $first diff] 0]}] \
         [expr {$x + $last_x + [lindex [dict get $last diff] 2]}]
}

# Tile widths worth planning: those at which an array gains a column or the
# capacitors' rows change, and steps about the side of a square of the
# estimated area, none under the longest device with its dummies or the
# widest capacitor plate.
proc tile_widths {blocks units caps longest estimate} {
    global rule
    set widths {}
    foreach block $blocks pair $units {
        lassign $pair unit dummy
        if {$dummy eq ""} {
            continue
        }
        set ends [expr {2 * [dict get $dummy pitch]}]
        for {set c 1} {$c <= min($rule(columns), [llength [dict get $block devices]])} {incr c} {
            lappend widths [expr {$ends + $c * [dict get $unit pitch]}]
        }
    }
    if {[llength $caps]} {
        lappend widths {*}[atalaia::mim::widths $caps]
    }
    set side [expr {sqrt($estimate)}]
    for {set step 6} {$step <= 25} {incr step} {
        lappend widths [expr {$side * $step / 10.0}]
    }
    set result [list $longest]
    foreach width $widths {
        if {$width > $longest && $width <= $rule(row_width)} {
            lappend result [format %.3f $width]
        }
    }
    lsort -real -unique $result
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
    global rule flavour

    set subckt [atalaia::spice::read_subckt $netlist $cell]
    set ports [dict get $subckt ports]
    set local [atalaia::tile::local_ports $netlist $cell]
    set known [atalaia::tile::subcircuits $netlist]
    set sorted [atalaia::tile::classify $subckt $known]
    set layout_dir [file dirname $mag]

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
        foreach device [dict get $sorted caps] {
            set cap [atalaia::mim::device $device]
            lappend caps $cap
            lappend cap_nets [dict get $cap top] [dict get $cap bottom]
        }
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

    # wells: NMOS on one substrate net, PMOS in the common well unless their
    # body is elsewhere, when the whole block goes to wells of their own
    set mos [dict get $sorted mos]
    set substrate {}
    set well_count [dict create]
    foreach device $mos {
        set body [lindex [dict get $device nets] 3]
        if {[dict get $device model] eq "sg13_hv_nmos"} {
            if {$substrate eq ""} {
                set substrate $body
            } elseif {$body ne $substrate} {
                error "[dict get $device name]: NMOS body on $body, the substrate is $substrate"
            }
        } elseif {$body in $ports} {
            dict incr well_count $body
        }
    }
    set well_net {}
    set most 0
    foreach port $ports {
        if {[dict exists $well_count $port] && [dict get $well_count $port] > $most} {
            set well_net $port
            set most [dict get $well_count $port]
        }
    }
    if {$substrate ne "" && $substrate ni $ports} {
        error "substrate net $substrate is not a port of $cell"
    }

    set blocks [atalaia::tile::blocks $mos]
    set all_common [expr {[llength $subcells] == 0 && [llength $mos] > 0}]
    set island_blocks {}
    set b 0
    foreach block $blocks {
        set island 0
        if {[dict get $block model] eq "sg13_hv_pmos"} {
            foreach device [dict get $block devices] {
                lassign [dict get $device nets] d g s body
                if {$body ne $well_net} {
                    set island 1
                }
            }
        } else {
            set all_common 0
        }
        if {$island} {
            set all_common 0
            foreach device [dict get $block devices] {
                lassign [dict get $device nets] d g s body
                if {$body ne $s} {
                    error "[dict get $device name]: body on $body, neither the common well $well_net nor its source"
                }
            }
        }
        dict set blocks_island $b $island
        incr b
    }
    # A tile of capacitors alone gets no ring, so that it can later be laid
    # over the transistors of another tile.
    set ringed [expr {[llength $mos] > 0 || [llength $subcells] > 0}]

    # the ring: an n-tap in the tile's well where every device is in it, else
    # a substrate tap on the substrate net
    if {!$ringed} {
        set ring_net {}
        set ring_kind {}
    } elseif {$all_common} {
        set ring_net $well_net
        set ring_kind pmos
    } else {
        set ring_net $substrate
        if {$ring_net eq ""} {
            foreach name {VSS GND vss gnd} {
                if {$name in $ports} {
                    set ring_net $name
                    break
                }
            }
        }
        if {$ring_net eq ""} {
            error "$cell has no NMOS body and no VSS or GND port to tie the substrate to"
        }
        set ring_kind nmos
    }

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
    set b 0
    foreach block $blocks {
        set model [dict get $block model]
        set w [expr {[dict get $block w] * 1e6}]
        set l [expr {[dict get $block l] * 1e6}]
        set island [dict get $blocks_island $b]
        incr b
        set kind [expr {$island ? "island" : [dict get $flavour($model) kind]}]
        set unit [measured_unit $model $w $l $kind]
        lappend unit_cells [dict get $unit name]

        # A dummy only has to give the end unit its neighbour, so it is drawn
        # at the unit's width and a short length rather than at full length.
        set dummy {}
        if {[matched $block]} {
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

    # estimated area and the least width
    set estimate 0.0
    set longest 0.0
    foreach block $blocks pair $units {
        lassign $pair unit dummy
        set count [llength [dict get $block devices]]
        set height [expr {[unit_height $unit] + $rule(row_overhead)}]
        set estimate [expr {$estimate + $count * [dict get $unit pitch] * $height}]
        set least [dict get $unit pitch]
        if {$dummy ne ""} {
            set estimate [expr {$estimate + 2 * [dict get $dummy pitch] * $height}]
            set least [expr {$least + 2 * [dict get $dummy pitch]}]
        }
        set longest [expr {max($longest, $least)}]
    }
    foreach subcell $subcells {
        lassign [dict get $subcell bbox] x1 y1 x2 y2
        set estimate [expr {$estimate + ($x2 - $x1) * ($y2 - $y1)}]
        set longest [expr {max($longest, $x2 - $x1)}]
    }
    foreach cap $caps {
        set plate [expr {[dict get $cap w] + 2 * $atalaia::mim::rule(plate_surround)}]
        set longest [expr {max($longest, $plate)}]
    }
    set widths [tile_widths $blocks $units $caps $longest $estimate]
    if {[llength $blocks] == 1 && [llength $subcells] == 0 && [llength $caps] == 0} {
        # one array alone: more rows would only add channels
        set widths [list $rule(row_width)]
    }

    # Every width is planned and the one of least area drawn: a pass ends at
    # the ring's box, and the last pass plans the chosen width again. A tile
    # more than rule(aspect) times as high as wide, or as wide as high, is
    # taken only when no other width gives a better shape, so that the
    # monitor can still be floorplanned.
    set best_width {}
    set best_area 0.0
    set best_shaped 0
    foreach tile_width [concat $widths [list final]] {
        set final [expr {$tile_width eq "final"}]
        if {$final} {
            set tile_width $best_width
        }
        foreach name {stub_x pin_x rail_x track_span seen} {
            array unset $name
        }

        # segments: matched arrays in rows of up to the tile width with a dummy
        # at each end, every other device a segment of its own
        set segments {}
        set dummy_count 0
        set b 0
        foreach block $blocks pair $units {
            lassign $pair unit dummy
            set kind [dict get $unit kind]
            set body [expr {$kind eq "nmos" ? $substrate : $well_net}]
            if {$body eq ""} {
                set body [lindex [dict get [lindex [dict get $block devices] 0] nets] 3]
            }
            set dummy_nets [list $body $body $body $body]
            set devices [dict get $block devices]

            if {$dummy eq ""} {
                foreach device $devices {
                    lappend segments [segment $kind 1 [list \
                        [list [dict get $device name] [dict get $device nets] $unit]]]
                }
                continue
            }
            set room [expr {$tile_width - 2 * [dict get $dummy pitch] + 2 * [dict get $unit pitch]}]
            set capacity [atalaia::tile::capacity [dict get $unit pitch] $room $rule(columns)]
            lassign [atalaia::tile::shape [llength $devices] $capacity] rows columns
            set grid [atalaia::tile::plan $devices $columns]
            set grid_rows [llength $grid]
            foreach grid_row $grid {
                set entries [list [list XDUMMY_[incr dummy_count] $dummy_nets $dummy]]
                foreach index $grid_row {
                    if {$index < 0} {
                        lappend entries [list XDUMMY_[incr dummy_count] $dummy_nets $unit]
                    } else {
                        set device [lindex $devices $index]
                        lappend entries [list [dict get $device name] [dict get $device nets] $unit]
                    }
                }
                lappend entries [list XDUMMY_[incr dummy_count] $dummy_nets $dummy]
                lappend segments [segment $kind $grid_rows $entries]
            }
        }

        # rows: multi-row arrays start rows of their own, at the left; other
        # segments go to the first row of their kind with room, those on a
        # quiet net last, so that they end up nearest the PMOS rows
        set early {}
        set late {}
        foreach segment $segments {
            set on_quiet 0
            if {[dict get $segment grid_rows] == 1} {
                foreach entry [dict get $segment entries] {
                    foreach net [lrange [lindex $entry 1] 0 2] {
                        if {$net in $::quiet} {
                            set on_quiet 1
                        }
                    }
                }
            }
            if {$on_quiet && [dict get $segment kind] eq "nmos"} {
                lappend late $segment
            } else {
                lappend early $segment
            }
        }
        set rows {}
        set first_late 0
        set count 0
        foreach segment [concat $early $late] {
            set is_late [expr {[incr count] > [llength $early]}]
            if {$count == [llength $early] + 1} {
                set first_late [llength $rows]
            }
            set width [dict get $segment width]
            set kind [dict get $segment kind]
            set placed 0
            if {[dict get $segment grid_rows] == 1} {
                set start [expr {$is_late ? $first_late : 0}]
                for {set r $start} {$r < [llength $rows]} {incr r} {
                    set row [lindex $rows $r]
                    if {[dict get $row kind] ne $kind} continue
                    set x [expr {[dict get $row width] + $rule(segment_gap)}]
                    if {$x + $width <= $tile_width + 1e-9} {
                        dict set segment x $x
                        dict lappend row segments $segment
                        dict set row width [expr {$x + $width}]
                        lset rows $r $row
                        set placed 1
                        break
                    }
                }
            }
            if {!$placed} {
                dict set segment x 0.0
                lappend rows [dict create kind $kind width $width segments [list $segment]]
            }
        }
        foreach subcell $subcells {
            lassign [dict get $subcell bbox] x1 y1 x2 y2
            lappend rows [dict create kind subcell width [expr {$x2 - $x1}] subcell $subcell]
        }
        set order {subcell nmos pmos island}
        set rows [lsort -command [list apply {{order a b} {
            expr {[lsearch $order [dict get $a kind]] - [lsearch $order [dict get $b kind]]}
        }} $order] $rows]
        set nrows [llength $rows]

        # channels: the terminals of the row above, the pins of a subcell below,
        # with the x of each stub
        set channels {}
        array set stub_x {}
        for {set r 0} {$r <= $nrows} {incr r} {
            set nets {}
            if {$r < $nrows && [dict get [lindex $rows $r] kind] ne "subcell"} {
                foreach segment [dict get [lindex $rows $r] segments] {
                    foreach entry [dict get $segment entries] {
                        lassign $entry name entry_nets unit offset
                        lassign $entry_nets d g s
                        lassign [dict get $unit gate] gx1 gy1 gx2 gy2
                        set x [expr {[dict get $segment x] + $offset}]
                        lappend stub_x($r,$d) [expr {$x + [tcl::mathfunc::max {*}[dict get $unit stub_left]] - $rule(stub_sd) / 2.0}]
                        lappend stub_x($r,$s) [expr {$x + [tcl::mathfunc::max {*}[dict get $unit stub_right]] - $rule(stub_sd) / 2.0}]
                        lappend stub_x($r,$g) [expr {$x + ($gx1 + $gx2) / 2.0}]
                        lappend nets $d $g $s
                    }
                }
            }
            if {$r > 0 && [dict get [lindex $rows [expr {$r - 1}]] kind] eq "subcell"} {
                set subcell [dict get [lindex $rows [expr {$r - 1}]] subcell]
                set ox [expr {-[lindex [dict get $subcell bbox] 0]}]
                foreach port [dict get $subcell ports] net [dict get $subcell nets] {
                    lassign [dict get $subcell pins $port] px1 py1 px2 py2
                    lappend stub_x($r,$net) [expr {$ox + ($px1 + $px2) / 2.0}]
                    lappend pin_x($r) [expr {$ox + ($px1 + $px2) / 2.0}]
                    lappend nets $net
                }
            }
            lappend channels [lsort -unique $nets]
        }

        # nets: ports, the ring's net and nets of more than one channel go to
        # rails; a net of one channel stays on its track
        set all_nets [expr {$ringed ? [list $ring_net] : {}}]
        set rail_nets $all_nets
        array set seen {}
        foreach nets $channels {
            foreach net $nets {
                if {[info exists seen($net)]} {
                    lappend rail_nets $net
                }
                set seen($net) 1
            }
            lappend all_nets {*}$nets
        }
        foreach net $cap_nets {
            lappend all_nets $net
            lappend rail_nets $net
        }
        set all_nets [lsort -unique $all_nets]
        # a port that no device uses still gets its pin, on a rail of its own
        set alone {}
        foreach port $ports {
            if {$port ni $all_nets} {
                lappend alone $port
                lappend all_nets $port
            }
        }
        set internal [lsort -dictionary [lmap net [lsort -unique $rail_nets] {
            if {$net in $ports} continue
            set net
        }]]
        set rail_nets [concat $ports $internal]

        # horizontal extent of the content
        set content_x1 0.0
        set content_x2 0.0
        for {set r 0} {$r < $nrows} {incr r} {
            set row [lindex $rows $r]
            if {[dict get $row kind] eq "subcell"} {
                set content_x2 [expr {max($content_x2, [dict get $row width])}]
                continue
            }
            set grow [well_grow [dict get $row kind] $all_common]
            foreach segment [dict get $row segments] {
                lassign [segment_span $segment] x1 x2
                set content_x1 [expr {min($content_x1, $x1 - $grow)}]
                set content_x2 [expr {max($content_x2, $x2 + $grow)}]
            }
        }
        if {[llength $caps]} {
            set content_x2 [expr {max($content_x2, $content_x1 + $tile_width)}]
        }

        # rails: over the devices, each near the middle of its stubs, clear
        # of capacitor pads, of the Metal3 of a subcell it passes and of the
        # subcell's pins rising to the channel where it starts. A zone holds
        # the channels a rail may start in and the x it is kept from.
        set blocked {}
        set margin [expr {$rule(rail_pitch) - $rule(rail_width) / 2.0}]
        if {[llength $caps]} {
            # only the pads' x matters here, so the rectangle is left tall
            set trial [atalaia::mim::plan $caps $content_x1 0.0 $content_x2 1e6]
            dict for {name placed} $trial {
                foreach end {top bottom} {
                    set x [lindex [dict get $placed $end] 0]
                    lappend blocked [list 0 $nrows [expr {$x - $margin}] [expr {$x + $margin}]]
                }
            }
        }
        for {set r 0} {$r < $nrows} {incr r} {
            if {[dict get [lindex $rows $r] kind] eq "subcell"} {
                lappend blocked [list 0 $r [expr {-$margin}] [expr {[dict get [lindex $rows $r] width] + $margin}]]
                set above [expr {$r + 1}]
                foreach x $pin_x($above) {
                    lappend blocked [list $above $above [expr {$x - $margin}] [expr {$x + $margin}]]
                }
            }
        }
        set wanted {}
        foreach net $rail_nets {
            set xs {}
            set lowest $nrows
            for {set k 0} {$k <= $nrows} {incr k} {
                if {[info exists stub_x($k,$net)]} {
                    lappend xs {*}$stub_x($k,$net)
                    set lowest [expr {min($lowest, $k)}]
                }
            }
            if {[llength $xs]} {
                set xs [lsort -real $xs]
                set x [lindex $xs [expr {[llength $xs] / 2}]]
            } else {
                set x $content_x1
            }
            lappend wanted [list $x $net $lowest]
        }
        set last -1e9
        set last_net {}
        foreach entry [lsort -real -index 0 $wanted] {
            lassign $entry x net lowest
            set pitch $rule(rail_pitch)
            if {$net in $::quiet || $last_net in $::quiet} {
                set pitch [expr {2 * $rule(rail_pitch)}]
            }
            set x [expr {max($x, $content_x1 + $rule(rail_width), $last + $pitch)}]
            set moved 1
            while {$moved} {
                set moved 0
                foreach zone $blocked {
                    lassign $zone from to z1 z2
                    if {$lowest >= $from && $lowest <= $to && $x > $z1 && $x < $z2} {
                        set x $z2
                        set moved 1
                    }
                }
            }
            set rail_x($net) $x
            set last $x
            set last_net $net
        }
        set rail_right $content_x2
        foreach net $rail_nets {
            set rail_right [expr {max($rail_right, $rail_x($net) + $rule(rail_width) / 2.0)}]
        }

        # tracks: each net of a channel spans its stubs and its rail; spans
        # that do not overlap share a track, first fit from the left
        set lanes {}
        set half_via [expr {$rule(via) / 2.0}]
        for {set k 0} {$k <= $nrows} {incr k} {
            set spans {}
            foreach net [lindex $channels $k] {
                set xs $stub_x($k,$net)
                if {[info exists rail_x($net)]} {
                    lappend xs $rail_x($net)
                }
                set x1 [expr {[tcl::mathfunc::min {*}$xs] - $half_via}]
                set x2 [expr {[tcl::mathfunc::max {*}$xs] + $half_via}]
                # a stub right under its rail leaves a track short of M2.d
                set short [expr {$rule(track_least) - ($x2 - $x1)}]
                if {$short > 0} {
                    set x1 [expr {$x1 - $short / 2.0}]
                    set x2 [expr {$x2 + $short / 2.0}]
                }
                set track_span($k,$net) [list $x1 $x2]
                lappend spans [list $x1 $x2 $net]
            }
            set channel_lanes {}
            set ends {}
            foreach span [lsort -real -index 0 $spans] {
                lassign $span x1 x2 net
                set placed 0
                for {set i 0} {$i < [llength $ends]} {incr i} {
                    if {[lindex $ends $i] + $rule(track_space) <= $x1} {
                        lset ends $i $x2
                        lset channel_lanes $i [concat [lindex $channel_lanes $i] [list $net]]
                        set placed 1
                        break
                    }
                }
                if {!$placed} {
                    lappend ends $x2
                    lappend channel_lanes [list $net]
                }
            }
            lappend lanes $channel_lanes
        }

        # tie strips only where the ring is out of reach; the rows are first
        # placed with a strip each, and dropping strips only brings rows
        # nearer to the ties that are kept
        set strips [lrepeat $nrows {}]
        set ring_ties 0
        if {$all_common} {
            set geometry [vertical $rows $lanes $strips]
            set ring_ties [within_reach $rows $geometry]
        }
        if {!$ring_ties} {
            set strips [lmap row $rows {expr {[dict get $row kind] in {nmos pmos} ? {0 0} : {}}}]
            set geometry [vertical $rows $lanes $strips]
            set strips [tie_rows $rows $geometry $ring_kind [llength $caps]]
            set geometry [vertical $rows $lanes $strips]
        }
        dict with geometry {}

        # capacitors over the rows; the tile grows upwards until they fit
        set cap_plan {}
        if {[llength $caps]} {
            set need [atalaia::mim::height $caps [expr {$content_x2 - $content_x1}]]
            set content_y2 [expr {max($content_y2, $content_y1 + $need)}]
            if {$final} {
                set cap_plan [atalaia::mim::plan $caps $content_x1 $content_y1 $content_x2 $content_y2]
            }
        }

        set gap [expr {$ringed ? $rule(ring_gap) : 0.0}]
        set ring_left   [expr {$content_x1 - $gap}]
        set ring_right  [expr {$rail_right + $gap}]
        set ring_bottom [expr {$content_y1 - $gap}]
        set ring_top    [expr {$content_y2 + $gap}]
        set edge_top    [expr {$ring_top + ($ringed ? $rule(well_surround) : 0.0)}]

        if {$final} {
            break
        }
        set area [expr {($ring_right - $ring_left) * ($edge_top - $ring_bottom)}]
        set across [expr {$ring_right - $ring_left}]
        set high [expr {$edge_top - $ring_bottom}]
        set shaped [expr {max($across / $high, $high / $across) <= $rule(aspect)}]
        if {$best_width eq "" || $shaped > $best_shaped ||
            ($shaped == $best_shaped && $area < $best_area - 1e-6)} {
            set best_width $tile_width
            set best_area $area
            set best_shaped $shaped
        }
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
                set ty $track_y($k,$net)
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
                    set ty $track_y($r,$net)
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
            rect metal1 [expr {min($tx1, $rail_x($body) - 0.2)}] [expr {$tap_y - 0.08}] \
                        [expr {max($tx2, $rail_x($body) + 0.2)}] [expr {$tap_y + 0.08}]
            via_stack $rail_x($body) $tap_y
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
            set ty $track_y($k,$net)
            lassign $track_span($k,$net) x1 x2
            rect metal2 $x1 [expr {$ty - $half_track}] $x2 [expr {$ty + $half_track}]
            if {[info exists rail_x($net)]} {
                via_at 2 $rail_x($net) $ty
                lappend rail_y($net) $ty
            } else {
                box values [um $x1] [um [expr {$ty - $half_track}]] [um $x2] [um [expr {$ty + $half_track}]]
                label $net c metal2
            }
        }
    }

    # the ring's net meets its rail where the rail crosses the ring's top
    if {$ringed} {
        via_stack $rail_x($ring_net) $ring_top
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
            atalaia::mim::strap $pad $rail_x($net)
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
        set x $rail_x($net)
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

# ------------------------------------------------------------------------------
# Vertical positions
# ------------------------------------------------------------------------------

# strips holds for each row the ends of its tie strip, or {} for none.
# Returns a dict of: track_y (array as a list), row_base, row_bottom, row_tap,
# row_lower, row_upper, row_span, row_diff, row_body, content_y1 and
# content_y2.
proc vertical {rows lanes strips} {
    global rule
    upvar 1 substrate substrate well_net well_net all_common all_common
    set nrows [llength $rows]
    set half_track [expr {$rule(track_width) / 2.0}]
    set tap_half [expr {$rule(tap_diffusion) / 2.0}]
    set result [dict create row_base {} row_bottom {} row_tap {} row_lower {} \
        row_upper {} row_span {} row_body {}]
    set tracks {}
    set chan_base 0.0
    set previous_upper {}
    set previous_kind {}
    set content_y1 0.0
    set content_y2 0.0

    for {set r 0} {$r <= $nrows} {incr r} {
        # channel
        set i 0
        set top_edge $chan_base
        foreach lane [lindex $lanes $r] {
            set ty [expr {$chan_base + $half_track + $i * $rule(track_pitch)}]
            foreach net $lane {
                lappend tracks $r,$net $ty
            }
            set top_edge [expr {$ty + $half_track}]
            incr i
        }
        set content_y2 [expr {max($content_y2, $top_edge)}]
        if {$r == $nrows} {
            break
        }
        set row [lindex $rows $r]
        set kind [dict get $row kind]

        if {$kind eq "subcell"} {
            lassign [dict get $row subcell bbox] bx1 by1 bx2 by2
            set bottom [expr {$i ? $top_edge + $rule(clearance) : $chan_base}]
            if {$previous_kind ne ""} {
                set bottom [expr {max($bottom, $previous_upper + [row_space $previous_kind $kind])}]
            }
            set top [expr {$bottom + $by2 - $by1}]
            dict set result row_bottom $r $bottom
            dict set result row_lower $r $bottom
            dict set result row_upper $r $top
            set content_y1 [expr {min($content_y1, $bottom)}]
            set content_y2 [expr {max($content_y2, $top)}]
            set previous_upper $top
            set previous_kind $kind
            set chan_base [expr {$top + $rule(clearance)}]
            continue
        }

        # devices: bottoms (gate contacts) aligned above the channel
        set grow [well_grow $kind $all_common]
        set base [expr {$top_edge + $rule(clearance)}]
        set lift 1e9
        set top_diff -1e9
        set x1 1e9
        set x2 -1e9
        foreach segment [dict get $row segments] {
            foreach entry [dict get $segment entries] {
                set unit [lindex $entry 2]
                lassign [dict get $unit bbox] bx1 by1 bx2 by2
                lassign [dict get $unit diff] dx1 dy1 dx2 dy2
                set lift [expr {min($lift, $dy1 - $by1)}]
                set top_diff [expr {max($top_diff, $dy2 - $by1)}]
            }
            lassign [segment_span $segment] a z
            set x1 [expr {min($x1, $a)}]
            set x2 [expr {max($x2, $z)}]
        }
        set lower [expr {$base + $lift - $grow}]
        if {$previous_kind ne ""} {
            set need [expr {$previous_upper + [row_space $previous_kind $kind]}]
            if {$lower < $need} {
                set base [expr {$base + $need - $lower}]
                set lower $need
            }
        }
        set diff_top [expr {$base + $top_diff}]
        if {[llength [lindex $strips $r]] || $kind eq "island"} {
            set tap_y [expr {$diff_top + $rule(tap_gap) + $tap_half}]
            set upper [expr {$tap_y + $tap_half + $grow}]
            set metal_top [expr {$tap_y + 0.22}]
            dict set result row_tap $r $tap_y
        } else {
            set upper [expr {$diff_top + $grow}]
            set metal_top $diff_top
        }
        dict set result row_base $r $base
        dict set result row_lower $r $lower
        dict set result row_upper $r $upper
        dict set result row_span $r [list $x1 $x2]
        dict set result row_diff $r [list [expr {$base + $lift}] $diff_top]
        dict set result row_body $r [expr {$kind eq "nmos" ? $substrate : $well_net}]
        set content_y1 [expr {min($content_y1, $lower)}]
        set content_y2 [expr {max($content_y2, $upper)}]
        set previous_upper $upper
        set previous_kind $kind
        set chan_base [expr {max($metal_top, $diff_top) + $rule(clearance)}]
    }
    dict set result track_list $tracks
    dict set result content_y1 $content_y1
    dict set result content_y2 $content_y2
    # track_y as an array for the caller
    upvar 1 track_y track_y
    array unset track_y
    array set track_y $tracks
    return $result
}

# Whether every device of a ring-tied tile lies within reach of the ring.
proc within_reach {rows geometry} {
    global rule
    set x1 1e9
    set x2 -1e9
    set nrows [llength $rows]
    for {set r 0} {$r < $nrows} {incr r} {
        lassign [dict get $geometry row_span $r] a z
        set x1 [expr {min($x1, $a)}]
        set x2 [expr {max($x2, $z)}]
    }
    set y1 [dict get $geometry content_y1]
    set y2 [dict get $geometry content_y2]
    set half_width [expr {($x2 - $x1) / 2.0 + $rule(ring_gap)}]
    set half_height [expr {($y2 - $y1) / 2.0 + $rule(ring_gap)}]
    return [expr {min($half_width, $half_height) <= $rule(reach)}]
}

# Tie strips for rows placed with a strip each: for each row, the ends of its
# strip or {}. A strip ties the rows of its kind within reach above and
# below it, a PMOS strip only those of its own well, and runs along all of
# them. The ring ties the rows of its own kind within reach of its bottom,
# and of its top unless capacitors may yet raise it.
proc tie_rows {rows geometry ring_kind raised} {
    global rule
    set nrows [llength $rows]
    set content_y1 [dict get $geometry content_y1]
    set content_y2 [dict get $geometry content_y2]
    set ring_bottom [expr {$content_y1 - $rule(ring_gap)}]
    set ring_top [expr {$content_y2 + $rule(ring_gap)}]

    # groups: the NMOS rows, and each run of PMOS rows in one well
    set groups {}
    set nmos {}
    set run {}
    for {set r 0} {$r <= $nrows} {incr r} {
        set kind [expr {$r < $nrows ? [dict get [lindex $rows $r] kind] : ""}]
        if {$kind eq "nmos"} {
            lappend nmos $r
        }
        if {$kind eq "pmos"} {
            lappend run $r
        } elseif {[llength $run]} {
            lappend groups [list pmos $run]
            set run {}
        }
    }
    if {[llength $nmos]} {
        lappend groups [list nmos $nmos]
    }

    set strips [lrepeat $nrows {}]
    foreach group $groups {
        lassign $group kind members
        set x1 1e9
        set x2 -1e9
        foreach r $members {
            lassign [dict get $geometry row_span $r] a z
            set x1 [expr {min($x1, $a)}]
            set x2 [expr {max($x2, $z)}]
            set covered($r) 0
            if {$kind eq $ring_kind} {
                lassign [dict get $geometry row_diff $r] bottom top
                if {$top - $ring_bottom <= $rule(reach) ||
                    (!$raised && $ring_top - $bottom <= $rule(reach))} {
                    set covered($r) 1
                }
            }
        }
        # the lowest row not yet tied takes the highest strip that reaches it
        foreach r $members {
            if {$covered($r)} {
                continue
            }
            set bottom [lindex [dict get $geometry row_diff $r] 0]
            set chosen $r
            foreach s $members {
                if {$s > $r && [dict get $geometry row_tap $s] - $bottom <= $rule(reach)} {
                    set chosen $s
                }
            }
            lset strips $chosen [list $x1 $x2]
            set tap [dict get $geometry row_tap $chosen]
            foreach q $members {
                lassign [dict get $geometry row_diff $q] low high
                if {$tap - $low <= $rule(reach) && $high - $tap <= $rule(reach)} {
                    set covered($q) 1
                }
            }
        }
    }
    return $strips
}

if {[catch {build_tile $netlist $cell $gds $mag} message]} {
    puts stderr "tile: $message"
    exit 1
}
exit 0
