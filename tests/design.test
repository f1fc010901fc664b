# ------------------------------------------------------------------------------
# design.test   design-file reader
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import -force ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {design divider} {
    source [file join $root tool lib $library.tcl]
}
set scratch [file join $root build tests design]
file mkdir $scratch

proc design_of {text} {
    set path [makeFile "kit ihp-sg13g2\ncorners {tt ss}\ntemperatures {-20 85}\n$text" case_design.tcl $::scratch]
    set result [atalaia::design::read $path]
    removeFile case_design.tcl $::scratch
    return $result
}

set good "extraction sg13_hv_nmos width 5 lengths {0.45 1} vds 1.0 sweep {-0.3 2.0 0.002}"

test design-1 {the monitor's design file reads} -body {
    set design [atalaia::design::read [file join $root designs onoff_monitor design.tcl]]
    list [dict get $design kit] [dict get $design corners] \
         [dict keys [dict get $design extraction]] [dict keys [dict get $design mismatch]]
} -result {ihp-sg13g2 {tt ss ff sf fs} {sg13_hv_nmos sg13_hv_pmos} {sg13_hv_nmos sg13_hv_pmos}}

test design-2 {a misspelt command fails} -body {
    design_of "extracton sg13_hv_nmos"
} -returnCodes error -match glob -result {*invalid command name "extracton"}

test design-3 {an unknown device fails} -body {
    design_of [string map {sg13_hv_nmos nokit_nmos} $good]
} -returnCodes error -match glob -result {*unknown device nokit_nmos*}

test design-4 {a length just below the device's least fails} -body {
    design_of [string map {0.45 0.44} $good]
} -returnCodes error -match glob -result {*length 0.44 um is below the device's 0.45 um}

test design-5 {the least length passes} -body {
    dict get [design_of $good] extraction sg13_hv_nmos lengths
} -result {0.45 1}

test design-6 {a negative width fails} -body {
    design_of [string map {"width 5" "width -5"} $good]
} -returnCodes error -match glob -result {*width must be a positive number, not '-5'}

test design-7 {a missing option fails} -body {
    design_of "extraction sg13_hv_nmos width 5 lengths 1 vds 1.0"
} -returnCodes error -match glob -result {*extraction sg13_hv_nmos: no sweep}

test design-8 {a sweep of 5001 points fails, 5000 passes} -body {
    list [catch {design_of [string map {"sweep {-0.3 2.0 0.002}" "sweep {0 5.0 0.001}"} $good]} message] \
         [catch {design_of [string map {"sweep {-0.3 2.0 0.002}" "sweep {0.001 5.0 0.001}"} $good]}]
} -result {1 0}

test design-9 {two gate areas are not enough for a Pelgrom fit} -body {
    design_of "mismatch sg13_hv_nmos sizes {{1 2} {2 1} {2 2}} seeds 40"
} -returnCodes error -match glob -result {*at least three gate areas*}

test design-10 {9 seeds fail, 10 pass} -body {
    list [catch {design_of "mismatch sg13_hv_nmos sizes {{1 1} {2 2} {4 4}} seeds 9"}] \
         [catch {design_of "mismatch sg13_hv_nmos sizes {{1 1} {2 2} {4 4}} seeds 10"}]
} -result {1 0}

test design-11 {a missing design file fails} -body {
    atalaia::design::read [file join $scratch no_such_design.tcl]
} -returnCodes error -match glob -result {design file * not found}

test design-12 {a temperature past 150 C fails} -body {
    set path [makeFile "kit ihp-sg13g2\ncorners tt\ntemperatures {27 151}\n" hot_design.tcl $scratch]
    atalaia::design::read $path
} -cleanup {
    removeFile hot_design.tcl $scratch
} -returnCodes error -match glob -result {*'151' is not a temperature*}

# ------------------------------------------------------------------------------
# Tail boost
# ------------------------------------------------------------------------------

# The monitor's solver command with one key replaced.
proc solver_with {key value} {
    set channel [open [file join $::root designs onoff_monitor design.tcl]]
    set text [read $channel]
    close $channel
    regexp {\nsolver \\\n.*?\n(?=\S|$)} $text command
    set pattern "(\n +$key +)(\\{\[^\}\]*\\}|\\S+)"
    regsub -- $pattern $command "\\1[list $value]" command
    design_of $command
}

test design-13 {zero boost units pass, -1 fails} -body {
    list [dict get [solver_with boost_units 0] solver boost_units] \
         [catch {solver_with boost_units -1} message] [string match {*: solver: boost_units must be an integer of 0 or more, not '-1'} $message]
} -result {0 1 1}

test design-14 {a boost unit without its length fails} -body {
    solver_with boost_unit 10
} -returnCodes error -match glob -result {*: solver: boost_unit '10' is not {W L}}

test design-15 {a zero boost oxide fails} -body {
    solver_with boost_oxide 0
} -returnCodes error -match glob -result {*solver boost_oxide must be a positive number, not '0'}

# ------------------------------------------------------------------------------
# Divider parasitics
# ------------------------------------------------------------------------------

# The monitor's solver command with one piece of text replaced.
proc solver_edited {from to} {
    set channel [open [file join $::root designs onoff_monitor design.tcl]]
    set text [read $channel]
    close $channel
    regexp {\nsolver \\\n.*?\n(?=\S|$)} $text command
    if {[string first $from $command] < 0} {
        error "'$from' is not in the solver command"
    }
    design_of [string map [list $from $to] $command]
}

# The monitor's solver command with its divider parasitics set to a list of
# one measured capacitor.
proc parasitic_replaced {pair to} {
    set channel [open [file join $::root designs onoff_monitor design.tcl]]
    set text [read $channel]
    close $channel
    regexp {\nsolver \\\n.*?\n(?=\S|$)} $text command
    if {![regsub {divider_parasitics (\{\}|\{.*?\n    \})} $command "divider_parasitics [list $to]" command]} {
        error "no divider_parasitics in the solver command"
    }
    design_of $command
}

test design-16 {parasitics with two stack sizes fail} -body {
    set channel [open [file join $root designs onoff_monitor design.tcl]]
    set text [read $channel]
    close $channel
    regexp {\nsolver \\\n.*?\n(?=\S|$)} $text command
    regsub {divider_parasitics (\{\}|\{.*?\n    \})} $command {divider_parasitics {{0 1 5e-15}}} command
    design_of [string map {"stack_sizes        {7}" "stack_sizes        {6 7}"} $command]
} -returnCodes error -match glob -result {*solver: divider_parasitics are measured on one stack, but stack_sizes is '6 7'}

test design-17 {a parasitic on a node past the rail fails} -body {
    parasitic_replaced {5 7} "{5 8 5.22e-15}"
} -returnCodes error -match glob -result {*solver: divider parasitic '5 8 5.22e-15': node '8' is not one of 0 to 7}

test design-18 {a garbled parasitic fails} -body {
    parasitic_replaced {0 1} "{0 1 26.39e-15x}"
} -returnCodes error -match glob -result {*solver: divider parasitic '0 1 26.39e-15x': '26.39e-15x' is not a capacitance}

test design-19 {without parasitics several stack sizes pass} -body {
    set channel [open [file join $root designs onoff_monitor design.tcl]]
    set text [read $channel]
    close $channel
    regexp {\nsolver \\\n.*?\n(?=\S|$)} $text command
    regsub {divider_parasitics \{.*?\n    \}} $command {divider_parasitics {}} command
    set command [string map {"stack_sizes        {7}" "stack_sizes        {3 7}"} $command]
    dict get [design_of $command] solver stack_sizes
} -result {3 7}

test design-20 {a parasitic of two fields fails} -body {
    parasitic_replaced {5 7} "{5 7}"
} -returnCodes error -match glob -result {*solver: divider parasitic '5 7' is not {node node farads}}

test design-21 {a negative parasitic fails} -body {
    parasitic_replaced {0 1} "{0 1 -26.39e-15}"
} -returnCodes error -match glob -result {*solver: divider parasitic '0 1 -26.39e-15': '-26.39e-15' is not a capacitance}

test design-22 {a parasitic from a node to itself fails} -body {
    parasitic_replaced {5 7} "{5 5 5.22e-15}"
} -returnCodes error -match glob -result {*solver: divider parasitic '5 5 5.22e-15' joins a node to itself}

test design-23 {a bad parasitic stops atalaia with exit 1} -setup {
    set channel [open [file join $root designs onoff_monitor design.tcl]]
    set text [read $channel]
    close $channel
    regsub {divider_parasitics (\{\}|\{.*?\n    \})} $text "divider_parasitics {{5 8 5.22e-15}}" text
    set path [makeFile $text bad_parasitic.tcl $scratch]
    file delete $scratch/bad_parasitic.txt
} -body {
    set code [catch {exec tclsh [file join $root tool atalaia] predict $path -out $scratch/bad_parasitic.txt 2>@1} output options]
    list $code [lindex [dict get $options -errorcode] 2] \
         [string match "*atalaia: *solver: divider parasitic '5 8 5.22e-15': node '8' is not one of 0 to 7*" $output] \
         [file exists $scratch/bad_parasitic.txt]
} -cleanup {
    removeFile bad_parasitic.tcl $scratch
} -result {1 1 1 0}

# ------------------------------------------------------------------------------
# Layout offsets
# ------------------------------------------------------------------------------

test design-24 {an offset entry of four fields fails} -body {
    solver_edited "{tt      -0.0058 +0.0192 -0.0007 +0.0242}" "{tt -0.0058 +0.0192 -0.0007}"
} -returnCodes error -match glob -result {*solver: layout_offsets entry 'tt -0.0058 +0.0192 -0.0007' is not {corner on_static off_static on off}}

test design-25 {a corner given twice fails} -body {
    solver_edited "\{tt_m20 " "\{tt "
} -returnCodes error -match glob -result {*solver: layout_offsets gives corner tt twice}

test design-26 {a shift just past 0.5 V fails, 0.5 V passes} -body {
    list [catch {solver_edited "\{tt      -0.0058" "\{tt      -0.5001"} message] [string match "*holds '-0.5001'*" $message] \
         [catch {solver_edited "\{tt      -0.0058" "\{tt      -0.5"}]
} -result {1 1 0}

test design-27 {a garbled shift fails} -body {
    solver_edited "\{tt      -0.0058" "\{tt      -0.0058x"
} -returnCodes error -match glob -result {*solver: layout_offsets of tt holds '-0.0058x', not a shift in V within 0.5 V}

