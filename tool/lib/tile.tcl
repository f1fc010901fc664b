# ------------------------------------------------------------------------------
# tile.tcl   unit-transistor array planning for layout tiles
# ------------------------------------------------------------------------------

namespace eval atalaia::tile {
    namespace export units subcircuits classify blocks capacity shape plan centroid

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
