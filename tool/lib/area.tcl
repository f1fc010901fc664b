# ------------------------------------------------------------------------------
# area.tcl   tile and block layout area estimated from the netlist
# ------------------------------------------------------------------------------

namespace eval atalaia::area {
    namespace export tile block compare excess read_drawn write_drawn measure_gds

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
    # tile outlines it places: 19,629.8 um^2 drawn against 14,271.7 um^2 of
    # tiles (designs/onoff_monitor/tile_areas.tcl).
    variable wiring_margin 0.375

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

# ------------------------------------------------------------------------------
# Unit cells
# ------------------------------------------------------------------------------

# A one-finger device as the generator measures it (atalaia::tile), in um
# from the cell's bottom left with the diffusion from x = 0: the cell's box,
# the diffusion, the gate contact centred on it, the Metal1 strips' stubs,
# and the gap and pitch of its row kind.
proc atalaia::area::unit {model w l kind} {
    variable cell
    set polarity [expr {$model eq "sg13_hv_nmos" ? "nmos" : "pmos"}]
    set span [expr {$l + 2 * $cell(end_extension)}]
    if {$kind eq "island"} {
        set gap [expr {2 * [rule island_surround] + [rule island_space]}]
    } else {
        set gap [rule unit_gap]
    }
    set below  $cell(${polarity}_below)
    set height [expr {$w + $below + $cell(${polarity}_above)}]
    set inset  $cell(strip_inset)
    set stub   [rule stub_sd]
    dict create kind $kind gap $gap pitch [expr {$span + $gap}] \
        bbox       [list 0.0 0.0 $span $height] \
        diff       [list 0.0 $below $span [expr {$below + $w}]] \
        gate       [list 0.0 0.0 $span $below] \
        stub_left  [list $inset [expr {$inset + $stub}]] \
        stub_right [list [expr {$span - $inset - $stub}] [expr {$span - $inset}]]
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
    # mim.tcl is sourced at the global level, since a source here would put
    # its procs in atalaia::area, where the shared planner cannot reach them.
    if {[info commands ::atalaia::mim::plan] eq ""} {
        variable here
        uplevel #0 [list source [file join $here .. layout mim.tcl]]
    }

    set subckt [atalaia::spice::read_subckt $netlist $name]
    set ports [dict get $subckt ports]
    set known [atalaia::tile::subcircuits $netlist]
    set sorted [atalaia::tile::classify $subckt $known]
    lassign [atalaia::tile::capacitors $sorted] caps cap_nets

    # subcells, from their own estimates, each pin a line at its rail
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
        set pins [dict map {port x} [dict get $child pins] {list $x 0.0 $x 0.0}]
        lappend subcells [dict create name [dict get $instance name] model $model \
            bbox [list 0.0 0.0 [dict get $child width] [dict get $child height]] \
            outline [dict get $child outline] ports $child_ports nets [dict get $instance nets] pins $pins]
    }

    # wells, blocks and the ring
    set mos [dict get $sorted mos]
    set bodies [atalaia::tile::wells $name $ports $mos [llength $subcells]]

    # units and dummies
    set units {}
    foreach block [dict get $bodies blocks] kind [dict get $bodies kinds] {
        set model [dict get $block model]
        set w [expr {[dict get $block w] * 1e6}]
        set l [expr {[dict get $block l] * 1e6}]
        set unit [unit $model $w $l $kind]
        set dummy {}
        if {[atalaia::tile::matched [dict get $block devices]]} {
            set dummy [unit $model $w [expr {min($l, [rule dummy_length])}] $kind]
        }
        lappend units [list $unit $dummy]
    }

    # the generator's plan at every width it tries
    set rules [generator_rules]
    set widths [atalaia::tile::widths $rules [dict get $bodies blocks] $units $subcells $caps]
    set setting [dict merge $bodies [dict create ports $ports units $units \
        subcells $subcells caps $caps cap_nets $cap_nets]]
    set plan [atalaia::tile::choose $rules $setting $widths]

    set best [outline $plan [dict get $bodies ringed] [dict get $bodies all_common] $ports]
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

# A plan's outline: the ring's box with what lies beyond it, and the x of
# each port's rail from the outline's left edge.
proc atalaia::area::outline {plan ringed all_common ports} {
    variable ring_reach
    if {!$ringed} {
        set side 0.0
    } elseif {$all_common} {
        set side [rule well_surround]
    } else {
        set side $ring_reach
    }
    dict with plan {}
    set left   [expr {$ring_left - $side}]
    set width  [expr {$ring_right - $ring_left + 2 * $side}]
    set height [expr {$edge_top - $ring_bottom + $side}]
    set pins [dict create]
    foreach port $ports {
        if {[dict exists $rail_x $port]} {
            dict set pins $port [expr {[dict get $rail_x $port] - $left}]
        }
    }
    dict create tile_width $tile_width area $area shaped $shaped \
        width $width height $height outline [expr {$width * $height}] \
        rows $nrows pins $pins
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
