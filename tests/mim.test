# ------------------------------------------------------------------------------
# mim.test   MIM capacitor sizes, sets and their layout in Magic
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import -force ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tool lib spice.tcl]
source [file join $root tool layout mim.tcl]

set cases [file join $root tests cases]
set scratch [file join $root build mim tests]
file mkdir $scratch

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set ::env(PDK) ihp-sg13g2

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc cap {name w l} {
    dict create name $name w $w l $l
}

# The divider's capacitors as divider_cap holds them.
proc divider_caps {} {
    list [cap XCH 23.85 23.85] [cap XCL 27.32 27.32]
}

# Sets and the rectangles they are planned over: the divider's capacitors in
# one row and in two, and eight squares in three rows.
proc plan_cases {} {
    set eight {}
    foreach name {XC1 XC2 XC3 XC4 XC5 XC6 XC7} {
        lappend eight [cap $name 23.04 23.04]
    }
    lappend eight [cap XCX 1.79 1.79]
    dict create \
        one_row    [list [divider_caps] {0 0 60 40}] \
        two_rows   [list [divider_caps] {0 0 40 70}] \
        three_rows [list $eight {0 0 80 90}]
}

# Distance between two rectangles, 0 where they touch or overlap.
proc distance {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0.0, max($ax1 - $bx2, $bx1 - $ax2))}]
    set dy [expr {max(0.0, max($ay1 - $by2, $by1 - $ay2))}]
    expr {hypot($dx, $dy)}
}

# Pairs of shapes of different capacitors closer than the layer's spacing:
# Metal3 and Metal4 M*.b, Metal5 M5.f, TopMetal1 TM1.b, MIM MIM.b, and
# TopMetal1 to a foreign MIM MIM.e.
proc crowded {placed} {
    array set spacing {m3 0.21 m4 0.21 m5 0.6 m6 1.64 mim 0.6}
    set shapes {}
    dict for {name cap} $placed {
        foreach shape [concat [dict get $cap shapes] [dict get $cap held]] {
            lappend shapes [list $name {*}$shape]
        }
    }
    set found {}
    foreach a $shapes {
        foreach b $shapes {
            lassign $a name_a layer_a
            lassign $b name_b layer_b
            if {[string compare $name_a $name_b] >= 0} {
                continue
            }
            if {$layer_a eq $layer_b} {
                set least $spacing($layer_a)
            } elseif {[lsort [list $layer_a $layer_b]] eq {m6 mim}} {
                set least 0.6
            } else {
                continue
            }
            if {[distance [lrange $a 2 end] [lrange $b 2 end]] < $least - 1e-6} {
                lappend found [list $name_a $layer_a $name_b $layer_b]
            }
        }
    }
    return $found
}

# The geometry of a placed capacitor without its name.
proc shape_of {cap} {
    dict remove $cap name
}

# Runs the layout script; returns {exit_code output}.
proc run_layout {netlist cell name {area "0 0 60 40"}} {
    global root scratch
    set env_list [list MIM_NETLIST=$netlist MIM_CELL=$cell MIM_AREA=$area \
        MIM_GDS=$scratch/$name.gds MIM_MAG=$scratch/$name]
    set rc [catch {
        exec env {*}$env_list magic -dnull -noconsole \
            -rcfile $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
            [file join $root tests cases mim_layout.tcl] < /dev/null 2>@1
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

# Printed pads: a dict of name to {top x y bottom x y}.
proc printed_pads {output} {
    set pads [dict create]
    foreach line [split $output \n] {
        if {[regexp {^mim_layout: (\S+) plate .* top (\S+) (\S+) bottom (\S+) (\S+)$} $line -> name tx ty bx by]} {
            dict set pads $name [list top $tx $ty bottom $bx $by]
        }
    }
    return $pads
}

proc slurp {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

test mim-size-1 {a side under 1.54 um is refused} -body {
    atalaia::mim::size 1.53 10
} -returnCodes error -result {w = 1.53 um is below the least MIM side of 1.54 um}

test mim-size-2 {the least square is accepted} -body {
    atalaia::mim::size 1.54 1.54
} -result {1.540 1.540}

test mim-size-3 {a garbled side is refused} -body {
    atalaia::mim::size 10 2x3
} -returnCodes error -result {garbled l '2x3', a MIM side is a number of um}

test mim-size-4 {a side off the 10 nm grid is refused} -body {
    atalaia::mim::size 10.005 10
} -returnCodes error -result {w = 10.005 um is off the 0.01 um grid that a centred MIM needs}

test mim-size-5 {an area above MIM.g is refused} -body {
    atalaia::mim::size 80 80
} -returnCodes error -result {80 um x 80 um is above the largest MIM area of 5625.0 um^2 (MIM.g)}

test mim-device-1 {a netlist capacitor below the least size names itself} -body {
    set subckt [atalaia::spice::read_subckt [file join $cases mim_small.spice] mim_series]
    atalaia::mim::device [lindex [dict get $subckt devices] 0]
} -returnCodes error -result {XC1: w = 1.0 um is below the least MIM side of 1.54 um}

test mim-device-2 {a netlist capacitor: top plate first, sides in um} -body {
    set subckt [atalaia::spice::read_subckt [file join $cases mim_series.spice] mim_series]
    lmap device [dict get $subckt devices] {atalaia::mim::device $device}
} -result {{name XC1 top A bottom B w 23.040 l 23.040} {name XC2 top B bottom C w 1.790 l 1.790}}

test mim-device-3 {a cap_rfcmim is refused} -body {
    atalaia::mim::device [dict create name XR line 1 nets {A B} model cap_rfcmim \
        params [dict create w 10e-6 l 10e-6]]
} -returnCodes error -result {XR: model cap_rfcmim, only cap_cmim is drawn here}

test mim-device-4 {m above 1 is refused} -body {
    atalaia::mim::device [dict create name XM line 1 nets {A B} model cap_cmim \
        params [dict create w 10e-6 l 10e-6 m 2]]
} -returnCodes error -result {XM: m = 2, write each capacitor on a line of its own}

# ------------------------------------------------------------------------------
# Sets over a rectangle
# ------------------------------------------------------------------------------

test mim-plan-1 {the divider's capacitors side by side in 60 um, one above the other in 40 um; eight in three rows of 80 um} -body {
    lmap {layout case} [plan_cases] {
        lassign $case caps area
        set placed [atalaia::mim::plan $caps {*}$area]
        lmap name [dict keys $placed] {dict get $placed $name row}
    }
} -result {{0 0} {0 1} {0 0 0 1 1 1 2 2}}

test mim-plan-2 {a set too high for the rectangle fails before anything is placed} -body {
    atalaia::mim::plan [divider_caps] 0 0 40 50
} -returnCodes error -result {2 capacitors need 57.770 um of height in 2 rows, the rectangle is 50.000 um high}

test mim-plan-3 {a capacitor wider than the rectangle fails} -body {
    atalaia::mim::plan [list [cap XC1 23.04 23.04]] 0 0 20 40
} -returnCodes error -result {XC1: its plate is 24.240 um wide, the rectangle 20.000 um}

test mim-plan-4 {no two capacitors of a set come within a spacing} -body {
    lmap {layout case} [plan_cases] {
        lassign $case caps area
        set placed [atalaia::mim::plan $caps {*}$area]
        list [crowded $placed] [llength [dict keys $placed]]
    }
} -result {{{} 2} {{} 2} {{} 8}}

test mim-plan-5 {every footprint lies inside the rectangle} -body {
    set outside {}
    dict for {layout case} [plan_cases] {
        lassign $case caps area
        lassign $area x1 y1 x2 y2
        set area [list [expr {$x1 + 5}] [expr {$y1 + 10}] [expr {$x2 + 5}] [expr {$y2 + 10}]]
        set placed [atalaia::mim::plan $caps {*}$area]
        dict for {name cap} $placed {
            lassign [dict get $cap footprint] fx1 fy1 fx2 fy2
            if {$fx1 < [lindex $area 0] || $fy1 < [lindex $area 1] ||
                $fx2 > [lindex $area 2] || $fy2 > [lindex $area 3]} {
                lappend outside $layout.$name
            }
        }
    }
    set outside
} -result {}

test mim-plan-6 {each pad of a row has a track of its own} -body {
    set result {}
    dict for {layout case} [plan_cases] {
        lassign $case caps area
        set placed [atalaia::mim::plan $caps {*}$area]
        dict for {name cap} $placed {
            set tracks [dict get $cap row_tracks]
            set mine [list [lindex [dict get $cap top] 1] [lindex [dict get $cap bottom] 1]]
            lappend result [expr {[llength $tracks] == [llength [lsort -unique $tracks]]
                                  && [lindex $mine 0] in $tracks && [lindex $mine 1] in $tracks
                                  && [lindex $mine 0] > [lindex $mine 1]}]
        }
    }
    lsort -unique $result
} -result 1

test mim-plan-7 {a name given twice fails} -body {
    atalaia::mim::plan [list [cap XA 5 5] [cap XA 5 5]] 0 0 40 40
} -returnCodes error -result {XA: given twice}

test mim-plan-8 {a bad size stops the whole set} -body {
    atalaia::mim::plan [list [cap XA 5 5] [cap XB 1 5]] 0 0 40 40
} -returnCodes error -result {XB: w = 1 um is below the least MIM side of 1.54 um}

# ------------------------------------------------------------------------------
# Order
# ------------------------------------------------------------------------------

test mim-order-1 {two equal capacitors in both orders take the same two places} -body {
    set first [atalaia::mim::plan [list [cap XA 10 10] [cap XB 10 10]] 0 0 40 20]
    set second [atalaia::mim::plan [list [cap XB 10 10] [cap XA 10 10]] 0 0 40 20]
    list [expr {[shape_of [dict get $first XA]] eq [shape_of [dict get $second XB]]}] \
         [expr {[shape_of [dict get $first XB]] eq [shape_of [dict get $second XA]]}]
} -result {1 1}

test mim-order-2 {pads keep their place on their own plate in both orders} -body {
    set caps [list [cap XC1 23.04 23.04] [cap XC2 1.79 1.79]]
    set first [atalaia::mim::plan $caps 0 0 60 40]
    set second [atalaia::mim::plan [lreverse $caps] 0 0 60 40]
    set result {}
    foreach name {XC1 XC2} {
        foreach placed [list $first $second] {
            set cap [dict get $placed $name]
            lassign [dict get $cap plate] px py
            lappend result [list $name \
                [format %.3f [expr {[lindex [dict get $cap top] 0] - $px}]] \
                [format %.3f [expr {[lindex [dict get $cap bottom] 0] - $px}]] \
                [format %.3f [expr {[lindex [dict get $cap top] 1] - [lindex [dict get $cap bottom] 1]}]]]
        }
    }
    set result
} -result {{XC1 22.620 0.200 0.700} {XC1 22.620 0.200 0.700} {XC2 1.495 0.200 0.700} {XC2 1.495 0.200 0.700}}

test mim-order-3 {a capacitor placed alone does not depend on what came before} -body {
    set alone [atalaia::mim::layout XA 10 10 3 4]
    atalaia::mim::layout XB 23.04 23.04 20 4
    expr {[atalaia::mim::layout XA 10 10 3 4] eq $alone}
} -result 1

test mim-order-4 {both plates on one track fail} -body {
    atalaia::mim::layout XA 10 10 0 0 2 2
} -returnCodes error -result {XA: both plates on track 2}

# ------------------------------------------------------------------------------
# Layout in Magic
# ------------------------------------------------------------------------------

test mim-layout-1 {a capacitor under the least size: clear message, exit 1, no GDS} -body {
    file delete -force $scratch/small.gds
    lassign [run_layout [file join $cases mim_small.spice] mim_series small] code output
    list $code [string match "*mim_layout: XC1: w = 1.0 um is below the least MIM side of 1.54 um*" $output] \
         [file exists $scratch/small.gds]
} -result {1 1 0}

test mim-layout-2 {a garbled capacitor: clear message, exit 1, no GDS} -body {
    file delete -force $scratch/garbled.gds
    lassign [run_layout [file join $cases mim_garbled.spice] mim_series garbled] code output
    list $code [string match "*mim_layout: *mim_garbled.spice:7: garbled number '2x3u' in parameter w of XC1*" $output] \
         [file exists $scratch/garbled.gds]
} -result {1 1 0}

test mim-layout-3 {a set that does not fit fails and leaves the earlier GDS alone} -body {
    set channel [open $scratch/tight.gds wb]
    puts -nonewline $channel "earlier"
    close $channel
    lassign [run_layout [file join $cases mim_series.spice] mim_series tight "0 0 26 20"] code output
    list $code [string match "*mim_layout: 2 capacitors need 31.430 um of height in 2 rows, the rectangle is 20.000 um high*" $output] \
         [slurp $scratch/tight.gds] [file exists $scratch/tight.gds.part]
} -result {1 1 earlier 0}

test mim-layout-4 {the pair in both orders: the same pads, names swapped} -body {
    lassign [run_layout [file join $cases mim_pair.spice] mim_pair pair] code_1 output_1
    lassign [run_layout [file join $cases mim_pair.spice] mim_pair_swapped swapped] code_2 output_2
    set first [printed_pads $output_1]
    set second [printed_pads $output_2]
    list $code_1 $code_2 [dict size $first] \
         [expr {[dict get $first XA] eq [dict get $second XB]}] \
         [expr {[dict get $first XB] eq [dict get $second XA]}] \
         [file exists $scratch/pair.gds] [file exists $scratch/swapped.gds]
} -result {0 0 2 1 1 1 1}

test mim-layout-5 {the drawn pair matches its netlist, top plates first} -body {
    lassign [run_layout [file join $cases mim_series.spice] mim_series series] code output
    set config $scratch/mim.toml
    set channel [open $config w]
    puts $channel "kind = \"analog\"\nkit  = \"ihp-sg13g2\"\n"
    puts $channel "\[library\]\nschematic = \"tests/cases/mim_series.spice\"\n"
    puts $channel "\[\[cell\]\]\nname   = \"mim_series\"\nlayout = \"build/mim/tests/series.gds\"\nports  = \"A B C\""
    close $channel
    set rc [catch {exec signoff extract [file join build mim tests mim.toml] mim_series 2>@1} extracted]
    set devices [lsort [regexp -all -inline -line {^X\S+ \S+ \S+ cap_cmim .*$} [slurp build/extracted/mim_series.spice]]]
    list $code $rc [lmap line $devices {lrange $line 1 end}]
} -result {0 0 {{A B cap_cmim l=23.04u w=23.04u} {B C cap_cmim l=1.79u w=1.79u}}}

