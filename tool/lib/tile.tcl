# ------------------------------------------------------------------------------
# tile.tcl   layout tile planning: arrays, rows, tracks, rails, ring
# ------------------------------------------------------------------------------

namespace eval atalaia::tile {
    namespace export units subcircuits classify blocks capacity shape plan centroid \
        capacitors wells widths choose arrange

    variable max_units 64
    variable models    {sg13_hv_pmos sg13_hv_nmos}
    variable capacitors {cap_cmim}
}

# ------------------------------------------------------------------------------
# Unit check
# ------------------------------------------------------------------------------

# A device's w and l must be given and positive, with one finger and m = 1.
proc atalaia::tile::check_size {name params} {
    foreach key {w l} {
        if {![dict exists $params $key]} {
            error "$name: no $key"
        }
        if {[dict get $params $key] <= 0} {
            error "$name: $key must be positive"
        }
    }
    foreach key {ng m} {
        if {[dict exists $params $key] && [dict get $params $key] != 1} {
            error "$name: $key = [dict get $params $key], write each unit on a line of its own"
        }
    }
}

# Every device of a tile must be one unit: the same model, W and L, one
# finger, m = 1, and four terminals. Returns the devices unchanged.
proc atalaia::tile::units {subckt} {
    variable max_units
    variable models

    set devices [dict get $subckt devices]
    set first {}
    foreach device $devices {
        set name [dict get $device name]
        set nets [dict get $device nets]
        set model [dict get $device model]
        set params [dict get $device params]

        if {[llength $nets] != 4} {
            error "$name: [llength $nets] terminals, a unit has four (d g s b)"
        }
        if {$model ni $models} {
            error "$name: model $model is not a unit device ([join $models {, }])"
        }
        check_size $name $params

        set signature [list $model [dict get $params w] [dict get $params l]]
        if {$first eq ""} {
            set first $signature
        } elseif {$signature ne $first} {
            error "$name: $signature differs from the unit $first"
        }
    }

    if {[llength $devices] > $max_units} {
        error "[llength $devices] units, the array accepts at most $max_units"
    }
    return $devices
}

# ------------------------------------------------------------------------------
# Devices of a tile
# ------------------------------------------------------------------------------

# Sorts the devices of a subcircuit into transistors, capacitors and instances
# of the given subcircuits. A transistor has four terminals, a positive w and l,
# one finger and m = 1; a capacitor two terminals and a positive w and l. Any
# other model is an error: no device is left out.
proc atalaia::tile::classify {subckt subcircuits} {
    variable models
    variable capacitors

    set result [dict create mos {} caps {} instances {}]
    foreach device [dict get $subckt devices] {
        set name [dict get $device name]
        set nets [dict get $device nets]
        set model [dict get $device model]
        set params [dict get $device params]

        if {$model in $models || $model in $capacitors} {
            set terminals [expr {$model in $models ? 4 : 2}]
            if {[llength $nets] != $terminals} {
                error "$name: [llength $nets] terminals, a $model has $terminals"
            }
            check_size $name $params
            dict lappend result [expr {$model in $models ? "mos" : "caps"}] $device
        } elseif {$model in $subcircuits} {
            dict lappend result instances $device
        } else {
            error "$name: model $model is neither a device the tile draws ([join [concat $models $capacitors] {, }]) nor a subcircuit of the netlist"
        }
    }
    return $result
}

# Names of the subcircuits that a netlist defines.
proc atalaia::tile::subcircuits {path} {
    set names {}
    foreach entry [atalaia::spice::logical_lines $path] {
        set words [regexp -all -inline {\S+} [lindex $entry 1]]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            lappend names [lindex $words 1]
        }
    }
    return $names
}

# Nets of one device line that reach a device terminal: all of a device's,
# and of a subcircuit instance those on its used ports.
proc atalaia::tile::used_nets {netlist device known {depth 0}} {
    set nets [dict get $device nets]
    set child [dict get $device model]
    if {$child ni $known} {
        return $nets
    }
    set child_ports [dict get [atalaia::spice::read_subckt $netlist $child] ports]
    set child_used [used_ports $netlist $child $known [expr {$depth + 1}]]
    set used {}
    foreach net $nets port $child_ports {
        if {$port in $child_used} {
            lappend used $net
        }
    }
    return $used
}

# Ports of a subcircuit that reach a device terminal, through its own
# subcircuit instances as well.
proc atalaia::tile::used_ports {netlist model known {depth 0}} {
    if {$depth > 16} {
        error "subcircuit $model nests more than 16 deep"
    }
    set subckt [atalaia::spice::read_subckt $netlist $model]
    set used {}
    foreach device [dict get $subckt devices] {
        lappend used {*}[used_nets $netlist $device $known $depth]
    }
    set result {}
    foreach port [dict get $subckt ports] {
        if {$port in $used} {
            lappend result $port
        }
    }
    return $result
}

# Ports of a subcircuit that no level above joins to anything else: in every
# subcircuit that places it, the port's net is no port there and reaches no
# other device or used port. A subcircuit that nothing places has none.
proc atalaia::tile::local_ports {netlist model} {
    set known [subcircuits $netlist]
    if {$model ni $known} {
        error "no subcircuit $model in $netlist"
    }
    set ports [dict get [atalaia::spice::read_subckt $netlist $model] ports]
    set placed 0
    set joined {}
    foreach parent $known {
        set subckt [atalaia::spice::read_subckt $netlist $parent]
        set others {}
        set own {}
        foreach device [dict get $subckt devices] {
            set nets [dict get $device nets]
            set child [dict get $device model]
            if {$child eq $model} {
                incr placed
                lappend own $nets
                continue
            }
            lappend others {*}[used_nets $netlist $device $known]
        }
        foreach nets $own {
            foreach net $nets port $ports {
                set elsewhere [expr {[llength [lsearch -all -exact [concat {*}$own] $net]] > 1}]
                if {$net in [dict get $subckt ports] || $net in $others || $elsewhere} {
                    lappend joined $port
                }
            }
        }
    }
    if {!$placed} {
        return {}
    }
    set result {}
    foreach port $ports {
        if {$port ni $joined} {
            lappend result $port
        }
    }
    return $result
}

# Groups transistors with the same model, W and L, in the order of their first
# unit. Returns a list of dicts: model, w, l (SI units) and devices.
proc atalaia::tile::blocks {devices} {
    variable max_units
    set blocks [dict create]
    foreach device $devices {
        set params [dict get $device params]
        set key [list [dict get $device model] [dict get $params w] [dict get $params l]]
        dict lappend blocks $key $device
    }
    set result {}
    dict for {key members} $blocks {
        lassign $key model w l
        if {[llength $members] > $max_units} {
            error [format "%d units of %s W = %g um L = %g um, a block accepts at most %d" \
                [llength $members] $model [expr {$w * 1e6}] [expr {$l * 1e6}] $max_units]
        }
        lappend result [dict create model $model w $w l $l devices $members]
    }
    return $result
}

# Unit columns of one row of a matched block: as many as fit, with a dummy at
# each end, in a row of at most width, and no more than most.
proc atalaia::tile::capacity {pitch width most} {
    if {$pitch <= 0 || $width <= 0} {
        error "pitch and row width must be positive"
    }
    set fit [expr {int(floor($width / $pitch + 1e-9)) - 2}]
    if {$fit < 1} {
        error "a unit of pitch $pitch um and its two dummies do not fit a row of $width um"
    }
    return [expr {min($fit, $most)}]
}

# Rows and columns of an array of count units with at most capacity units a
# row: the fewest rows, filled as evenly as they go.
proc atalaia::tile::shape {count capacity} {
    if {$count < 1 || $capacity < 1} {
        error "count and capacity must be at least 1"
    }
    set rows [expr {($count + $capacity - 1) / $capacity}]
    set columns [expr {($count + $rows - 1) / $rows}]
    return [list $rows $columns]
}

# ------------------------------------------------------------------------------
# Common-centroid placement
# ------------------------------------------------------------------------------

# Units with the same four nets form one group. Positions are handed out in
# point-symmetric pairs from the centre outwards: first the odd units of each
# group paired with one another, then the pairs of every group in turn. Groups
# of even size therefore sit exactly on the array centre.
proc atalaia::tile::plan {devices columns} {
    if {![string is integer -strict $columns] || $columns < 1} {
        error "columns must be an integer of at least 1"
    }
    set count [llength $devices]
    if {$count == 0} {
        error "no unit to place"
    }
    set rows [expr {($count + $columns - 1) / $columns}]

    # groups by terminal nets
    set groups [dict create]
    set index 0
    foreach device $devices {
        dict lappend groups [dict get $device nets] $index
        incr index
    }
    set order [lsort -command [list atalaia::tile::by_size $groups] [dict keys $groups]]

    # demand: singles first, then pairs in turn
    set singles {}
    set pair_lists {}
    foreach key $order {
        set members [dict get $groups $key]
        if {[llength $members] % 2} {
            lappend singles [lindex $members end]
            set members [lrange $members 0 end-1]
        }
        set pairs {}
        foreach {a b} $members {
            lappend pairs [list $a $b]
        }
        lappend pair_lists $pairs
    }
    set demand {}
    set centre_unit {}
    if {[llength $singles] % 2} {
        if {$rows % 2 && $columns % 2} {
            set centre_unit [lindex $singles 0]
        } else {
            lappend demand [list [lindex $singles 0] -1]
        }
        set singles [lrange $singles 1 end]
    }
    foreach {a b} $singles {
        lappend demand [list $a $b]
    }
    set more 1
    for {set round 0} {$more} {incr round} {
        set more 0
        foreach pairs $pair_lists {
            if {$round < [llength $pairs]} {
                lappend demand [lindex $pairs $round]
                set more 1
            }
        }
    }

    # position pairs by distance from the centre
    set slots [dict create]
    set candidates {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set mr [expr {$rows - 1 - $r}]
            set mc [expr {$columns - 1 - $c}]
            if {$r * $columns + $c > $mr * $columns + $mc} {
                continue
            }
            set distance [expr {($r - ($rows - 1) / 2.0) ** 2 + ($c - ($columns - 1) / 2.0) ** 2}]
            lappend candidates [list $distance $r $c $mr $mc]
        }
    }
    set candidates [lsort -real -index 0 [lsort -integer -index 2 [lsort -integer -index 1 $candidates]]]

    foreach candidate $candidates {
        lassign $candidate distance r c mr mc
        if {$r == $mr && $c == $mc} {
            dict set slots $r,$c [expr {$centre_unit eq "" ? -1 : $centre_unit}]
            continue
        }
        if {[llength $demand]} {
            lassign [lindex $demand 0] a b
            set demand [lrange $demand 1 end]
        } else {
            lassign {-1 -1} a b
        }
        dict set slots $r,$c $a
        dict set slots $mr,$mc $b
    }

    set grid {}
    for {set r 0} {$r < $rows} {incr r} {
        set row {}
        for {set c 0} {$c < $columns} {incr c} {
            lappend row [dict get $slots $r,$c]
        }
        lappend grid $row
    }
    return $grid
}

proc atalaia::tile::by_size {groups a b} {
    set difference [expr {[llength [dict get $groups $a]] - [llength [dict get $groups $b]]}]
    if {$difference != 0} {
        return $difference
    }
    return [string compare $a $b]
}

# ------------------------------------------------------------------------------
# Centroid of a set of units
# ------------------------------------------------------------------------------

# Offset of the centroid of the given unit indices from the array centre, in
# pitches, as {row column}.
proc atalaia::tile::centroid {grid indices} {
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]
    set sum_r 0.0
    set sum_c 0.0
    set count 0
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            if {[lindex $grid $r $c] in $indices} {
                set sum_r [expr {$sum_r + $r}]
                set sum_c [expr {$sum_c + $c}]
                incr count
            }
        }
    }
    if {$count == 0} {
        error "none of the units $indices is in the grid"
    }
    return [list [expr {$sum_r / $count - ($rows - 1) / 2.0}] \
                 [expr {$sum_c / $count - ($columns - 1) / 2.0}]]
}

# ------------------------------------------------------------------------------
# Tile plan
# ------------------------------------------------------------------------------

# The Magic generator tool/layout/tile.tcl draws the plan below, and
# atalaia::area takes its outline. rules is a dict of the generator's rule
# and row_space arrays and its quiet nets. A unit is a dict of kind, gap,
# pitch, bbox, diff, gate, stub_left and stub_right, in um from its cell's
# origin; a subcell a dict of name, model, ports, nets, bbox and pins (port
# to box, in the subcell's own coordinates).

# NWell beyond the devices of a row: a well of its own for each unit, the
# common well unless it covers the whole tile, or none.
proc atalaia::tile::well_grow {rules kind all_common} {
    if {$kind eq "island"} {
        return [dict get $rules rule island_surround]
    }
    if {$kind eq "pmos" && !$all_common} {
        return [dict get $rules rule well_surround]
    }
    return 0.0
}

proc atalaia::tile::row_space {rules a b} {
    set spaces [dict get $rules row_space]
    if {$a eq "subcell" || $b eq "subcell"} {
        return [dict get $spaces subcell,any]
    }
    if {[dict exists $spaces $a,$b]} {
        return [dict get $spaces $a,$b]
    }
    dict get $spaces $b,$a
}

proc atalaia::tile::unit_height {unit} {
    lassign [dict get $unit bbox] x1 y1 x2 y2
    expr {$y2 - $y1}
}

# A block is matched, and so gets an array with dummies, when it has two or
# more units and they are not all MOS capacitors (drain on source).
proc atalaia::tile::matched {devices} {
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

# MIM capacitors of a sorted subcircuit, from tool/layout/mim.tcl, and the
# nets of their plates.
proc atalaia::tile::capacitors {sorted} {
    set caps {}
    set nets {}
    foreach device [dict get $sorted caps] {
        set cap [atalaia::mim::device $device]
        lappend caps $cap
        lappend nets [dict get $cap top] [dict get $cap bottom]
    }
    list $caps $nets
}

# Bodies of a tile's transistors: NMOS on one substrate net, PMOS in the
# common well unless their body is elsewhere, when the whole block goes to
# wells of their own. Returns a dict of substrate, well_net, blocks, kinds
# (nmos, pmos or island for each block), all_common, ringed, ring_net and
# ring_kind.
proc atalaia::tile::wells {cell ports mos subcell_count} {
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

    set blocks [blocks $mos]
    set all_common [expr {$subcell_count == 0 && [llength $mos] > 0}]
    set kinds {}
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
        lappend kinds [expr {$island ? "island" : ([dict get $block model] eq "sg13_hv_nmos" ? "nmos" : "pmos")}]
    }

    # A tile of capacitors alone gets no ring, so that it can later be laid
    # over the transistors of another tile.
    set ringed [expr {[llength $mos] > 0 || $subcell_count > 0}]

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
    dict create substrate $substrate well_net $well_net blocks $blocks kinds $kinds \
        all_common $all_common ringed $ringed ring_net $ring_net ring_kind $ring_kind
}

# A segment from entries {name nets unit}: each entry gets the offset of its
# cell origin from the segment's left end, the diffusions a unit gap apart.
proc atalaia::tile::segment {kind grid_rows entries} {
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
proc atalaia::tile::segment_span {segment} {
    set x [dict get $segment x]
    lassign [lindex [dict get $segment entries] 0] - - first first_x
    lassign [lindex [dict get $segment entries] end] - - last last_x
    list [expr {$x + $first_x + [lindex [dict get $first diff] 0]}] \
         [expr {$x + $last_x + [lindex [dict get $last diff] 2]}]
}

# Tile widths worth planning: those at which an array gains a column or the
# capacitors' rows change, and steps about the side of a square of the
# estimated area, none under the longest device with its dummies, the widest
# subcell or the widest capacitor plate. units holds {unit dummy} for each
# block, the dummy {} where the block is not matched.
proc atalaia::tile::widths {rules blocks units subcells caps} {
    array set rule [dict get $rules rule]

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

    # one array alone: more rows would only add channels
    if {[llength $blocks] == 1 && [llength $subcells] == 0 && [llength $caps] == 0} {
        return [list $rule(row_width)]
    }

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

# Whether a planned width beats the best so far: a shape within the aspect
# rule first, then the smaller area. Each is a dict with area and shaped.
proc atalaia::tile::better {candidate best} {
    if {$best eq ""} {
        return 1
    }
    if {[dict get $candidate shaped] != [dict get $best shaped]} {
        return [expr {[dict get $candidate shaped] > [dict get $best shaped]}]
    }
    expr {[dict get $candidate area] < [dict get $best area] - 1e-6}
}

# Every width planned and the plan of least area kept. A tile more than
# rule(aspect) times as high as wide, or as wide as high, is taken only when
# no other width gives a better shape, so that the monitor can still be
# floorplanned.
proc atalaia::tile::choose {rules setting widths} {
    set best {}
    foreach width $widths {
        set planned [arrange $rules $setting $width]
        if {[better $planned $best]} {
            set best $planned
        }
    }
    return $best
}

# One plan of a tile at one width, up to the ring's box. setting is the dict
# of atalaia::tile::wells with ports, units, subcells, caps and cap_nets.
# Returns a dict of tile_width, rows, nrows, dummy_count, channels, all_nets,
# alone, rail_nets, rail_x (net to x), track_span ({channel,net} to its ends),
# strips, the positions of atalaia::tile::vertical, rail_right, the content
# and ring boxes, edge_top, area and shaped.
proc atalaia::tile::arrange {rules setting tile_width} {
    array set rule [dict get $rules rule]
    set quiet [dict get $rules quiet]
    dict with setting {}

    # segments: matched arrays in rows of up to the tile width with a dummy
    # at each end, every other device a segment of its own
    set segments {}
    set dummy_count 0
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
        set capacity [capacity [dict get $unit pitch] $room $rule(columns)]
        lassign [shape [llength $devices] $capacity] grid_rows columns
        set grid [plan $devices $columns]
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
            lappend segments [segment $kind [llength $grid] $entries]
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
                    if {$net in $quiet} {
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
        set grow [well_grow $rules [dict get $row kind] $all_common]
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
        if {$net in $quiet || $last_net in $quiet} {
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
    set bodies [list $all_common $substrate $well_net]
    set strips [lrepeat $nrows {}]
    set ring_ties 0
    if {$all_common} {
        set geometry [vertical $rules $rows $lanes $strips $bodies]
        set ring_ties [within_reach $rules $rows $geometry]
    }
    if {!$ring_ties} {
        set strips [lmap row $rows {expr {[dict get $row kind] in {nmos pmos} ? {0 0} : {}}}]
        set geometry [vertical $rules $rows $lanes $strips $bodies]
        set strips [tie_rows $rules $rows $geometry $ring_kind [llength $caps]]
        set geometry [vertical $rules $rows $lanes $strips $bodies]
    }
    set content_y1 [dict get $geometry content_y1]
    set content_y2 [dict get $geometry content_y2]

    # capacitors over the rows; the tile grows upwards until they fit
    if {[llength $caps]} {
        set need [atalaia::mim::height $caps [expr {$content_x2 - $content_x1}]]
        set content_y2 [expr {max($content_y2, $content_y1 + $need)}]
    }

    set gap [expr {$ringed ? $rule(ring_gap) : 0.0}]
    set ring_left   [expr {$content_x1 - $gap}]
    set ring_right  [expr {$rail_right + $gap}]
    set ring_bottom [expr {$content_y1 - $gap}]
    set ring_top    [expr {$content_y2 + $gap}]
    set edge_top    [expr {$ring_top + ($ringed ? $rule(well_surround) : 0.0)}]
    set across      [expr {$ring_right - $ring_left}]
    set high        [expr {$edge_top - $ring_bottom}]
    set shaped      [expr {max($across / $high, $high / $across) <= $rule(aspect)}]

    dict merge $geometry [dict create tile_width $tile_width rows $rows nrows $nrows \
        dummy_count $dummy_count channels $channels all_nets $all_nets alone $alone \
        rail_nets $rail_nets rail_x [array get rail_x] track_span [array get track_span] \
        strips $strips rail_right $rail_right \
        content_x1 $content_x1 content_x2 $content_x2 content_y1 $content_y1 content_y2 $content_y2 \
        ring_left $ring_left ring_right $ring_right ring_bottom $ring_bottom ring_top $ring_top \
        edge_top $edge_top area [expr {$across * $high}] shaped $shaped]
}

# ------------------------------------------------------------------------------
# Vertical positions
# ------------------------------------------------------------------------------

# strips holds for each row the ends of its tie strip, or {} for none, and
# bodies is {all_common substrate well_net}. Returns a dict of track_y
# ({channel,net} to y), row_base, row_bottom, row_tap, row_lower, row_upper,
# row_span, row_diff, row_body, content_y1 and content_y2.
proc atalaia::tile::vertical {rules rows lanes strips bodies} {
    array set rule [dict get $rules rule]
    lassign $bodies all_common substrate well_net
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
                set bottom [expr {max($bottom, $previous_upper + [row_space $rules $previous_kind $kind])}]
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
        set grow [well_grow $rules $kind $all_common]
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
            set need [expr {$previous_upper + [row_space $rules $previous_kind $kind]}]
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
    dict set result track_y $tracks
    dict set result content_y1 $content_y1
    dict set result content_y2 $content_y2
    return $result
}

# Whether every device of a ring-tied tile lies within reach of the ring.
proc atalaia::tile::within_reach {rules rows geometry} {
    array set rule [dict get $rules rule]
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
proc atalaia::tile::tie_rows {rules rows geometry ring_kind raised} {
    array set rule [dict get $rules rule]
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
