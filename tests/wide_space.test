# ------------------------------------------------------------------------------
# wide_space.test   metal space beside wide lines
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import -force ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set scratch [file join $root build tests wide_space]
file delete -force $scratch
file mkdir $scratch

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set ::env(PDK) ihp-sg13g2

# ------------------------------------------------------------------------------
# Case layouts
# ------------------------------------------------------------------------------

# The box list as GDS2 text, in nm
proc write_cases {boxes path} {
    set channel [open $boxes]
    set cells [dict create]
    while {[gets $channel line] >= 0} {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        dict lappend cells [lindex $line 0] [lrange $line 1 end]
    }
    close $channel

    set out [open $path w]
    puts $out "HEADER 600\nBGNLIB 12/24/2026 0:00:00 12/24/2026 0:00:00\nLIBNAME LIB\nUNITS 0.001 1e-09\n"
    dict for {cell items} $cells {
        puts $out "BGNSTR 12/24/2026 0:00:00 12/24/2026 0:00:00\nSTRNAME $cell"
        foreach item $items {
            if {[lindex $item 0] eq "place"} {
                lassign $item - subcell x y
                puts $out "SREF\nSNAME $subcell\nXY [nm $x]: [nm $y]\nENDEL"
                continue
            }
            lassign $item layer x1 y1 x2 y2
            set points {}
            foreach {x y} [list $x1 $y1 $x1 $y2 $x2 $y2 $x2 $y1 $x1 $y1] {
                lappend points "[nm $x]: [nm $y]"
            }
            puts $out "BOUNDARY\nLAYER $layer\nDATATYPE 0\nXY [join $points \n]\nENDEL"
        }
        puts $out "ENDSTR\n"
    }
    puts $out "ENDLIB"
    close $out
}

proc nm {value} {
    expr {round($value * 1000)}
}

set layouts [file join $scratch wide_space.gds.txt]
write_cases [file join $cases wide_space.boxes] $layouts

proc run_check {path args} {
    global root
    set rc [catch {
        exec klayout -b -r [file join $root tool layout wide_space.py] -rd gds=$path -rd cells=[join $args] 2>@1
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

proc failed {output} {
    lsearch -all -inline -regexp [split $output \n] {^FAILED: }
}

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

test wide_space-1 {0.235 um beside a 0.40 um line fails M2.e, 0.24 um passes} -body {
    lassign [run_check $layouts space_0235] code_under output_under
    lassign [run_check $layouts space_0240] code_at output_at
    list $code_under [failed $output_under] $code_at \
         [string match "*wide_space: space_0240: M1.e to M5.e and M1.f to M5.f met*" $output_at]
} -result {1 {{FAILED: space_0235/M2.e: 1 space under 0.24 um beside a line wider than 0.39 um, over a run of more than 1 um, least 0.235 um, at (1.5, 0.5175)}} 0 1}

test wide_space-2 {a 0.39 um line is not wide, a 0.395 um line is} -body {
    lassign [run_check $layouts width_0390] code_at
    lassign [run_check $layouts width_0395] code_over output_over
    list $code_at $code_over [regexp {FAILED: width_0395/M2.e: 1 space .* least 0.230 um} $output_over]
} -result {0 1 1}

test wide_space-14 {two wide lines 0.23 um apart fail once} -body {
    lassign [run_check $layouts both_wide] code output
    list $code [failed $output]
} -result {1 {{FAILED: both_wide/M2.e: 1 space under 0.24 um beside a line wider than 0.39 um, over a run of more than 1 um, least 0.230 um, at (1.5, 0.515)}}}

test wide_space-3 {a run of 1.0 um passes, 1.005 um fails} -body {
    lassign [run_check $layouts run_1000] code_at
    lassign [run_check $layouts run_1005] code_over output_over
    list $code_at $code_over [regexp {FAILED: run_1005/M2.e: 1 space} $output_over]
} -result {0 1 1}

test wide_space-4 {the least space is reported whichever side it lies on} -body {
    lassign [run_check $layouts least_below] code_below output_below
    lassign [run_check $layouts least_above] code_above output_above
    list $code_below [regexp {least_below/M2.e: 2 spaces .* least 0.230 um, at \(1.5, 0.885\), \(1.5, 1.5175\)$} \
                          [lindex [failed $output_below] 0]] \
         $code_above [regexp {least_above/M2.e: 2 spaces .* least 0.230 um, at \(1.5, 0.8825\), \(1.5, 1.515\)$} \
                          [lindex [failed $output_above] 0]]
} -result {1 1 1 1}

test wide_space-5 {Metal1 at 0.215 um beside a 0.305 um line fails M1.e, 0.22 um passes} -body {
    lassign [run_check $layouts m1_0215] code_under output_under
    lassign [run_check $layouts m1_0220] code_at
    list $code_under [regexp {FAILED: m1_0215/M1.e: 1 space under 0.22 um beside a line wider than 0.3 um} \
                          $output_under] $code_at
} -result {1 1 0}

test wide_space-6 {Metal3 is checked, and M2.f beside a 10 um plate} -body {
    lassign [run_check $layouts m3_0230] code_m3 output_m3
    lassign [run_check $layouts m2_plate] code_plate output_plate
    list $code_m3 [regexp {FAILED: m3_0230/M3.e: 1 space} $output_m3] \
         $code_plate [regexp {FAILED: m2_plate/M2.f: 1 space under 0.6 um beside a line wider than 10 um, over a run of more than 10 um, least 0.495 um} $output_plate] \
         [llength [failed $output_plate]]
} -result {1 1 1 1 1}

test wide_space-7 {a wide line in a subcell is checked against the cell above} -body {
    lassign [run_check $layouts hier] code output
    list $code [regexp {FAILED: hier/M2.e: 1 space} $output]
} -result {1 1}

test wide_space-8 {every failing cell is named, and all are counted} -body {
    lassign [run_check $layouts space_0235 space_0240 m1_0215] code output
    list $code [llength [failed $output]] \
         [string match "*wide_space: 2 rules failed in space_0235 space_0240 m1_0215*" $output]
} -result {1 2 1}

# ------------------------------------------------------------------------------
# Bad input fails
# ------------------------------------------------------------------------------

test wide_space-9 {a missing file fails} -body {
    lassign [run_check [file join $cases wide_space_absent.gds]] code output
    list $code [string match "*wide_space_absent.gds not found*" $output]
} -result {1 1}

test wide_space-10 {a garbled file fails} -body {
    lassign [run_check [file join $cases rings_garbled.gds.txt]] code output
    list $code [string match "*rings_garbled.gds.txt cannot be read*" $output]
} -result {1 1}

test wide_space-11 {a cell that is not there, or that holds no metal, fails} -body {
    lassign [run_check $layouts space_0300] code_absent output_absent
    lassign [run_check $layouts no_metal] code_empty output_empty
    list $code_absent [string match "*has no cell space_0300*" $output_absent] \
         $code_empty [string match "*no_metal holds no Metal1 to Metal5*" $output_empty]
} -result {1 1 1 1}

test wide_space-12 {a kit root without the kit's rule file fails} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $scratch nokit]
} -body {
    lassign [run_check $layouts space_0240] code output
    list $code [string match "*sg13g2_tech_default.json not found*" $output]
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result {1 1}

# ------------------------------------------------------------------------------
# The tile generator's tracks
# ------------------------------------------------------------------------------

# The mirror tile as tile.tcl draws it, from the committed netlist, and from a
# copy of the tool with wide_track.patch, which draws 0.4 um tracks again.
proc draw_mirror {tool name} {
    global root scratch
    set gds [file join $scratch $name hyst_mirror.gds]
    exec env TILE_NETLIST=[file join $root designs onoff_monitor onoff_monitor.spice] TILE_CELL=hyst_mirror \
        TILE_GDS=$gds TILE_MAG=[file join $scratch $name hyst_mirror.mag] \
        magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
        [file join $tool layout tile.tcl] < /dev/null 2>@1
    return $gds
}

test wide_space-13 {the mirror tile meets the rules, and fails M2.e with 0.4 um tracks} -body {
    set copy [file join $scratch planted]
    file mkdir $copy
    file copy [file join $root tool] $copy
    exec patch -s -p1 -d $copy < [file join $root tests faults wide_track.patch]
    lassign [run_check [draw_mirror [file join $root tool] drawn]] code_drawn
    lassign [run_check [draw_mirror [file join $copy tool] planted]] code_planted output_planted
    list $code_drawn $code_planted [regexp {FAILED: hyst_mirror/M2.e: 6 spaces .* least 0.230 um} $output_planted]
} -result {0 1 1}

