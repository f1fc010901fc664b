# ------------------------------------------------------------------------------
# area.tcl   tile and block layout area estimated from the netlist
# ------------------------------------------------------------------------------

namespace eval atalaia::area {
    namespace export tile block compare better excess read_drawn write_drawn measure_gds

    variable here [file dirname [file normalize [info script]]]
    variable generator [file join $here .. layout tile.tcl]

    # The kit generator's one-finger cell (build/layout/sg13_hv_*.mag): the
    # diffusion is L + 0.68 um long, and the cell reaches below the diffusion
    # to the gate contact and above it to the poly end or, for the PMOS, to
    # its own n-well. Metal1 strips start 0.02 um inside the diffusion.
    variable cell
    array set cell {
        end_extension  0.34
        strip_inset    0.02
        nmos_below     0.37
        nmos_above     0.18
        pmos_below     0.62
        pmos_above     0.62
    }

    # Beyond the ring box the outline takes the ring's Activ (half its
    # 0.5 um width) and the thick-oxide layer 0.27 um past it, or in a tile
    # of one well the well, 0.95 um out.
    variable ring_reach 0.52

    # Wiring and channel of the assembled monitor, as a share of the summed
    # tile outlines it places: 21,138.6 um^2 drawn against 15,484.8 um^2 of
    # tiles (designs/onoff_monitor/tile_areas.tcl).
    variable wiring_margin 0.365

    variable limit 0.10
    variable rules {}
    variable estimates [dict create]
}

# ------------------------------------------------------------------------------
# Generator rules
# ------------------------------------------------------------------------------

# The rule and row_space arrays and the quiet nets, read from the top-level
# commands of tool/layout/tile.tcl, so that the estimate follows the drawing.
proc atalaia::area::generator_rules {{path ""}} {
    variable generator
    variable rules
    if {$path eq "" && [llength $rules]} {
        return $rules
    }
    set source [expr {$path eq "" ? $generator : $path}]
    if {![file readable $source]} {
        error "layout generator $source not found"
    }
    set channel [open $source r]
    set text [read $channel]
    close $channel

    set interp [interp create -safe]
    set command ""
    foreach line [split $text \n] {
        append command $line \n
        if {![info complete $command]} {
            continue
        }
        if {[regexp {^\s*(array\s+set\s+(rule|row_space)\s|set\s+quiet\s)} $command]} {
            $interp eval $command
        }
        set command ""
    }
    set result [dict create]
    foreach name {rule row_space} {
        dict set result $name [$interp eval [list array get $name]]
    }
    dict set result quiet [expr {[$interp eval {info exists quiet}] ? [$interp eval {set quiet}] : {}}]
    interp delete $interp

    foreach key {columns row_width unit_gap segment_gap row_overhead stub_sd track_pitch track_width track_space
            track_least via clearance rail_pitch rail_width tap_gap tap_diffusion ring_gap
            well_surround island_surround island_space reach dummy_length aspect} {
        if {![dict exists $result rule $key]} {
            error "$source: the rule array has no $key"
        }
    }
    if {$path eq ""} {
        set rules $result
    }
    return $result
}

proc atalaia::area::rule {key} {
    dict get [generator_rules] rule $key
}

proc atalaia::area::row_space {a b} {
    set spaces [dict get [generator_rules] row_space]
    if {$a eq "subcell" || $b eq "subcell"} {
        return [dict get $spaces subcell,any]
    }
    if {[dict exists $spaces $a,$b]} {
        return [dict get $spaces $a,$b]
    }
    dict get $spaces $b,$a
}

proc atalaia::area::well_grow {kind all_common} {
    if {$kind eq "island"} {
        return [rule island_surround]
    }
    if {$kind eq "pmos" && !$all_common} {
        return [rule well_surround]
    }
    return 0.0
}

# ------------------------------------------------------------------------------
# Unit cells
# ------------------------------------------------------------------------------

# A one-finger device in um, x from the diffusion's left end: span, pitch and
# gap, the x of the drain, gate and source stubs, the height of the cell and
# the diffusion's bottom and top above the cell's bottom.
proc atalaia::area::unit {model w l kind} {
    variable cell
    set polarity [expr {$model eq "sg13_hv_nmos" ? "nmos" : "pmos"}]
    set span [expr {$l + 2 * $cell(end_extension)}]
    if {$kind eq "island"} {
        set gap [expr {2 * [rule island_surround] + [rule island_space]}]
    } else {
        set gap [rule unit_gap]
    }
    set below $cell(${polarity}_below)
    set stub [expr {$cell(strip_inset) + [rule stub_sd] / 2.0}]
    dict create kind $kind span $span gap $gap pitch [expr {$span + $gap}] \
        drain $stub gate [expr {$span / 2.0}] source [expr {$span - $stub}] \
        height [expr {$w + $below + $cell(${polarity}_above)}] \
        lift $below top [expr {$below + $w}]
}

# Matched blocks get an array with dummies: two or more units, not all of
# them MOS capacitors (drain on source).
proc atalaia::area::matched {devices} {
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

# A segment from entries {name nets unit}: each entry gets the x of its
# diffusion's left end, the diffusions a unit gap apart.
proc atalaia::area::segment {kind grid_rows entries} {
    set placed {}
    set x 0.0
    set previous {}
    foreach entry $entries {
        lassign $entry name nets unit
        if {$previous eq ""} {
            set x [expr {[dict get $unit gap] / 2.0}]
        } else {
            set x [expr {$x + $previous + [dict get $unit gap]}]
        }
        set previous [dict get $unit span]
        lappend placed [list $name $nets $unit $x]
    }
    set width [expr {$x + $previous + [dict get $unit gap] / 2.0}]
    dict create kind $kind grid_rows $grid_rows entries $placed width $width
}

proc atalaia::area::segment_span {segment} {
    set x [dict get $segment x]
    lassign [lindex [dict get $segment entries] 0] - - - first_x
    lassign [lindex [dict get $segment entries] end] - - last last_x
    list [expr {$x + $first_x}] [expr {$x + $last_x + [dict get $last span]}]
}

# ------------------------------------------------------------------------------
# Tile widths
# ------------------------------------------------------------------------------

proc atalaia::area::tile_widths {blocks units caps longest estimate} {
    set widths {}
    foreach block $blocks pair $units {
        lassign $pair unit dummy
        if {$dummy eq ""} {
            continue
        }
        set ends [expr {2 * [dict get $dummy pitch]}]
        for {set c 1} {$c <= min([rule columns], [llength [dict get $block devices]])} {incr c} {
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
        if {$width > $longest && $width <= [rule row_width]} {
            lappend result [format %.3f $width]
        }
    }
    lsort -real -unique $result
}

# Whether a planned width beats the best so far: a shape within the aspect
# rule first, then the smaller area. Each is a dict with area and shaped.
proc atalaia::area::better {candidate best} {
    if {$best eq ""} {
        return 1
    }
    if {[dict get $candidate shaped] != [dict get $best shaped]} {
        return [expr {[dict get $candidate shaped] > [dict get $best shaped]}]
    }
    expr {[dict get $candidate area] < [dict get $best area] - 1e-6}
}

# ------------------------------------------------------------------------------
# Tile estimate
# ------------------------------------------------------------------------------

# Outline of a subcircuit's tile as tool/layout/tile.tcl would draw it: every
# width it would try is planned and the one it would keep is returned, as a
# dict of width, height and outline (um, um^2), rows, the x of each port's
# pin from the outline's left edge, whether it holds MIM alone, and the
# subcells inside it with their outlines.
proc atalaia::area::tile {netlist name} {
    variable estimates

    set key [content $netlist $name]
    if {[dict exists $estimates $key]} {
        return [dict get $estimates $key]
    }
    if {[info commands ::atalaia::mim::plan] eq ""} {
        variable here
        source [file join $here .. layout mim.tcl]
    }

    set subckt [atalaia::spice::read_subckt $netlist $name]
    set ports [dict get $subckt ports]
    set known [atalaia::tile::subcircuits $netlist]
    set sorted [atalaia::tile::classify $subckt $known]

    # capacitors
    set caps {}
    set cap_nets {}
    foreach device [dict get $sorted caps] {
        set cap [atalaia::mim::device $device]
        lappend caps $cap
        lappend cap_nets [dict get $cap top] [dict get $cap bottom]
    }

    # subcells, from their own estimates
    set subcells {}
    foreach instance [dict get $sorted instances] {
        set model [dict get $instance model]
        if {$model eq $name} {
            error "[dict get $instance name]: $name instantiates itself"
        }
        set child [tile $netlist $model]
        set child_ports [dict get [atalaia::spice::read_subckt $netlist $model] ports]
        if {[llength [dict get $instance nets]] != [llength $child_ports]} {
            error "[dict get $instance name]: [llength [dict get $instance nets]] nets on $model, which has [llength $child_ports] ports"
        }
        lappend subcells [dict create name [dict get $instance name] model $model \
            width [dict get $child width] height [dict get $child height] outline [dict get $child outline] \
            ports $child_ports nets [dict get $instance nets] pins [dict get $child pins]]
    }

    # wells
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

    set blocks [atalaia::tile::blocks $mos]
    set all_common [expr {[llength $subcells] == 0 && [llength $mos] > 0}]
    set islands {}
    foreach block $blocks {
        set island 0
        if {[dict get $block model] eq "sg13_hv_pmos"} {
            foreach device [dict get $block devices] {
                if {[lindex [dict get $device nets] 3] ne $well_net} {
                    set island 1
                }
            }
        } else {
            set all_common 0
        }
        if {$island} {
            set all_common 0
        }
        lappend islands $island
    }
    set ringed [expr {[llength $mos] > 0 || [llength $subcells] > 0}]

    # ring net
    set ring_net {}
    if {$ringed && $all_common} {
        set ring_net $well_net
    } elseif {$ringed} {
        set ring_net $substrate
        if {$ring_net eq ""} {
            foreach candidate {VSS GND vss gnd} {
                if {$candidate in $ports} {
                    set ring_net $candidate
                    break
                }
            }
        }
        if {$ring_net eq ""} {
            error "$name has no NMOS body and no VSS or GND port to tie the substrate to"
        }
    }
    set ring_kind [expr {!$ringed ? "" : ($all_common ? "pmos" : "nmos")}]

    # units and dummies
    set units {}
    foreach block $blocks island $islands {
        set model [dict get $block model]
        set w [expr {[dict get $block w] * 1e6}]
        set l [expr {[dict get $block l] * 1e6}]
        set kind [expr {$island ? "island" : ($model eq "sg13_hv_nmos" ? "nmos" : "pmos")}]
        set unit [unit $model $w $l $kind]
        set dummy {}
        if {[matched [dict get $block devices]]} {
            set dummy [unit $model $w [expr {min($l, [rule dummy_length])}] $kind]
        }
        lappend units [list $unit $dummy]
    }

    # first estimate and the least width
    set estimate 0.0
    set longest 0.0
    foreach block $blocks pair $units {
        lassign $pair unit dummy
        set count [llength [dict get $block devices]]
        set height [expr {[dict get $unit height] + [rule row_overhead]}]
        set estimate [expr {$estimate + $count * [dict get $unit pitch] * $height}]
        set least [dict get $unit pitch]
        if {$dummy ne ""} {
            set estimate [expr {$estimate + 2 * [dict get $dummy pitch] * $height}]
            set least [expr {$least + 2 * [dict get $dummy pitch]}]
        }
        set longest [expr {max($longest, $least)}]
    }
    foreach subcell $subcells {
        set estimate [expr {$estimate + [dict get $subcell width] * [dict get $subcell height]}]
        set longest [expr {max($longest, [dict get $subcell width])}]
    }
    foreach cap $caps {
        set longest [expr {max($longest, [dict get $cap w] + 2 * $atalaia::mim::rule(plate_surround))}]
    }
    set widths [tile_widths $blocks $units $caps $longest $estimate]
    if {[llength $blocks] == 1 && [llength $subcells] == 0 && [llength $caps] == 0} {
        set widths [list [rule row_width]]
    }

    # every width planned, the generator's choice kept
    set setting [dict create ports $ports blocks $blocks units $units subcells $subcells \
        caps $caps cap_nets $cap_nets substrate $substrate well_net $well_net \
        all_common $all_common ringed $ringed ring_net $ring_net ring_kind $ring_kind]
    set best {}
    foreach width $widths {
        set planned [plan $setting $width]
        if {[better $planned $best]} {
            set best $planned
        }
    }
    dict set best cell $name
    dict set best inside [lmap subcell $subcells {list [dict get $subcell model] [dict get $subcell outline]}]
    dict set best mim [expr {[llength $caps] > 0 && [llength $mos] == 0 && [llength $subcells] == 0}]
    dict set estimates $key $best
    return $best
}

# What a tile's estimate depends on: its ports and devices and those of its
# subcells, without line numbers. Estimates are kept by it, because the
# solver writes each candidate's netlist to a scratch file of its own and
# most tiles do not change between candidates.
proc atalaia::area::content {netlist name {depth 0}} {
    if {$depth > 16} {
        error "subcircuit $name nests more than 16 deep"
    }
    set subckt [atalaia::spice::read_subckt $netlist $name]
    set devices [lmap device [dict get $subckt devices] {dict remove $device line}]
    set known [atalaia::tile::subcircuits $netlist]
    set children {}
    foreach model [lsort -unique [lmap device $devices {dict get $device model}]] {
        if {$model in $known} {
            lappend children [content $netlist $model [expr {$depth + 1}]]
        }
    }
    list $name [dict get $subckt ports] $devices $children
}

# One pass of the generator at one tile width, up to the ring's box.
proc atalaia::area::plan {setting tile_width} {
    variable ring_reach
    dict with setting {}
    set quiet [dict get [generator_rules] quiet]

    # segments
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
        set capacity [atalaia::tile::capacity [dict get $unit pitch] $room [rule columns]]
        lassign [atalaia::tile::shape [llength $devices] $capacity] rows columns
        set grid [atalaia::tile::plan $devices $columns]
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

    # rows, quiet NMOS segments last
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
            for {set r [expr {$is_late ? $first_late : 0}]} {$r < [llength $rows]} {incr r} {
                set row [lindex $rows $r]
                if {[dict get $row kind] ne $kind} {
                    continue
                }
                set x [expr {[dict get $row width] + [rule segment_gap]}]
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
        lappend rows [dict create kind subcell width [dict get $subcell width] subcell $subcell]
    }
    set order {subcell nmos pmos island}
    set rows [lsort -command [list apply {{order a b} {
        expr {[lsearch $order [dict get $a kind]] - [lsearch $order [dict get $b kind]]}
    }} $order] $rows]
    set nrows [llength $rows]

    # channels and the x of each stub
    set channels {}
    set stub_x [dict create]
    set pin_x [dict create]
    for {set r 0} {$r <= $nrows} {incr r} {
        set nets {}
        if {$r < $nrows && [dict get [lindex $rows $r] kind] ne "subcell"} {
            foreach segment [dict get [lindex $rows $r] segments] {
                foreach entry [dict get $segment entries] {
                    lassign $entry - entry_nets unit offset
                    lassign $entry_nets d g s
                    set x [expr {[dict get $segment x] + $offset}]
                    dict lappend stub_x $r,$d [expr {$x + [dict get $unit drain]}]
                    dict lappend stub_x $r,$s [expr {$x + [dict get $unit source]}]
                    dict lappend stub_x $r,$g [expr {$x + [dict get $unit gate]}]
                    lappend nets $d $g $s
                }
            }
        }
        if {$r > 0 && [dict get [lindex $rows [expr {$r - 1}]] kind] eq "subcell"} {
            set subcell [dict get [lindex $rows [expr {$r - 1}]] subcell]
            foreach port [dict get $subcell ports] net [dict get $subcell nets] {
                set x [dict get $subcell pins $port]
                dict lappend stub_x $r,$net $x
                dict lappend pin_x $r $x
                lappend nets $net
            }
        }
        lappend channels [lsort -unique $nets]
    }

    # rails: ports, the ring's net, capacitor nets and nets of two channels
    set all_nets [expr {$ringed ? [list $ring_net] : {}}]
    set rail_nets $all_nets
    set seen [dict create]
    foreach nets $channels {
        foreach net $nets {
            if {[dict exists $seen $net]} {
                lappend rail_nets $net
            }
            dict set seen $net 1
        }
        lappend all_nets {*}$nets
    }
    lappend all_nets {*}$cap_nets
    lappend rail_nets {*}$cap_nets
    set all_nets [lsort -unique $all_nets]
    set internal [lsort -dictionary [lmap net [lsort -unique $rail_nets] {
        if {$net in $ports} continue
        set net
    }]]
    set rail_nets [concat $ports $internal]

    # horizontal extent
    set content_x1 0.0
    set content_x2 0.0
    foreach row $rows {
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

    # zones a rail keeps clear of: capacitor pads, subcells and their pins
    set blocked {}
    set margin [expr {[rule rail_pitch] - [rule rail_width] / 2.0}]
    if {[llength $caps]} {
        set trial [atalaia::mim::plan $caps $content_x1 0.0 $content_x2 1e6]
        dict for {cap_name placed} $trial {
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
            foreach x [dict get $pin_x $above] {
                lappend blocked [list $above $above [expr {$x - $margin}] [expr {$x + $margin}]]
            }
        }
    }

    # rails over the devices, near the middle of their stubs
    set wanted {}
    foreach net $rail_nets {
        set xs {}
        set lowest $nrows
        for {set k 0} {$k <= $nrows} {incr k} {
            if {[dict exists $stub_x $k,$net]} {
                lappend xs {*}[dict get $stub_x $k,$net]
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
    set rail_x [dict create]
    set last -1e9
    set last_net {}
    foreach entry [lsort -real -index 0 $wanted] {
        lassign $entry x net lowest
        set pitch [rule rail_pitch]
        if {$net in $quiet || $last_net in $quiet} {
            set pitch [expr {2 * [rule rail_pitch]}]
        }
        set x [expr {max($x, $content_x1 + [rule rail_width], $last + $pitch)}]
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
        dict set rail_x $net $x
        set last $x
        set last_net $net
    }
    set rail_right $content_x2
    foreach net $rail_nets {
        set rail_right [expr {max($rail_right, [dict get $rail_x $net] + [rule rail_width] / 2.0)}]
    }

    # tracks: spans that do not overlap share one, first fit from the left
    set lanes {}
    set half_via [expr {[rule via] / 2.0}]
    for {set k 0} {$k <= $nrows} {incr k} {
        set spans {}
        foreach net [lindex $channels $k] {
            set xs [dict get $stub_x $k,$net]
            if {[dict exists $rail_x $net]} {
                lappend xs [dict get $rail_x $net]
            }
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - $half_via}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + $half_via}]
            set short [expr {[rule track_least] - ($x2 - $x1)}]
            if {$short > 0} {
                set x1 [expr {$x1 - $short / 2.0}]
                set x2 [expr {$x2 + $short / 2.0}]
            }
            lappend spans [list $x1 $x2 $net]
        }
        set channel_lanes {}
        set ends {}
        foreach span [lsort -real -index 0 $spans] {
            lassign $span x1 x2 net
            set placed 0
            for {set i 0} {$i < [llength $ends]} {incr i} {
                if {[lindex $ends $i] + [rule track_space] <= $x1} {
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

    # tie strips where the ring is out of reach
    set strips [lrepeat $nrows {}]
    set ring_ties 0
    if {$all_common} {
        set geometry [vertical $rows $lanes $strips $all_common]
        set ring_ties [within_reach $rows $geometry]
    }
    if {!$ring_ties} {
        set strips [lmap row $rows {expr {[dict get $row kind] in {nmos pmos} ? {0 0} : {}}}]
        set geometry [vertical $rows $lanes $strips $all_common]
        set strips [tie_rows $rows $geometry $ring_kind [llength $caps]]
        set geometry [vertical $rows $lanes $strips $all_common]
    }
    set content_y1 [dict get $geometry content_y1]
    set content_y2 [dict get $geometry content_y2]

    # capacitors over the rows
    if {[llength $caps]} {
        set need [atalaia::mim::height $caps [expr {$content_x2 - $content_x1}]]
        set content_y2 [expr {max($content_y2, $content_y1 + $need)}]
    }

    # ring box, then the outline beyond it
    set gap [expr {$ringed ? [rule ring_gap] : 0.0}]
    set ring_left   [expr {$content_x1 - $gap}]
    set ring_right  [expr {$rail_right + $gap}]
    set ring_bottom [expr {$content_y1 - $gap}]
    set ring_top    [expr {$content_y2 + $gap}]
    set edge_top    [expr {$ring_top + ($ringed ? [rule well_surround] : 0.0)}]
    set across [expr {$ring_right - $ring_left}]
    set high [expr {$edge_top - $ring_bottom}]
    set shaped [expr {max($across / $high, $high / $across) <= [rule aspect]}]

    if {!$ringed} {
        set side 0.0
    } elseif {$all_common} {
        set side [rule well_surround]
    } else {
        set side $ring_reach
    }
    set left [expr {$ring_left - $side}]
    set width [expr {$across + 2 * $side}]
    set height [expr {$high + $side}]
    set pins [dict create]
    foreach port $ports {
        if {[dict exists $rail_x $port]} {
            dict set pins $port [expr {[dict get $rail_x $port] - $left}]
        }
    }
    dict create tile_width $tile_width area [expr {$across * $high}] shaped $shaped \
        width $width height $height outline [expr {$width * $height}] \
        rows $nrows pins $pins
}

# ------------------------------------------------------------------------------
# Vertical positions
# ------------------------------------------------------------------------------

# strips holds for each row the ends of its tie strip, or {} for none.
proc atalaia::area::vertical {rows lanes strips all_common} {
    set nrows [llength $rows]
    set half_track [expr {[rule track_width] / 2.0}]
    set tap_half [expr {[rule tap_diffusion] / 2.0}]
    set result [dict create row_tap {} row_span {} row_diff {}]
    set chan_base 0.0
    set previous_upper {}
    set previous_kind {}
    set content_y1 0.0
    set content_y2 0.0

    for {set r 0} {$r <= $nrows} {incr r} {
        # channel
        set i [llength [lindex $lanes $r]]
        set top_edge $chan_base
        if {$i} {
            set top_edge [expr {$chan_base + 2 * $half_track + ($i - 1) * [rule track_pitch]}]
        }
        set content_y2 [expr {max($content_y2, $top_edge)}]
        if {$r == $nrows} {
            break
        }
        set row [lindex $rows $r]
        set kind [dict get $row kind]

        if {$kind eq "subcell"} {
            set bottom [expr {$i ? $top_edge + [rule clearance] : $chan_base}]
            if {$previous_kind ne ""} {
                set bottom [expr {max($bottom, $previous_upper + [row_space $previous_kind $kind])}]
            }
            set top [expr {$bottom + [dict get $row subcell height]}]
            set content_y1 [expr {min($content_y1, $bottom)}]
            set content_y2 [expr {max($content_y2, $top)}]
            set previous_upper $top
            set previous_kind $kind
            set chan_base [expr {$top + [rule clearance]}]
            continue
        }

        # devices, gate contacts aligned above the channel
        set grow [well_grow $kind $all_common]
        set base [expr {$top_edge + [rule clearance]}]
        set lift 1e9
        set top_diff -1e9
        set x1 1e9
        set x2 -1e9
        foreach segment [dict get $row segments] {
            foreach entry [dict get $segment entries] {
                set unit [lindex $entry 2]
                set lift [expr {min($lift, [dict get $unit lift])}]
                set top_diff [expr {max($top_diff, [dict get $unit top])}]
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
            set tap_y [expr {$diff_top + [rule tap_gap] + $tap_half}]
            set upper [expr {$tap_y + $tap_half + $grow}]
            set metal_top [expr {$tap_y + 0.22}]
            dict set result row_tap $r $tap_y
        } else {
            set upper [expr {$diff_top + $grow}]
            set metal_top $diff_top
        }
        dict set result row_span $r [list $x1 $x2]
        dict set result row_diff $r [list [expr {$base + $lift}] $diff_top]
        set content_y1 [expr {min($content_y1, $lower)}]
        set content_y2 [expr {max($content_y2, $upper)}]
        set previous_upper $upper
        set previous_kind $kind
        set chan_base [expr {max($metal_top, $diff_top) + [rule clearance]}]
    }
    dict set result content_y1 $content_y1
    dict set result content_y2 $content_y2
    return $result
}

# Whether every device of a tile of one well lies within reach of its ring.
proc atalaia::area::within_reach {rows geometry} {
    set x1 1e9
    set x2 -1e9
    for {set r 0} {$r < [llength $rows]} {incr r} {
        lassign [dict get $geometry row_span $r] a z
        set x1 [expr {min($x1, $a)}]
        set x2 [expr {max($x2, $z)}]
    }
    set half_width [expr {($x2 - $x1) / 2.0 + [rule ring_gap]}]
    set half_height [expr {([dict get $geometry content_y2] - [dict get $geometry content_y1]) / 2.0 + [rule ring_gap]}]
    expr {min($half_width, $half_height) <= [rule reach]}
}

# Tie strips of rows placed with a strip each, as the generator keeps them.
proc atalaia::area::tie_rows {rows geometry ring_kind raised} {
    set reach [rule reach]
    set nrows [llength $rows]
    set ring_bottom [expr {[dict get $geometry content_y1] - [rule ring_gap]}]
    set ring_top [expr {[dict get $geometry content_y2] + [rule ring_gap]}]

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
                if {$top - $ring_bottom <= $reach || (!$raised && $ring_top - $bottom <= $reach)} {
                    set covered($r) 1
                }
            }
        }
        foreach r $members {
            if {$covered($r)} {
                continue
            }
            set bottom [lindex [dict get $geometry row_diff $r] 0]
            set chosen $r
            foreach s $members {
                if {$s > $r && [dict get $geometry row_tap $s] - $bottom <= $reach} {
                    set chosen $s
                }
            }
            lset strips $chosen [list $x1 $x2]
            set tap [dict get $geometry row_tap $chosen]
            foreach q $members {
                lassign [dict get $geometry row_diff $q] low high
                if {$tap - $low <= $reach && $high - $tap <= $reach} {
                    set covered($q) 1
                }
            }
        }
    }
    return $strips
}

# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

# Part of the MIM cells' area that the transistor tiles cannot hold under it.
proc atalaia::area::excess {mim transistor} {
    foreach value [list $mim $transistor] {
        if {![string is double -strict $value] || $value < 0} {
            error "garbled area '$value', an area is a number of um^2 of at least 0"
        }
    }
    expr {max(0.0, $mim - $transistor)}
}

# Estimated layout area of the block: the tiles its top cell places, a MIM
# cell counted only by what exceeds the transistor tiles, and the wiring
# margin. Returns a dict of tiles (instance, cell, width, height, area, mim
# and the cells inside it with their areas), transistor_um2, mim_um2,
# counted_um2, margin and total.
proc atalaia::area::block {netlist {top onoff_monitor}} {
    variable wiring_margin
    set known [atalaia::tile::subcircuits $netlist]
    if {$top ni $known} {
        error "no subcircuit $top in $netlist"
    }
    set tiles {}
    set transistor 0.0
    set mim 0.0
    foreach device [dict get [atalaia::spice::read_subckt $netlist $top] devices] {
        set model [dict get $device model]
        if {$model ni $known} {
            error "[dict get $device name]: $top places $model, which is no tile of $netlist"
        }
        set estimate [tile $netlist $model]
        set area [dict get $estimate outline]
        if {[dict get $estimate mim]} {
            set mim [expr {$mim + $area}]
        } else {
            set transistor [expr {$transistor + $area}]
        }
        lappend tiles [dict create instance [dict get $device name] cell $model \
            width [dict get $estimate width] height [dict get $estimate height] \
            area $area mim [dict get $estimate mim] inside [dict get $estimate inside]]
    }
    if {![llength $tiles]} {
        error "$top in $netlist places no tile"
    }
    set counted [excess $mim $transistor]
    dict create tiles $tiles transistor_um2 $transistor mim_um2 $mim counted_um2 $counted \
        margin $wiring_margin total [expr {($transistor + $counted) * (1.0 + $wiring_margin)}]
}

# Relative error of an estimate against the drawn area, which fails past the
# limit.
proc atalaia::area::compare {estimate drawn {bound ""}} {
    variable limit
    if {$bound eq ""} {
        set bound $limit
    }
    foreach value [list $estimate $drawn] {
        if {![string is double -strict $value] || $value <= 0} {
            error "garbled area '$value', an area is a positive number of um^2"
        }
    }
    set error [expr {($estimate - $drawn) / $drawn}]
    if {abs($error) > $bound} {
        error [format "estimate %.1f um^2 is %+.2f %% off the drawn %.1f um^2, the limit is %g %%" \
            $estimate [expr {100 * $error}] $drawn [expr {100 * $bound}]]
    }
    return $error
}

# ------------------------------------------------------------------------------
# Drawn outlines
# ------------------------------------------------------------------------------

# Outlines of the named cells from build/gds/CELL.gds, read by KLayout's
# Python module: a dict of cell to {width height} in um. A missing or
# unreadable GDS fails with the error code ATALAIA_GDS.
proc atalaia::area::measure_gds {folder cells} {
    set paths {}
    foreach cell $cells {
        set path [file join $folder $cell.gds]
        if {![file readable $path]} {
            return -code error -errorcode ATALAIA_GDS "no GDS of $cell: $path not found"
        }
        lappend paths $path
    }
    set python [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : "python3"}]
    set script {
import os, sys
try:
    import klayout.db as db
except ImportError:
    print("error: this Python has no klayout module; set PYTHON_EXE to one that has")
    sys.exit(2)
for path in sys.argv[1:]:
    stem = os.path.splitext(os.path.basename(path))[0]
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        print(f"error: {path} cannot be read: {error}".replace("\n", " "))
        sys.exit(3)
    if not layout.has_cell(stem):
        print(f"error: {path} holds no cell {stem}")
        sys.exit(3)
    box = layout.cell(stem).dbbox()
    if box.empty():
        print(f"error: {path}: cell {stem} is empty")
        sys.exit(3)
    print(stem, f"{box.width():.3f}", f"{box.height():.3f}")
}
    if {[catch {exec $python -c $script {*}$paths 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] end]
        set text [join [regexp -all -inline -line {^error: .*$} $output] "; "]
        if {$text eq ""} {
            set text [string trim $output]
        } else {
            set text [string map {"error: " ""} $text]
        }
        if {$code == 3} {
            return -code error -errorcode ATALAIA_GDS $text
        }
        error "KLayout's Python ($python) failed: $text"
    }
    set result [dict create]
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\S+) (\S+) (\S+)$} $line -> cell width height] ||
            ![string is double -strict $width] || ![string is double -strict $height]} {
            error "KLayout's Python ($python) printed '$line', not a cell and its outline"
        }
        dict set result $cell [list $width $height]
    }
    foreach cell $cells {
        if {![dict exists $result $cell]} {
            error "KLayout's Python ($python) gave no outline of $cell"
        }
    }
    return $result
}

# Writes tile_areas.tcl from the GDS of every subcircuit of the netlist.
proc atalaia::area::write_drawn {folder out_path netlist command} {
    set cells [atalaia::tile::subcircuits $netlist]
    if {![llength $cells]} {
        error "$netlist defines no subcircuit"
    }
    set outlines [measure_gds $folder $cells]
    set lines [list "# [string repeat - 78]" "# [file tail $out_path]   drawn tile outlines from the GDS" \
        "# [string repeat - 78]" "# Generated by `$command` from $folder. Do not edit." "" \
        "# cell, width and height (um), area (um^2)"]
    foreach cell $cells {
        lassign [dict get $outlines $cell] width height
        lappend lines [format "area %-14s %8.2f %8.2f %10.1f" $cell $width $height [expr {$width * $height}]]
    }
    file mkdir [file dirname $out_path]
    set channel [open $out_path.new w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $out_path.new $out_path
    return $out_path
}

# Reads tile_areas.tcl: a dict of cell to {width height area}.
proc atalaia::area::read_drawn {path} {
    if {![file readable $path]} {
        error "drawn areas $path not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 5 || [lindex $words 0] ne "area"} {
            error "$path:$number: '$line' is not 'area CELL WIDTH_UM HEIGHT_UM AREA_UM2'"
        }
        lassign $words - cell width height area
        foreach value [list $width $height $area] {
            if {![string is double -strict $value] || $value <= 0} {
                error "$path:$number: '$value' is not a positive number"
            }
        }
        # widths and heights are written to 0.01 um, areas to 0.1 um^2
        if {abs($width * $height - $area) > 0.01 * ($width + $height) + 0.05} {
            error "$path:$number: $cell is $width um x $height um, not $area um^2"
        }
        if {[dict exists $result $cell]} {
            error "$path:$number: $cell given twice"
        }
        dict set result $cell [list $width $height $area]
    }
    if {![dict size $result]} {
        error "$path holds no area line"
    }
    return $result
}
