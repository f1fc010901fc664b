# ------------------------------------------------------------------------------
# area.test   tile and block area estimates against the drawn tiles
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import -force ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {spice tile area design equations extract limits predict reference strings divider rate solve netlist refsigma} {
    source [file join $root tool lib $library.tcl]
}
set scratch [file join $root build area_helper tests]
file mkdir $scratch
set netlist [file join $root designs onoff_monitor onoff_monitor.spice]
set drawn_file [file join $root designs onoff_monitor tile_areas.tcl]

proc drawn_area {cell} {
    lindex [dict get [atalaia::area::read_drawn $::drawn_file] $cell] 2
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ------------------------------------------------------------------------------
# Estimate of each drawn tile
# ------------------------------------------------------------------------------

set number 0
foreach cell {hyst_mirror comparator output_stage reference ref_ok divider divider_cap} {
    test area-tile-[incr number] "$cell estimated within 10 % of its drawn outline" -body {
        set estimate [dict get [atalaia::area::tile $netlist $cell] outline]
        expr {abs([atalaia::area::compare $estimate [drawn_area $cell]]) <= 0.10}
    } -result 1
}

test area-tile-8 {hyst_mirror is a tile of one well, divider_cap one of MIM alone} -body {
    list [dict get [atalaia::area::tile $netlist hyst_mirror] mim] \
         [dict get [atalaia::area::tile $netlist divider_cap] mim]
} -result {0 1}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

test area-compare-1 {an estimate 10.01 % over the drawn area fails} -body {
    atalaia::area::compare 110.01 100.0
} -returnCodes error -result {estimate 110.0 um^2 is +10.01 % off the drawn 100.0 um^2, the limit is 10 %}

test area-compare-2 {an estimate 10.01 % under the drawn area fails} -body {
    atalaia::area::compare 89.99 100.0
} -returnCodes error -result {estimate 90.0 um^2 is -10.01 % off the drawn 100.0 um^2, the limit is 10 %}

test area-compare-3 {an estimate 9.99 % over the drawn area passes} -body {
    format %.4f [atalaia::area::compare 109.99 100.0]
} -result 0.0999

test area-compare-4 {a drawn area of zero fails} -body {
    atalaia::area::compare 100.0 0
} -returnCodes error -result {garbled area '0', an area is a positive number of um^2}

# ------------------------------------------------------------------------------
# MIM share
# ------------------------------------------------------------------------------

test area-excess-1 {MIM smaller than the transistor tiles counts nothing} -body {
    atalaia::area::excess 1657.1 12262.7
} -result 0.0

test area-excess-2 {MIM larger than the transistor tiles counts the difference} -body {
    format %.1f [atalaia::area::excess 12262.7 1657.1]
} -result 10605.6

test area-excess-3 {a garbled area fails} -body {
    atalaia::area::excess 12x 1657.1
} -returnCodes error -result {garbled area '12x', an area is a number of um^2 of at least 0}

# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

test area-block-1 {the monitor: divider_cap and timer_cap lie over the transistor tiles} -body {
    set block [atalaia::area::block $netlist]
    set transistor 0.0
    foreach tile [dict get $block tiles] {
        if {![dict get $tile mim]} {
            set transistor [expr {$transistor + [dict get $tile area]}]
        }
    }
    list [llength [dict get $block tiles]] [dict get $block counted_um2] \
        [near [dict get $block transistor_um2] $transistor 1e-6] \
        [near [dict get $block total] [expr {$transistor * (1.0 + $atalaia::area::wiring_margin)}] 1e-6]
} -result {7 0.0 1 1}

test area-block-2 {a MIM cell larger than the transistor tile counts its excess} -setup {
    set path [makeFile {
.subckt small VDC VSS A
XM1 A A VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends small
.subckt plates VDC VSS A
XC1 A VSS cap_cmim w=40u l=40u
.ends plates
.subckt top VDC VSS A
XS VDC VSS A small
XC VDC VSS A plates
.ends top
} big_mim.spice $scratch]
} -body {
    set block [atalaia::area::block $path top]
    set small [dict get [atalaia::area::tile $path small] outline]
    set plates [dict get [atalaia::area::tile $path plates] outline]
    list [expr {$plates > $small}] [near [dict get $block counted_um2] [expr {$plates - $small}] 1e-6] \
        [near [dict get $block total] [expr {$plates * (1.0 + $atalaia::area::wiring_margin)}] 1e-6]
} -cleanup {
    removeFile big_mim.spice $scratch
} -result {1 1 1}

test area-block-3 {a top cell that places no subcircuit fails} -setup {
    set path [makeFile {
.subckt top VDC VSS A
XM1 A A VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends top
} flat_top.spice $scratch]
} -body {
    atalaia::area::block $path top
} -cleanup {
    removeFile flat_top.spice $scratch
} -returnCodes error -match glob -result {XM1: top places sg13_hv_nmos, which is no tile of *flat_top.spice}

test area-block-4 {the wiring margin is the drawn monitor's over its tiles} -body {
    set drawn [atalaia::area::read_drawn $drawn_file]
    set tiles 0.0
    foreach device [dict get [atalaia::spice::read_subckt $netlist onoff_monitor] devices] {
        set tiles [expr {$tiles + [lindex [dict get $drawn [dict get $device model]] 2]}]
    }
    near [expr {[lindex [dict get $drawn onoff_monitor] 2] / $tiles - 1.0}] $atalaia::area::wiring_margin 0.0005
} -result 1

# ------------------------------------------------------------------------------
# Solver
# ------------------------------------------------------------------------------

# The committed sizing as a solver candidate.
proc committed_candidate {} {
    lassign [atalaia::solve::read_sizing [file join $::root designs onoff_monitor sizing.tcl]] sizing predicted
    lassign [dict get $sizing pair_unit] width length
    lassign [dict get $sizing b_strings] p s
    lassign [dict get $sizing stack] m n
    dict create pair [list [dict get $sizing pair_type] $width $length [dict get $sizing pair_count]] \
        strings [dict create p $p s $s] tail_units [dict get $sizing tail_units] \
        i_t [dict get $sizing tail_current] b [dict get $sizing b] mirror [dict get $sizing mirror_unit] \
        m $m n $n divider [dict create c_vdc [dict get $sizing tap_c_vdc] c_vss [dict get $sizing tap_c_vss]] \
        area [dict get $sizing area_um2] pass 1 binding rate
}

test area-solve-1 {the committed sizing's block area is that of the committed netlist} -body {
    set design [atalaia::design::read [file join $root designs onoff_monitor design.tcl]]
    set candidate [atalaia::solve::block_area [committed_candidate] [dict get $design solver] \
        [file join $root designs onoff_monitor cells.spice]]
    near [dict get $candidate block_area_um2] [dict get [atalaia::area::block $netlist] total] 1e-6
} -result 1

test area-solve-2 {the sizing file carries block_area_um2} -body {
    set design [atalaia::design::read [file join $root designs onoff_monitor design.tcl]]
    set candidate [dict merge [committed_candidate] {block_area_um2 17437.64 figures {}}]
    set path [file join $scratch sizing.tcl]
    atalaia::solve::write_sizing $path area.test $candidate {} [dict get $design solver]
    set channel [open $path]
    set text [read $channel]
    close $channel
    regexp -line -inline {^\s*block_area_um2\s+\S+$} $text
} -result {{    block_area_um2  17437.6}}

# ------------------------------------------------------------------------------
# Drawn areas
# ------------------------------------------------------------------------------

# Two cells drawn as boxes of known size by KLayout's Python module, with a
# text off the box that must not count.
proc boxes_gds {folder} {
    set python [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne "" ? $::env(PYTHON_EXE) : "python3"}]
    exec $python -c {
import sys
import klayout.db as db
for name, width, height in (("wide", 12.5, 4.0), ("tall", 3.0, 20.25)):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, width, height))
    cell.shapes(layout.layer(8, 25)).insert(db.DText(name, 1.0, 1.0))
    layout.write(f"{sys.argv[1]}/{name}.gds")
} $folder
}

test area-drawn-1 {atalaia areas writes the outline of every cell of the netlist} -setup {
    set folder [file join $scratch boxes]
    file mkdir $folder
    boxes_gds $folder
    set path [makeFile ".subckt wide A\nXM1 A A A A sg13_hv_nmos w=1u l=1u\n.ends wide\n.subckt tall A\nXW A wide\n.ends tall\n" boxes.spice $scratch]
} -body {
    set out [atalaia::area::write_drawn $folder [file join $scratch box_areas.tcl] $path area.test]
    atalaia::area::read_drawn $out
} -cleanup {
    removeFile boxes.spice $scratch
} -result {wide {12.50 4.00 50.0} tall {3.00 20.25 60.8}}

test area-drawn-2 {a missing tile_areas file fails} -body {
    atalaia::area::read_drawn [file join $scratch no_such_areas.tcl]
} -returnCodes error -match glob -result {drawn areas *no_such_areas.tcl not found}

test area-drawn-3 {a garbled width fails} -setup {
    set path [makeFile "area reference 53.6x 103.69 5566.1\n" garbled_areas.tcl $scratch]
} -body {
    atalaia::area::read_drawn $path
} -cleanup {
    removeFile garbled_areas.tcl $scratch
} -returnCodes error -match glob -result {*garbled_areas.tcl:1: '53.6x' is not a positive number}

test area-drawn-4 {a line short of a cell fails} -setup {
    set path [makeFile "area 53.68 103.69 5566.1\n" short_areas.tcl $scratch]
} -body {
    atalaia::area::read_drawn $path
} -cleanup {
    removeFile short_areas.tcl $scratch
} -returnCodes error -match glob -result {*short_areas.tcl:1: 'area 53.68 103.69 5566.1' is not 'area CELL WIDTH_UM HEIGHT_UM AREA_UM2'}

test area-drawn-5 {an area that is not width times height fails} -setup {
    set path [makeFile "area reference 53.68 103.69 5666.1\n" product_areas.tcl $scratch]
} -body {
    atalaia::area::read_drawn $path
} -cleanup {
    removeFile product_areas.tcl $scratch
} -returnCodes error -match glob -result {*product_areas.tcl:1: reference is 53.68 um x 103.69 um, not 5666.1 um^2}

test area-drawn-6 {a file of comments alone fails} -setup {
    set path [makeFile "# no areas\n" empty_areas.tcl $scratch]
} -body {
    atalaia::area::read_drawn $path
} -cleanup {
    removeFile empty_areas.tcl $scratch
} -returnCodes error -match glob -result {*empty_areas.tcl holds no area line}

test area-drawn-7 {atalaia areas on a folder without the GDS exits 2} -setup {
    file mkdir [file join $scratch no_gds]
} -body {
    set status [catch {exec tclsh [file join $root tool atalaia] areas -gds [file join $scratch no_gds] \
        -out [file join $scratch unwritten.tcl] 2>@1} output options]
    list [lindex [dict get $options -errorcode] end] [string match {*no GDS of *.gds not found*} $output] \
        [file exists [file join $scratch unwritten.tcl]]
} -result {2 1 0}

test area-drawn-8 {atalaia areas on a garbled GDS exits 2} -setup {
    set folder [file join $scratch garbled_gds]
    file mkdir $folder
    foreach cell [atalaia::tile::subcircuits $netlist] {
        set channel [open [file join $folder $cell.gds] w]
        puts $channel "not a stream"
        close $channel
    }
} -body {
    set status [catch {exec tclsh [file join $root tool atalaia] areas -gds $folder \
        -out [file join $scratch unwritten.tcl] 2>@1} output options]
    list [lindex [dict get $options -errorcode] end] [string match {*reference.gds cannot be read*} $output] \
        [file exists [file join $scratch unwritten.tcl]]
} -result {2 1 0}

# ------------------------------------------------------------------------------
# Generator rules
# ------------------------------------------------------------------------------

test area-rules-1 {the rules are read from tool/layout/tile.tcl} -body {
    set rules [atalaia::area::generator_rules [file join $root tool layout tile.tcl]]
    list [dict get $rules rule row_overhead] [dict get $rules rule unit_gap] \
        [dict get $rules rule island_space] [dict get $rules row_space nmos,pmos] [dict get $rules quiet]
} -result {6.0 0.82 1.8 1.0 VBP}

test area-rules-2 {a generator short of its rules fails} -setup {
    set path [makeFile "array set rule {\n    columns 8\n    row_width 340.0\n}\n" short_tile.tcl $scratch]
} -body {
    atalaia::area::generator_rules $path
} -cleanup {
    removeFile short_tile.tcl $scratch
} -returnCodes error -match glob -result {*short_tile.tcl: the rule array has no unit_gap}

test area-rules-3 {a missing generator fails} -body {
    atalaia::area::generator_rules [file join $scratch no_tile.tcl]
} -returnCodes error -match glob -result {layout generator *no_tile.tcl not found}
