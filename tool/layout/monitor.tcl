# ------------------------------------------------------------------------------
# monitor.tcl   Magic script: tiles placed and routed as the monitor
# ------------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         tool/layout/monitor.tcl < /dev/null
# MONITOR_NETLIST, MONITOR_CELL, MONITOR_TILES (the folder of the tiles' .mag
# files), MONITOR_GDS and MONITOR_MAG override the defaults below. The
# floorplan is described in doc/layout.rst.

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib spice.tcl]
source [file join $here .. lib tile.tcl]
source [file join $here draw.tcl]

set netlist [setting MONITOR_NETLIST designs/onoff_monitor/onoff_monitor.spice]
set cell    [setting MONITOR_CELL    onoff_monitor]
set tiles   [setting MONITOR_TILES   build/layout]
set gds     [setting MONITOR_GDS     build/gds/$cell.gds]
set mag     [setting MONITOR_MAG     build/layout/$cell.mag]

# ------------------------------------------------------------------------------
# Geometry, um
# ------------------------------------------------------------------------------

# Metal2 tracks are 0.39 um wide, because a wider line asks 0.24 um beside it
# over a run of more than 1 um (M2.e), and the 0.63 um pitch leaves 0.24 um.
array set rule {
    track_width    0.39
    track_pitch    0.63
    track_space    0.5
    track_least    0.6
    clearance      0.3
    via            0.3
    via_cover      0.05
    overlap        0.2
    stub_space     0.7
    pin            0.4
    offset_step    0.9
    edge_tolerance 0.01
    most_tiles     7
}

# Weight of a net's length in the floorplan's cost. VCRESC and VBP carry the
# divider's tap and the reference's bias, on which every femtofarad counts,
# and the supplies span the channel whatever the order.
array set weight {
    VCRESC 4.0
    VBP    4.0
    VREF   2.0
    VDC    0.25
    VSS    0.25
}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

# The kit's via procedure reads the box in internal units.
proc via2_at {x y} {
    set half [expr {$::rule(via) / 2.0}]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
               [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    units internal
    sg13g2::via2_draw
    units microns
}

proc net_weight {net} {
    if {[info exists ::weight($net)]} {
        return $::weight($net)
    }
    return 1.0
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

# Port labels of a written tile: name -> {x1 y1 x2 y2} in um, from its .mag.
# Only labels made ports count.
proc mag_ports {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set scale 1.0
    set pins [dict create]
    set number {(-?[0-9]+)}
    set gap {[ \t]+}
    set pending {}
    foreach line $lines {
        if {[regexp {^magscale\s+(\d+)\s+(\d+)} $line -> num den]} {
            set scale [expr {double($num) / $den}]
            continue
        }
        if {[regexp "^rlabel${gap}\\S+${gap}$number${gap}$number${gap}$number${gap}$number${gap}\\S+${gap}(\\S+)\$" \
                $line -> x1 y1 x2 y2 name] ||
            [regexp "^flabel${gap}\\S+${gap}(?:s${gap})?$number${gap}$number${gap}$number${gap}$number${gap}.*${gap}(\\S+)\$" \
                $line -> x1 y1 x2 y2 name]} {
            set pending [list $name [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale * 0.01}}]]
            continue
        }
        if {[string match "port *" $line] && [llength $pending]} {
            dict set pins {*}$pending
        }
        set pending {}
    }
    return $pins
}

# Instances of the top subcircuit with their tiles: ports, used ports, the
# .mag path and its pins.
proc read_instances {netlist cell tiles} {
    set top [atalaia::spice::read_subckt $netlist $cell]
    set known [atalaia::tile::subcircuits $netlist]
    set instances {}
    foreach device [dict get $top devices] {
        set name [dict get $device name]
        set model [dict get $device model]
        set nets [dict get $device nets]
        if {$model ni $known} {
            error "$name: $model is not a subcircuit of $netlist; the top level places tiles only"
        }
        if {$model eq $cell} {
            error "$name: $cell instantiates itself"
        }
        set ports [dict get [atalaia::spice::read_subckt $netlist $model] ports]
        if {[llength $nets] != [llength $ports]} {
            error "$name: [llength $nets] nets on $model, which has [llength $ports] ports"
        }
        set path [file join $tiles $model.mag]
        if {![file readable $path]} {
            error "$name: no tile layout of $model at $path; run make layout first"
        }
        set pins [mag_ports $path]
        foreach port $ports {
            if {![dict exists $pins $port]} {
                error "$name: $path has no port label $port of $model"
            }
        }
        lappend instances [dict create name $name model $model nets $nets ports $ports \
            used [atalaia::tile::used_ports $netlist $model $known] path $path pins $pins]
    }
    if {[llength $instances] == 0} {
        error "$cell in $netlist places no tile"
    }
    if {[llength $instances] > $::rule(most_tiles)} {
        error "$cell places [llength $instances] tiles; the floorplan search takes at most $::rule(most_tiles)"
    }
    return [dict create ports [dict get $top ports] instances $instances]
}

# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

# net -> list of {instance port} on a port that the tile uses. A net with two
# such terminals, or one and a top-level port, is routed; a port that its own
# tile never uses is left open, so no wire loads the net it shares.
proc terminals {instances} {
    set result [dict create]
    foreach instance $instances {
        foreach port [dict get $instance ports] net [dict get $instance nets] {
            if {$port in [dict get $instance used]} {
                dict lappend result $net [list [dict get $instance name] $port]
            } elseif {![dict exists $result $net]} {
                dict set result $net {}
            }
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

proc permutations {items} {
    if {[llength $items] <= 1} {
        return [list $items]
    }
    set result {}
    foreach item $items {
        set rest [lsearch -all -inline -not -exact $items $item]
        foreach tail [permutations $rest] {
            lappend result [concat [list $item] $tail]
        }
    }
    return $result
}

proc flips {count} {
    set result {}
    for {set mask 0} {$mask < (1 << $count)} {incr mask} {
        set flip {}
        for {set i 0} {$i < $count} {incr i} {
            lappend flip [expr {($mask >> $i) & 1}]
        }
        lappend result $flip
    }
    return $result
}

proc row_width {names tile} {
    set width 0.0
    foreach name $names {
        set width [expr {$width + [dict get $tile $name w]}]
    }
    return $width
}

proc row_height {names tile} {
    set height 0.0
    foreach name $names {
        set height [expr {max($height, [dict get $tile $name h])}]
    }
    return $height
}

# Rows: the bottom row faces the channel with its top edge, the top row is
# mirrored to face it with its own. Of every split, the one of least area
# with the channel taken at one track a net.
proc choose_rows {tile routed} {
    global rule
    set names [dict keys $tile]
    set count [llength $names]
    set channel [expr {2 * $rule(clearance) + [llength $routed] * $rule(track_pitch)}]
    set best {}
    for {set mask 1} {$mask < (1 << $count)} {incr mask} {
        set bottom {}
        set top {}
        for {set i 0} {$i < $count} {incr i} {
            if {($mask >> $i) & 1} {
                lappend bottom [lindex $names $i]
            } else {
                lappend top [lindex $names $i]
            }
        }
        set width [expr {max([row_width $bottom $tile], [row_width $top $tile])}]
        set height [expr {[row_height $bottom $tile] + $channel + [row_height $top $tile]}]
        set area [expr {$width * $height}]
        if {$best eq "" || $area < [lindex $best 0] - 1e-6} {
            set best [list $area $bottom $top]
        }
    }
    return [lrange $best 1 2]
}

# Tile positions of one arrangement: name -> {x side flip}, x of the left edge.
proc arrange {tile bottom top bottom_flip top_flip bottom_x top_x} {
    set result [dict create]
    foreach {names flip x side} [list $bottom $bottom_flip $bottom_x bottom $top $top_flip $top_x top] {
        foreach name $names mirrored $flip {
            dict set result $name [list $x $side $mirrored]
            set x [expr {$x + [dict get $tile $name w]}]
        }
    }
    return $result
}

# Terminal of an instance's port in a placement: {x width side}.
proc terminal_at {tile place instance port} {
    lassign [dict get $place $instance] x side mirrored
    lassign [dict get $tile $instance pins $port] px width
    if {$mirrored} {
        set px [expr {[dict get $tile $instance w] - $px}]
    }
    list [expr {$x + $px}] $width $side
}

proc wire_cost {tile place nets ports width} {
    set cost 0.0
    dict for {net ends} $nets {
        set xs {}
        foreach end $ends {
            lappend xs [lindex [terminal_at $tile $place {*}$end] 0]
        }
        set low [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        set length [expr {$high - $low}]
        if {$net in $ports} {
            set length [expr {$length + min($low, $width - $high)}]
        }
        set cost [expr {$cost + [net_weight $net] * $length}]
    }
    return $cost
}

# Every order and mirror image of the tiles in their rows, and every offset of
# the narrower row, by wire cost; the cheapest that routes is taken.
proc floorplan {tile nets ports} {
    global rule
    lassign [choose_rows $tile [dict keys $nets]] bottom top
    set bottom_width [row_width $bottom $tile]
    set top_width [row_width $top $tile]
    set width [expr {max($bottom_width, $top_width)}]
    set slack [expr {abs($bottom_width - $top_width)}]
    set offsets {}
    for {set x 0.0} {$x < $slack - 1e-6} {set x [expr {$x + $rule(offset_step)}]} {
        lappend offsets [um $x]
    }
    lappend offsets [um $slack]

    set candidates {}
    foreach bottom_order [permutations $bottom] {
        foreach bottom_flip [flips [llength $bottom]] {
            foreach top_order [permutations $top] {
                foreach top_flip [flips [llength $top]] {
                    foreach offset $offsets {
                        set bottom_x [expr {$bottom_width < $top_width ? $offset : 0.0}]
                        set top_x [expr {$bottom_width < $top_width ? 0.0 : $offset}]
                        set place [arrange $tile $bottom_order $top_order $bottom_flip $top_flip $bottom_x $top_x]
                        lappend candidates [list [wire_cost $tile $place $nets $ports $width] \
                            $place $bottom_order $top_order]
                    }
                }
            }
        }
    }
    set failures {}
    foreach candidate [lsort -real -index 0 $candidates] {
        lassign $candidate cost place bottom_order top_order
        if {[catch {route $tile $place $nets $ports $width} lanes]} {
            lappend failures $lanes
            continue
        }
        return [dict create cost $cost place $place bottom $bottom_order top $top_order \
            width $width lanes $lanes]
    }
    error "no arrangement of the tiles routes in one channel: [lindex $failures 0]"
}

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

# Tracks of the channel for one placement: a list of lanes from the bottom
# row up, each a list of {net x1 x2 ends}, ends being {x width side}. A stub
# from below must end under one from above at the same x, so a net with a
# bottom terminal under another net's top terminal takes the lower track.
proc route {tile place nets ports width} {
    global rule
    set half_via [expr {$rule(via) / 2.0 + $rule(via_cover)}]

    set spans {}
    set stubs {}
    dict for {net ends} $nets {
        set placed [lmap end $ends {terminal_at $tile $place {*}$end}]
        set xs [lmap end $placed {lindex $end 0}]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $half_via}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $half_via}]
        if {$net in $ports} {
            if {$x1 <= $width - $x2} {
                set x1 0.0
            } else {
                set x2 $width
            }
        }
        set short [expr {$rule(track_least) - ($x2 - $x1)}]
        if {$short > 0} {
            set x1 [expr {$x1 - $short / 2.0}]
            set x2 [expr {$x2 + $short / 2.0}]
        }
        set up 0
        set down 0
        foreach end $placed {
            lappend stubs [list $net {*}$end]
            if {[lindex $end 2] eq "bottom"} {
                incr up
            } else {
                incr down
            }
        }
        lappend spans [list $net $x1 $x2 $placed [expr {double($down - $up) / [llength $placed]}]]
    }

    # stubs of one side keep their rails' spacing; across sides they order
    # the tracks
    set below [dict create]
    foreach a $stubs {
        lassign $a net_a x_a w_a side_a
        foreach b $stubs {
            lassign $b net_b x_b w_b side_b
            if {$net_a eq $net_b || abs($x_a - $x_b) >= $rule(stub_space)} {
                continue
            }
            if {$side_a eq $side_b} {
                error "stubs of $net_a and $net_b come within $rule(stub_space) um at x = [um $x_a]"
            }
            if {$side_a eq "bottom"} {
                dict lappend below $net_b $net_a
            }
        }
    }

    # lanes filled from the bottom, nets reached mostly from below first
    set lanes {}
    set done {}
    set left [lsort -real -index 4 [lsort -real -index 1 $spans]]
    while {[llength $left]} {
        set lane {}
        set rest {}
        foreach span $left {
            lassign $span net x1 x2
            set ready 1
            if {[dict exists $below $net]} {
                foreach other [dict get $below $net] {
                    if {$other ni $done} {
                        set ready 0
                    }
                }
            }
            foreach taken $lane {
                lassign $taken - t1 t2
                if {$x1 < $t2 + $rule(track_space) && $t1 < $x2 + $rule(track_space)} {
                    set ready 0
                }
            }
            if {$ready} {
                lappend lane [lrange $span 0 3]
            } else {
                lappend rest $span
            }
        }
        if {[llength $lane] == 0} {
            error "the stubs of [join [lsort -unique [lmap span $rest {lindex $span 0}]] {, }] cross one another"
        }
        lappend done {*}[lmap taken $lane {lindex $taken 0}]
        lappend lanes $lane
        set left $rest
    }
    return $lanes
}

# ------------------------------------------------------------------------------
# Monitor
# ------------------------------------------------------------------------------

proc build_monitor {netlist cell tiles gds mag} {
    global rule

    if {[file rootname [file tail $mag]] ne $cell} {
        error "the .mag of $cell must be named $cell.mag, not [file tail $mag]"
    }
    set top [read_instances $netlist $cell $tiles]
    set ports [dict get $top ports]
    set instances [dict get $top instances]
    set all [terminals $instances]

    set nets [dict create]
    set alone [dict create]
    dict for {net ends} $all {
        if {[llength $ends] >= 2 || ([llength $ends] == 1 && $net in $ports)} {
            dict set nets $net $ends
        } elseif {[llength $ends] == 1} {
            dict set alone $net [lindex $ends 0]
        }
    }
    foreach port $ports {
        if {![dict exists $nets $port]} {
            error "port $port of $cell reaches no device of any tile"
        }
    }
    set edge_ends [concat {*}[dict values $nets]]

    # tiles, read after the cell is made new in memory, so that no copy
    # written by an earlier run is read in its place
    units microns
    addpath $tiles
    if {![cellname list exists $cell]} {
        cellname create $cell
    }
    set tile [dict create]
    foreach instance $instances {
        set name [dict get $instance name]
        set model [dict get $instance model]
        if {![cellname list exists $model]} {
            load [file rootname [dict get $instance path]] -silent
        } else {
            load $model -silent
        }
        select top cell
        lassign [box values] bx1 by1 bx2 by2
        set pins [dict create]
        foreach port [dict get $instance ports] {
            lassign [dict get $instance pins $port] px1 py1 px2 py2
            if {[list $name $port] in $edge_ends && abs($py2 - $by2) > $rule(edge_tolerance)} {
                error "$name: port $port of $model ends at y = [um $py2], not at the tile's top edge [um $by2]"
            }
            dict set pins $port [list [expr {($px1 + $px2) / 2.0 - $bx1}] [expr {$px2 - $px1}] \
                [expr {$py1 - $by1}] [expr {$py2 - $by1}]]
        }
        dict set tile $name [dict create model $model w [expr {$bx2 - $bx1}] h [expr {$by2 - $by1}] \
            ll [list $bx1 $by1] pins $pins]
    }
    load $cell -silent

    set plan [floorplan $tile $nets $ports]
    set place [dict get $plan place]
    set lanes [dict get $plan lanes]
    set width [dict get $plan width]

    # vertical positions: bottom row hung from the channel, top row on it
    set half_track [expr {$rule(track_width) / 2.0}]
    set half_via [expr {$rule(via) / 2.0 + $rule(via_cover)}]
    set channel_bottom [row_height [dict get $plan bottom] $tile]
    set track_base [expr {$channel_bottom + $rule(clearance) + $half_track}]
    set channel_top [expr {$track_base + ([llength $lanes] - 1) * $rule(track_pitch) + $half_track + $rule(clearance)}]

    # tiles
    foreach name [dict keys $place] {
        lassign [dict get $place $name] x side mirrored
        set w [dict get $tile $name w]
        set h [dict get $tile $name h]
        if {$side eq "bottom"} {
            set y1 [expr {$channel_bottom - $h}]
            set orient [expr {$mirrored ? "h" : "0"}]
            set anchor [list [expr {$mirrored ? $x + $w : $x}] $y1]
        } else {
            set y1 $channel_top
            set orient [expr {$mirrored ? "180" : "v"}]
            set anchor [list [expr {$mirrored ? $x + $w : $x}] [expr {$y1 + $h}]]
        }
        box values 0 0 0 0
        getcell [dict get $tile $name model] $orient child ll parent [um [lindex $anchor 0]] [um [lindex $anchor 1]]
        identify $name
        set placed [box values]
        set wanted [list [um $x] [um $y1] [um [expr {$x + $w}]] [um [expr {$y1 + $h}]]]
        if {[lmap value $placed {um $value}] ne $wanted} {
            error "$name placed at $placed, not at $wanted"
        }
        dict set tile $name at $wanted
    }

    # tracks, stubs and labels of the routed nets
    set lengths [dict create]
    for {set k 0} {$k < [llength $lanes]} {incr k} {
        set ty [expr {$track_base + $k * $rule(track_pitch)}]
        foreach taken [lindex $lanes $k] {
            lassign $taken net x1 x2 ends
            rect metal2 $x1 [expr {$ty - $half_track}] $x2 [expr {$ty + $half_track}]
            set length [expr {$x2 - $x1}]
            foreach end $ends {
                lassign $end x w side
                set half [expr {$w / 2.0}]
                if {$side eq "bottom"} {
                    rect metal3 [expr {$x - $half}] [expr {$channel_bottom - $rule(overlap)}] \
                                [expr {$x + $half}] [expr {$ty + $half_via}]
                    set length [expr {$length + $ty - $channel_bottom}]
                } else {
                    rect metal3 [expr {$x - $half}] [expr {$ty - $half_via}] \
                                [expr {$x + $half}] [expr {$channel_top + $rule(overlap)}]
                    set length [expr {$length + $channel_top - $ty}]
                }
                via2_at $x $ty
            }

            # Stubs of one net from both rows less than a spacing apart
            # would leave a Metal3 notch (M3.b), so they are bridged.
            foreach a $ends {
                foreach b $ends {
                    lassign $a x_a w_a side_a
                    lassign $b x_b w_b side_b
                    if {$side_a eq "bottom" && $side_b eq "top" && abs($x_a - $x_b) < $rule(stub_space)} {
                        rect metal3 [expr {min($x_a - $w_a / 2.0, $x_b - $w_b / 2.0)}] [expr {$ty - $half_via}] \
                                    [expr {max($x_a + $w_a / 2.0, $x_b + $w_b / 2.0)}] [expr {$ty + $half_via}]
                    }
                }
            }
            dict set lengths $net [format %.1f $length]
            if {$net in $ports} {
                set x0 [expr {$x1 == 0.0 ? 0.0 : $x2 - $rule(pin)}]
            } else {
                set x0 $x1
            }
            box values [um $x0] [um [expr {$ty - $half_track}]] \
                       [um [expr {$x0 + $rule(pin)}]] [um [expr {$ty + $half_track}]]
            label $net c metal2
            if {$net in $ports} {
                port make [expr {[lsearch -exact $ports $net] + 1}]
                if {$net in {VSS GND}} {
                    port use ground
                } elseif {$net in {VDC VDD}} {
                    port use power
                } else {
                    port use signal
                }
            }
        }
    }

    # nets on one tile only are labelled on that tile's pin, wherever the
    # tile ends its rail
    dict for {net end} $alone {
        lassign [terminal_at $tile $place {*}$end] x w side
        lassign [dict get $tile [lindex $end 0] pins [lindex $end 1]] px pw py1 py2
        set h [dict get $tile [lindex $end 0] h]
        set half [expr {$w / 2.0}]
        if {$side eq "bottom"} {
            set y1 [expr {$channel_bottom - $h + $py1}]
        } else {
            set y1 [expr {$channel_top + $h - $py2}]
        }
        rect metal3 [expr {$x - $half}] $y1 [expr {$x + $half}] [expr {$y1 + $py2 - $py1}]
        label $net c metal3
    }

    # outputs, the GDS moved into place last so that a failed run keeps the
    # one built before
    select top cell
    lassign [box values] ox1 oy1 ox2 oy2
    file mkdir [file dirname $gds] [file dirname $mag]
    set partial [file rootname $gds].partial.gds
    file delete $partial
    gds write $partial
    if {![file exists $partial]} {
        error "Magic wrote no GDS at $partial"
    }
    save [file rootname $mag]
    file rename -force $partial $gds

    set across [expr {$ox2 - $ox1}]
    set high [expr {$oy2 - $oy1}]
    puts [format "monitor: %s %d tiles in two rows, %d nets in %d tracks, outline %.2f um x %.2f um, %.0f um^2" \
        $cell [dict size $place] [dict size $nets] [llength $lanes] $across $high [expr {$across * $high}]]
    foreach name [concat [dict get $plan bottom] [dict get $plan top]] {
        lassign [dict get $place $name] x side mirrored
        puts [format "monitor: %-5s %-13s %-6s %s at %s" $name [dict get $tile $name model] $side \
            [expr {$mirrored ? "mirrored" : "upright"}] [dict get $tile $name at]]
    }
    for {set k 0} {$k < [llength $lanes]} {incr k} {
        puts "monitor: track $k [join [lmap taken [lindex $lanes $k] {lindex $taken 0}] { }]"
    }
    dict for {net length} $lengths {
        puts "monitor: net $net [llength [dict get $nets $net]] pins, $length um of wire"
    }
    dict for {net end} $alone {
        puts "monitor: net $net on [join $end .] only, labelled there"
    }
    puts "monitor: wrote $gds"
}

if {[catch {build_monitor $netlist $cell $tiles $gds $mag} message]} {
    puts stderr "monitor: $message"
    exit 1
}
exit 0
