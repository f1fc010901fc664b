# ------------------------------------------------------------------------------
# mim.tcl   MIM capacitors with plates brought down to Metal3
# ------------------------------------------------------------------------------
# Sourced by the layout generators, in Magic for drawing and in tclsh for
# planning. Lengths are in um, and every position is the lower-left corner of
# a capacitor's footprint: its Metal5 plate and the channel below it.

namespace eval atalaia::mim {
    namespace export size device channel layout arrange height widths plan place fill strap draw kit_cell

    # Sizes. A side under 1.54 um leaves no room in the kit generator's
    # contact (MIM less 0.2 um a side) for one Vmim with 0.36 um of MIM
    # around it, so Magic writes no via and the top plate is left open.
    variable rule
    array set rule {
        least_side      1.54
        most_area       5625.0
        size_grid       0.01
        grid            0.005
    }

    # Capacitor, from the kit generator and the DRC deck. Rows are 1.1 um
    # apart because a top plate under 2.04 um is widened to TopMetal1's
    # 1.64 um and then lies only 0.55 um inside its Metal5 plate (TM1.b).
    array set rule {
        plate_surround  0.6
        top_inset       0.2
        top_width       1.64
        plate_gap       0.6
        row_gap         1.1
    }

    # Channel below the plate. The first track keeps TopVia1 1.14 um from the
    # MIM contact and every Via4 1.1 um from the MIM, where Magic's own rules
    # ask 1.117 um and 0.81 um (the older MIM.i). The KLayout deck has neither.
    array set rule {
        first_track     0.65
        track_pitch     0.7
        island          0.62
        top_cover       0.32
        tab             0.4
        via             0.3
        pad             0.4
    }

    variable cells [dict create]
}

# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

proc atalaia::mim::snap {value} {
    variable rule
    format %.3f [expr {round($value / $rule(grid)) * $rule(grid)}]
}

proc atalaia::mim::rect {x1 y1 x2 y2} {
    list [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
         [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
}

# ------------------------------------------------------------------------------
# Size checks
# ------------------------------------------------------------------------------

# Width and length in um, checked against the kit. Returns them snapped.
proc atalaia::mim::size {w l} {
    variable rule
    foreach key {w l} {
        set value [set $key]
        if {![string is double -strict $value]} {
            error "garbled $key '$value', a MIM side is a number of um"
        }
        if {$value < $rule(least_side) - 1e-9} {
            error "$key = $value um is below the least MIM side of $rule(least_side) um"
        }
        set steps [expr {$value / $rule(size_grid)}]
        if {abs($steps - round($steps)) > 1e-6} {
            error "$key = $value um is off the $rule(size_grid) um grid that a centred MIM needs"
        }
    }
    if {$w * $l > $rule(most_area) + 1e-9} {
        error "$w um x $l um is above the largest MIM area of $rule(most_area) um^2 (MIM.g)"
    }
    return [list [snap $w] [snap $l]]
}

# A cap_cmim from atalaia::spice::read_subckt (SI units). Returns a dict of
# name, top, bottom, w and l, with the top plate the first net.
proc atalaia::mim::device {device} {
    set name [dict get $device name]
    set model [dict get $device model]
    set nets [dict get $device nets]
    set params [dict get $device params]

    if {$model ne "cap_cmim"} {
        error "$name: model $model, only cap_cmim is drawn here"
    }
    if {[llength $nets] != 2} {
        error "$name: [llength $nets] terminals, a cap_cmim has two"
    }
    foreach key {w l} {
        if {![dict exists $params $key]} {
            error "$name: no $key"
        }
        set $key [expr {round([dict get $params $key] * 1e10) / 1e4}]
    }
    if {[dict exists $params m] && [dict get $params m] != 1} {
        error "$name: m = [dict get $params m], write each capacitor on a line of its own"
    }
    if {[catch {size $w $l} sides]} {
        error "$name: $sides"
    }
    lassign $sides w l
    dict create name $name top [lindex $nets 0] bottom [lindex $nets 1] w $w l $l
}

# ------------------------------------------------------------------------------
# Geometry of one capacitor
# ------------------------------------------------------------------------------

proc atalaia::mim::depth {track} {
    variable rule
    expr {$rule(first_track) + $track * $rule(track_pitch)}
}

# Depth of the channel below the plate that two tracks need.
proc atalaia::mim::channel {top_track bottom_track} {
    variable rule
    set top_reach [expr {[depth $top_track] + $rule(island) / 2.0 + $rule(top_cover)}]
    set bottom_reach [expr {[depth $bottom_track] + $rule(pad) / 2.0}]
    expr {max($top_reach, $bottom_reach)}
}

# The plate is brought down through a Metal5 tab at its left edge, the top
# plate through a TopMetal1 strip at its right end onto a Metal5 island. Each
# gets a Via4 and Via3 stack to a Metal3 pad on its own track of the channel.
# Returns a dict: name, w, l, centre, mim, plate, footprint, top and bottom
# (pad centres), tracks, and the shapes that draw paints.
proc atalaia::mim::layout {name w l x y {top_track 0} {bottom_track 1}} {
    variable rule
    if {[catch {size $w $l} sides]} {
        error "$name: $sides"
    }
    lassign $sides w l
    foreach track [list $top_track $bottom_track] {
        if {![string is integer -strict $track] || $track < 0} {
            error "$name: track '$track' is not a track number"
        }
    }
    if {$top_track == $bottom_track} {
        error "$name: both plates on track $top_track"
    }
    foreach value [list $x $y] {
        if {![string is double -strict $value]} {
            error "$name: garbled position '$x $y'"
        }
    }
    set top_depth    [depth $top_track]
    set bottom_depth [depth $bottom_track]
    set half_island  [expr {$rule(island) / 2.0}]
    set channel      [channel $top_track $bottom_track]

    # plate and MIM
    set surround [expr {$rule(plate_surround)}]
    set plate_x1 [expr {$x}]
    set plate_y1 [expr {$y + $channel}]
    set plate_x2 [expr {$x + $w + 2 * $surround}]
    set plate_y2 [expr {$plate_y1 + $l + 2 * $surround}]
    set cx [expr {$x + $surround + $w / 2.0}]
    set cy [expr {$plate_y1 + $surround + $l / 2.0}]
    set mim [rect [expr {$cx - $w / 2.0}] [expr {$cy - $l / 2.0}] \
                  [expr {$cx + $w / 2.0}] [expr {$cy + $l / 2.0}]]

    # top plate as the kit draws it, at least TopMetal1's width
    set top_half_w [expr {max($w / 2.0 - $rule(top_inset), $rule(top_width) / 2.0)}]
    set top_half_l [expr {max($l / 2.0 - $rule(top_inset), $rule(top_width) / 2.0)}]
    set top_plate [rect [expr {$cx - $top_half_w}] [expr {$cy - $top_half_l}] \
                        [expr {$cx + $top_half_w}] [expr {$cy + $top_half_l}]]

    # top plate: strip, island and stack
    set top_x [expr {$cx + $top_half_w - $rule(top_width) / 2.0}]
    set top_y [expr {$plate_y1 - $top_depth}]
    set strip [rect [expr {$top_x - $rule(top_width) / 2.0}] [expr {$top_y - $half_island - $rule(top_cover)}] \
                    [expr {$top_x + $rule(top_width) / 2.0}] $cy]

    # plate: tab and stack
    set bottom_x [expr {$plate_x1 + $rule(tab) / 2.0}]
    set bottom_y [expr {$plate_y1 - $bottom_depth}]
    set tab [rect $plate_x1 [expr {$bottom_y - $rule(tab) / 2.0}] \
                  [expr {$plate_x1 + $rule(tab)}] [expr {$plate_y1 + $surround}]]

    set half_pad [expr {$rule(pad) / 2.0}]
    set shapes [list [list m6 {*}$strip] [list m5 {*}$tab]]
    set vias [list [list 5 [snap $top_x] [snap $top_y] $rule(island)]]
    foreach {px py} [list $top_x $top_y $bottom_x $bottom_y] {
        foreach layer {m4 m3} {
            lappend shapes [list $layer {*}[rect [expr {$px - $half_pad}] [expr {$py - $half_pad}] \
                                                 [expr {$px + $half_pad}] [expr {$py + $half_pad}]]]
        }
        lappend vias [list 4 [snap $px] [snap $py] $rule(via)] [list 3 [snap $px] [snap $py] $rule(via)]
    }

    # what the kit cell holds, for spacing checks
    set held [list [list mim {*}$mim] [list m5 {*}[rect $plate_x1 $plate_y1 $plate_x2 $plate_y2]] \
                   [list m6 {*}$top_plate]]

    dict create name $name w $w l $l \
        centre [list [snap $cx] [snap $cy]] \
        mim $mim \
        plate [rect $plate_x1 $plate_y1 $plate_x2 $plate_y2] \
        footprint [rect $x $y $plate_x2 $plate_y2] \
        top [list [snap $top_x] [snap $top_y]] \
        bottom [list [snap $bottom_x] [snap $bottom_y]] \
        tracks [lsort -real -decreasing [list [snap $top_y] [snap $bottom_y]]] \
        shapes $shapes vias $vias held $held
}

# ------------------------------------------------------------------------------
# Set of capacitors over a rectangle
# ------------------------------------------------------------------------------

# caps is a list of dicts with at least name, w and l. They are placed in the
# given order, in rows from the top left corner of the rectangle, and every
# capacitor of a row gets two tracks of the row's channel: top plate first.
# Nothing is drawn. Returns a dict of name to the layout dict of each, with
# its row and the row's tracks (row, row_tracks) added.
proc atalaia::mim::plan {caps x1 y1 x2 y2} {
    variable rule
    foreach value [list $x1 $y1 $x2 $y2] {
        if {![string is double -strict $value]} {
            error "garbled rectangle '$x1 $y1 $x2 $y2'"
        }
    }
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "empty rectangle $x1 $y1 $x2 $y2"
    }
    if {[llength $caps] == 0} {
        error "no capacitor to place"
    }

    # sizes first, so that a bad one stops the set before anything is placed
    set names {}
    set sides {}
    foreach cap $caps {
        foreach key {name w l} {
            if {![dict exists $cap $key]} {
                error "capacitor '$cap' has no $key"
            }
        }
        set name [dict get $cap name]
        if {$name in $names} {
            error "$name: given twice"
        }
        if {[catch {size [dict get $cap w] [dict get $cap l]} checked]} {
            error "$name: $checked"
        }
        lappend names $name
        lappend sides $checked
    }

    lassign [arrange $names $sides [expr {$x2 - $x1}]] rows heights need
    if {$need > $y2 - $y1 + 1e-9} {
        set rows_text [expr {[llength $rows] == 1 ? "1 row" : "[llength $rows] rows"}]
        error "[llength $names] capacitors need [snap $need] um of height in $rows_text, the rectangle is [snap [expr {$y2 - $y1}]] um high"
    }

    set result [dict create]
    set top $y2
    set index 0
    foreach row $rows plate_h $heights {
        set x $x1
        set k 0
        set placed {}
        set bottom $top
        foreach entry $row {
            lassign $entry name w l
            set y [expr {$top - $plate_h - [channel [expr {2 * $k}] [expr {2 * $k + 1}]]}]
            set cap [layout $name $w $l $x $y [expr {2 * $k}] [expr {2 * $k + 1}]]
            dict set result $name $cap
            lappend placed $name
            set bottom [expr {min($bottom, $y)}]
            set x [expr {$x + $w + 2 * $rule(plate_surround) + $rule(plate_gap)}]
            incr k
        }

        # every capacitor of the row learns the row's tracks
        set tracks {}
        foreach name $placed {
            lappend tracks {*}[dict get $result $name tracks]
        }
        set tracks [lsort -real -decreasing $tracks]
        foreach name $placed {
            dict set result $name row $index
            dict set result $name row_tracks $tracks
        }

        set top [expr {$bottom - $rule(row_gap)}]
        incr index
    }
    return $result
}

# Rows of a set in a rectangle of the given width, filled left to right.
# Returns the rows, the plate height of each and the height they all need.
proc atalaia::mim::arrange {names sides width} {
    variable rule
    set rows {}
    set row {}
    set used 0.0
    foreach name $names pair $sides {
        lassign $pair w l
        set plate_w [expr {$w + 2 * $rule(plate_surround)}]
        if {$plate_w > $width + 1e-9} {
            error "$name: its plate is [snap $plate_w] um wide, the rectangle [snap $width] um"
        }
        set need [expr {[llength $row] ? $used + $rule(plate_gap) + $plate_w : $plate_w}]
        if {$need > $width + 1e-9} {
            lappend rows $row
            set row {}
            set need $plate_w
        }
        lappend row [list $name $w $l]
        set used $need
    }
    lappend rows $row

    # plates of a row on one line, the row's channel below them
    set heights {}
    set need 0.0
    foreach row $rows {
        set plate_h 0.0
        foreach entry $row {
            set plate_h [expr {max($plate_h, [lindex $entry 2] + 2 * $rule(plate_surround))}]
        }
        set count [llength $row]
        lappend heights $plate_h
        set need [expr {$need + $plate_h + [channel [expr {2 * $count - 2}] [expr {2 * $count - 1}]]}]
    }
    set need [expr {$need + ([llength $rows] - 1) * $rule(row_gap)}]
    list $rows $heights $need
}

# Height that a set needs in a rectangle of the given width.
proc atalaia::mim::height {caps width} {
    set names [lmap cap $caps {dict get $cap name}]
    set sides [lmap cap $caps {size [dict get $cap w] [dict get $cap l]}]
    lindex [arrange $names $sides $width] 2
}

# Widths at which the rows of a set change, one for each count of
# capacitors in the first row.
proc atalaia::mim::widths {caps} {
    variable rule
    set widths {}
    set used 0.0
    foreach cap $caps {
        lassign [size [dict get $cap w] [dict get $cap l]] w l
        set plate_w [expr {$w + 2 * $rule(plate_surround)}]
        set used [expr {[llength $widths] ? $used + $rule(plate_gap) + $plate_w : $plate_w}]
        lappend widths [snap $used]
    }
    return $widths
}

# ------------------------------------------------------------------------------
# Drawing in Magic
# ------------------------------------------------------------------------------

# One kit cell for each size. The kit's own generator draws it; 'guard 1'
# would make a cap_rfcmim, and its ports are left to the parent.
proc atalaia::mim::kit_cell {w l} {
    variable cells
    variable rule
    set key [list $w $l]
    if {[dict exists $cells $key] && [dict get $cells $key] in [cellname list allcells]} {
        return [dict get $cells $key]
    }

    # The generator prints its errors and returns a cell all the same, so
    # the plate that it drew is measured.
    set parent [cellname list window]
    set saved [units]
    set made [magic::gencell_makecell sg13g2::cap_cmim w $w l $l nx 1 ny 1 \
        guard 0 doports 0]
    load $made -silent
    units microns
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    units {*}$saved
    load $parent -silent
    set surround [expr {2 * $rule(plate_surround)}]
    if {abs($x2 - $x1 - $w - $surround) > 1e-3 || abs($y2 - $y1 - $l - $surround) > 1e-3} {
        error "the kit generator drew $made [snap [expr {$x2 - $x1}]] um x [snap [expr {$y2 - $y1}]] um for a $w um x $l um cap_cmim"
    }
    dict set cells $key $made
    return $made
}

proc atalaia::mim::paint_rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# The kit's via procedures read the box in internal units.
proc atalaia::mim::via {kind x y side} {
    set half [expr {$side / 2.0}]
    box values [snap [expr {$x - $half}]] [snap [expr {$y - $half}]] \
               [snap [expr {$x + $half}]] [snap [expr {$y + $half}]]
    units internal
    sg13g2::via${kind}_draw
    units microns
}

# Draws a capacitor from its layout dict into the cell being edited.
proc atalaia::mim::draw {cap} {
    set saved [units]
    try {
        set cell [kit_cell [dict get $cap w] [dict get $cap l]]
        units microns
        lassign [dict get $cap centre] cx cy
        box values $cx $cy $cx $cy
        getcell $cell child 0 0
        identify [dict get $cap name]

        foreach shape [dict get $cap shapes] {
            paint_rect {*}$shape
        }
        foreach entry [dict get $cap vias] {
            via {*}$entry
        }
    } finally {
        units {*}$saved
    }
    return $cap
}

# Places one capacitor with the lower-left corner of its footprint at x y.
# Returns its layout dict.
proc atalaia::mim::place {name w l x y {top_track 0} {bottom_track 1}} {
    draw [layout $name $w $l $x $y $top_track $bottom_track]
}

# Plans and draws a set. Nothing is drawn unless the whole set fits.
proc atalaia::mim::fill {caps x1 y1 x2 y2} {
    set result [plan $caps $x1 $y1 $x2 $y2]
    dict for {name cap} $result {
        draw $cap
    }
    return $result
}

# A Metal4 strap from a pad along its track to x, with a Via3 there onto the
# Metal3 below (a rail of the generator).
proc atalaia::mim::strap {pad x} {
    variable rule
    lassign $pad px py
    set half [expr {$rule(pad) / 2.0}]
    set saved [units]
    try {
        units microns
        paint_rect m4 {*}[rect [expr {min($px, $x) - $half}] [expr {$py - $half}] \
                               [expr {max($px, $x) + $half}] [expr {$py + $half}]]
        via 3 $x $py $rule(via)
    } finally {
        units {*}$saved
    }
}
