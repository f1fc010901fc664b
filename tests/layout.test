# ------------------------------------------------------------------------------
# layout.test   tile generator run in Magic
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import -force ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set scratch [file join $root build tests layout]
file delete -force $scratch
file mkdir $scratch

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set ::env(PDK) ihp-sg13g2

# Runs the generator on a netlist; the GDS goes to scratch/NAME.gds and the
# .mag files to scratch/NAME/. Returns {exit_code output}.
proc run_tile {netlist name {cell hyst_mirror} {layout_dir {}}} {
    global root scratch
    if {$layout_dir eq ""} {
        set layout_dir $scratch/$name
    }
    set env_list [list TILE_NETLIST=$netlist TILE_CELL=$cell \
        TILE_GDS=$scratch/$name.gds TILE_MAG=$layout_dir/$cell.mag]
    set rc [catch {
        exec env {*}$env_list magic -dnull -noconsole \
            -rcfile $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
            [file join $root tool layout tile.tcl] < /dev/null 2>@1
    } output options]
    set code 0
    if {$rc} {
        set code [lindex [dict get $options -errorcode] 2]
        if {$code eq ""} {
            set code 1
        }
    }
    return [list $code $output]
}

proc tile_lines {output} {
    join [lsearch -all -inline [split $output \n] tile:*] \n
}

proc write_units {path count} {
    set channel [open $path w]
    puts $channel "* tile case written by layout.test\n.subckt hyst_mirror D1 D2 VDC"
    for {set i 0} {$i < $count} {incr i} {
        puts $channel "XM5_$i D2 D1 VDC VDC sg13_hv_pmos w=1u l=5u ng=1 m=1"
    }
    puts $channel ".ends hyst_mirror\n.end"
    close $channel
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Instance names and label names of a written cell.
proc mag_uses {path} {
    lmap {- cell name} [regexp -all -inline -line {^use (\S+)\s+(\S+)$} [read_text $path]] {set name}
}

# Rectangles of one layer in a written cell.
proc mag_rects {path layer} {
    set count 0
    set inside 0
    foreach line [split [read_text $path] \n] {
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            set inside [expr {$name eq $layer}]
        } elseif {$inside && [string match "rect *" $line]} {
            incr count
        }
    }
    return $count
}

proc mag_labels {path} {
    lsort -unique [lmap {- name} [regexp -all -inline -line {^rlabel \S+ -?\d+ -?\d+ -?\d+ -?\d+ \S+ (\S+)$} [read_text $path]] {set name}]
}

# ------------------------------------------------------------------------------
# Bad input stops the generator and leaves no GDS
# ------------------------------------------------------------------------------

test layout-1 {missing subcircuit: clear message and non-zero exit} -body {
    lassign [run_tile [file join $cases tile_missing_subckt.spice] missing] code output
    list $code [string match "*tile: subcircuit hyst_mirror not found in*" $output] \
         [file exists $scratch/missing.gds]
} -result {1 1 0}

test layout-2 {garbled device line: clear message and non-zero exit} -body {
    lassign [run_tile [file join $cases tile_garbled_line.spice] garbled] code output
    list $code [string match "*tile: *:8: garbled number '1x5u' in parameter w of XM5_1*" $output] \
         [file exists $scratch/garbled.gds]
} -result {1 1 0}

test layout-3 {unknown model: clear message and non-zero exit} -body {
    lassign [run_tile [file join $cases tile_nokit_nmos.spice] nokit] code output
    list $code [string match "*tile: XM1: model nokit_nmos is neither a device the tile draws*" $output] \
         [file exists $scratch/nokit.gds]
} -result {1 1 0}

test layout-4 {65 units of one block: one past the array, non-zero exit} -body {
    write_units $scratch/units65.spice 65
    lassign [run_tile $scratch/units65.spice units65] code output
    list $code [string match "*65 units of sg13_hv_pmos W = 1 um L = 5 um, a block accepts at most 64*" $output] \
         [file exists $scratch/units65.gds]
} -result {1 1 0}

test layout-5 {a capacitor the kit cannot draw stops the tile, none is dropped} -body {
    lassign [run_tile [file join $cases tile_small_mim.spice] small_mim] code output
    list $code [string match "*tile: XC1: w = 1.0 um is below the least MIM side*" $output] \
         [file exists $scratch/small_mim.gds]
} -result {1 1 0}

test layout-6 {a subcell without a written layout stops the tile} -body {
    file mkdir $scratch/empty
    lassign [run_tile [file join $root designs onoff_monitor onoff_monitor.spice] no_child \
        comparator $scratch/empty] code output
    list $code [string match "*tile: XLOAD: no layout of hyst_mirror at *; build its tile first*" $output] \
         [file exists $scratch/no_child.gds]
} -result {1 1 0}

test layout-7 {a failing run leaves the GDS already built as it was} -body {
    lassign [run_tile [file join $cases tile_continued.spice] kept] code output
    set before [read_text $scratch/kept.gds]
    file copy -force [file join $cases tile_garbled_line.spice] $scratch/kept_bad.spice
    lassign [run_tile $scratch/kept_bad.spice kept] code_bad output_bad
    list $code $code_bad [expr {[read_text $scratch/kept.gds] eq $before}]
} -result {0 1 1}

# ------------------------------------------------------------------------------
# The layout follows the netlist
# ------------------------------------------------------------------------------

test layout-8 {three units from a continued netlist: one row with two dummies} -body {
    lassign [run_tile [file join $cases tile_continued.spice] continued] code output
    list $code [tile_lines $output] [file exists $scratch/continued.gds]
} -match glob -result {0 {tile: hyst_mirror 3 transistors in 1 blocks, 0 capacitors, 0 subcells, 2 dummies, 1 rows, 3 nets, 3 rails
tile: wrote */continued.gds} 1}

test layout-9 {the unit instances in the written cell are the netlist's} -body {
    lassign [run_tile [file join $cases tile_continued.spice] continued] code output
    lsort [lmap name [mag_uses $scratch/continued/hyst_mirror.mag] {
        if {[string match XDUMMY* $name] || $name eq "guard_ring"} continue
        set name
    }]
} -result {XM4_1 XM5_1 XM5_2}

test layout-10 {64 units are accepted, eight rows of eight} -body {
    write_units $scratch/units64.spice 64
    lassign [run_tile $scratch/units64.spice units64] code output
    list $code [tile_lines $output]
} -match glob -result {0 {tile: hyst_mirror 64 transistors in 1 blocks, 0 capacitors, 0 subcells, 16 dummies, 8 rows, 3 nets, 3 rails*}}

test layout-11 {eight units fill one row, a ninth wraps to a second} -body {
    write_units $scratch/units8.spice 8
    write_units $scratch/units9.spice 9
    lassign [run_tile $scratch/units8.spice units8] code8 output8
    lassign [run_tile $scratch/units9.spice units9] code9 output9
    list $code8 [regexp -inline {\d+ rows} $output8] $code9 [regexp -inline {\d+ rows} $output9]
} -result {0 {{1 rows}} 0 {{2 rows}}}

test layout-12 {a mixed tile: every net labelled, ports in order, one ring} -body {
    lassign [run_tile [file join $cases tile_mixed.spice] mixed mixed] code output
    set text [read_text $scratch/mixed/mixed.mag]
    set ports [lmap {- name index} [regexp -all -inline -line \
        {^rlabel \S+ -?\d+ -?\d+ -?\d+ -?\d+ \S+ (\S+)\nport (\d+)} $text] {list $index $name}]
    list $code [mag_labels $scratch/mixed/mixed.mag] [lsort -integer -index 0 $ports] \
         [llength [lsearch -all [mag_uses $scratch/mixed/mixed.mag] guard_ring]]
} -result {0 {E1 IN MID OUT TAIL VDC VSS} {{1 VDC} {2 VSS} {3 IN} {4 OUT}} 1}

test layout-13 {every transistor of the mixed tile is placed under its own name} -body {
    lassign [run_tile [file join $cases tile_mixed.spice] mixed mixed] code output
    lsort [lmap name [mag_uses $scratch/mixed/mixed.mag] {
        if {[string match XDUMMY* $name] || $name eq "guard_ring"} continue
        set name
    }]
} -result {XA_1 XA_2 XB_1 XB_2 XE1 XE2 XL XN1 XN2 XP1 XP2 XW}

test layout-14 {the monitor's mirror keeps the names its faults use} -body {
    lassign [run_tile [file join $root designs onoff_monitor onoff_monitor.spice] monitor_mirror] code output
    set uses [mag_uses $scratch/monitor_mirror/hyst_mirror.mag]
    list $code [llength [lsearch -all $uses XM5_*]] [llength [lsearch -all $uses guard_ring]] \
         [mag_labels $scratch/monitor_mirror/hyst_mirror.mag]
} -result {0 8 1 {D1 D2 VDC}}

test layout-15 {the comparator holds the mirror as a subcell} -body {
    set dir $scratch/monitor_mirror
    lassign [run_tile [file join $root designs onoff_monitor onoff_monitor.spice] monitor_comparator \
        comparator $dir] code output
    set text [read_text $dir/comparator.mag]
    list $code [regexp -line {^use hyst_mirror\s+XLOAD$} $text] \
         [string match "*note: port VBP of comparator has no device terminal*" $output]
} -result {0 1 1}

test layout-16 {the reference: VBP's rail ends inside the tile, its NMOS devices share the top NMOS row} -body {
    lassign [run_tile [file join $root designs onoff_monitor onoff_monitor.spice] monitor_reference \
        reference] code output
    set text [read_text $scratch/monitor_reference/reference.mag]
    array unset label_top
    array unset unit_y
    foreach net {VBP VDC} {
        regexp -line "^rlabel metal3 -?\\d+ -?\\d+ -?\\d+ (-?\\d+) \\S+ $net\$" $text -> label_top($net)
    }
    foreach name {XMK XMS XM2_1} {
        regexp -line "^use \\S+\\s+$name\\n\\S+ \\S+\\ntransform -?\\d+ -?\\d+ -?\\d+ -?\\d+ -?\\d+ (-?\\d+)" $text -> unit_y($name)
    }
    list $code [expr {$label_top(VBP) < $label_top(VDC) - 1000}] [expr {$unit_y(XMK) == $unit_y(XMS)}] \
         [expr {$unit_y(XMK) > $unit_y(XM2_1)}]
} -result {0 1 1 1}

test layout-17 {the divider: seven elements and two dummies, each in a well of its own with its tie, in one ring} -body {
    lassign [run_tile [file join $root designs onoff_monitor onoff_monitor.spice] monitor_divider divider] code output
    set path $scratch/monitor_divider/divider.mag
    set uses [mag_uses $path]
    list $code [lsort [lsearch -all -inline $uses XE*]] [llength [lsearch -all $uses XDUMMY*]] \
         [llength [lsearch -all $uses guard_ring]] [mag_rects $path nwell] [mag_rects $path hvnsubdiffcont]
} -result {0 {XE1 XE2 XE3 XE4 XE5 XE6 XE7} 2 1 9 9}

test layout-18 {the divider's capacitors alone: no ring, every port a pin in subcircuit order} -body {
    lassign [run_tile [file join $root designs onoff_monitor onoff_monitor.spice] monitor_divider_cap divider_cap] code output
    set path $scratch/monitor_divider_cap/divider_cap.mag
    set ports [lmap {- name index} [regexp -all -inline -line \
        {^rlabel \S+ -?\d+ -?\d+ -?\d+ -?\d+ \S+ (\S+)\nport (\d+)} [read_text $path]] {list $index $name}]
    list $code [lsort [mag_uses $path]] [lsort -integer -index 0 $ports] \
         [string match "*no device terminal*" $output] [file exists $scratch/monitor_divider_cap/divider_cap_ring.mag]
} -result {0 {XCH XCL} {{1 VDC} {2 VSS} {3 VCRESC}} 0 0}
