# ------------------------------------------------------------------------------
# netlist.tcl   monitor netlist writer from the sizing
# ------------------------------------------------------------------------------

namespace eval atalaia::netlist {
    namespace export write mim_side mim_capacitance

    # shapes of the fixed devices around the sized ones, W L in um
    variable switch_shape  {2 1}
    variable force_shape   {4 5}
    variable tail_shape_p  {2 40}
    variable keep_shape    {2 2}
    variable gate_shape    {1 1}
    variable flip_shape    {1 2}
    variable sink_shape    {2 2}
    variable drive_shape_n {2 1}
    variable drive_shape_p {2 2}
    variable hold_shape    {4 1}
    variable mim_area      1.5e-15
    variable mim_perimeter 40e-18
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Side (um) of a square MIM capacitor of capacitance c (F) at typical corner:
# c = area_density w^2 + perimeter_density 4 w, rounded to the 10 nm grid.
proc atalaia::netlist::mim_side {c} {
    variable mim_area
    variable mim_perimeter
    if {![string is double -strict $c] || $c <= 0} {
        error "capacitance must be positive, not '$c'"
    }
    set a [expr {$mim_area}]
    set b [expr {4.0 * $mim_perimeter}]
    set side [expr {(-$b + sqrt($b * $b + 4.0 * $a * $c)) / (2.0 * $a)}]
    return [format %.2f $side]
}

proc atalaia::netlist::device_line {name d g s b model shape} {
    lassign $shape width length
    atalaia::design::device $model
    format "%-8s %-6s %-6s %-6s %-4s %s w=%su l=%su ng=1 m=1" $name $d $g $s $b $model \
        [trim $width] [trim $length]
}

proc atalaia::netlist::trim {number} {
    set text [format %.3f $number]
    set text [string trimright [string trimright $text 0] .]
    return $text
}

proc atalaia::netlist::plural {count noun} {
    return "$count $noun[expr {$count == 1 ? "" : "s"}]"
}

proc atalaia::netlist::section {title lines} {
    set rule "* [string repeat - 78]"
    return [join [concat [list $rule "* $title" $rule] $lines] \n]
}

# Repeats a device line count times with numbered names.
proc atalaia::netlist::units {prefix count d g s b model shape} {
    set lines {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend lines [device_line ${prefix}_$i $d $g $s $b $model $shape]
    }
    return $lines
}

# ------------------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------------------

proc atalaia::netlist::divider {sizing} {
    lassign [dict get $sizing stack] m n
    atalaia::divider::check_stack $m $n
    lassign [dict get $sizing element] model width length
    set lines [list ".subckt divider VDC VSS VCRESC"]
    set nodes [list VSS]
    for {set i 1} {$i < $n} {incr i} {
        lappend nodes [expr {$i == $m ? "VCRESC" : "E$i"}]
    }
    lappend nodes VDC
    for {set i 0} {$i < $n} {incr i} {
        set low [lindex $nodes $i]
        set high [lindex $nodes [expr {$i + 1}]]
        lappend lines [device_line XE[expr {$i + 1}] $low $low $high $high $model [list $width $length]]
    }
    lappend lines ".ends divider"
    return [list $lines $m $n]
}

# The tap capacitors in a cell of their own, so that the layout can place
# them over other parts. The tap is the top plate of both, because a bottom
# plate on Metal5 adds tens of femtofarads to the substrate.
proc atalaia::netlist::divider_cap {sizing} {
    set high [mim_side [dict get $sizing tap_c_vdc]]
    set low [mim_side [dict get $sizing tap_c_vss]]
    set lines [list ".subckt divider_cap VDC VSS VCRESC"]
    lappend lines [format "%-8s %-6s %-6s cap_cmim w=%su l=%su" XCH VCRESC VDC $high $high]
    lappend lines [format "%-8s %-6s %-6s cap_cmim w=%su l=%su" XCL VCRESC VSS $low $low]
    lappend lines ".ends divider_cap"
    return [list $lines $high $low]
}

# Capacitance (F) of a square MIM capacitor of side w (um) at the typical
# corner, the inverse of mim_side.
proc atalaia::netlist::mim_capacitance {side} {
    variable mim_area
    variable mim_perimeter
    if {![string is double -strict $side] || $side <= 0} {
        error "MIM side must be positive, not '$side'"
    }
    expr {$mim_area * $side * $side + 4.0 * $mim_perimeter * $side}
}

proc atalaia::netlist::mirror {sizing} {
    lassign [dict get $sizing b_strings] p s
    foreach count [list $p $s] {
        if {![string is integer -strict $count] || $count < 1} {
            error "b_strings must be two positive unit counts, not '[dict get $sizing b_strings]'"
        }
    }
    set shape [dict get $sizing mirror_unit]
    if {[dict get $sizing pair_type] eq "n"} {
        set model sg13_hv_pmos
        set rail VDC
    } else {
        set model sg13_hv_nmos
        set rail VSS
    }
    set lines [list ".subckt hyst_mirror D1 D2 $rail"]
    lappend lines {*}[units XM4 $s D1 D1 $rail $rail $model $shape]
    lappend lines {*}[units XM5 $p D2 D1 $rail $rail $model $shape]
    lappend lines {*}[units XM6 $p D1 D2 $rail $rail $model $shape]
    lappend lines {*}[units XM7 $s D2 D2 $rail $rail $model $shape]
    lappend lines ".ends hyst_mirror"
    return [list $lines $rail]
}

proc atalaia::netlist::comparator {sizing rail} {
    variable switch_shape
    variable force_shape
    variable tail_shape_p
    variable keep_shape
    set pair [dict get $sizing pair_unit]
    set count [dict get $sizing pair_count]
    set tail_units [dict get $sizing tail_units]
    set boost_unit [dict get $sizing boost_unit]
    set boost_units [dict get $sizing boost_units]
    set lines [list ".subckt comparator VDC VSS VREF VCRESC VBT VBP EN OKB REF_OK OFF ON"]
    if {[dict get $sizing pair_type] eq "n"} {
        lappend lines {*}[units XM1 $count OFF VREF TAIL VSS sg13_hv_nmos $pair]
        lappend lines {*}[units XM2 $count ON VCRESC TAIL VSS sg13_hv_nmos $pair]
        lappend lines {*}[units XM3 $tail_units TAIL VBT SW VSS sg13_hv_nmos [dict get $sizing tail_unit]]
        lappend lines [device_line XM3S SW EN VSS VSS sg13_hv_nmos $switch_shape]
        lappend lines [device_line XMF FS VBT VSS VSS sg13_hv_nmos $force_shape]
        lappend lines [device_line XMFS OFF OKB FS VSS sg13_hv_nmos $switch_shape]
        lappend lines [device_line XCON VDC ON VDC VDC sg13_hv_pmos $keep_shape]
        lappend lines {*}[units XCB $boost_units TAIL VDC TAIL VSS sg13_hv_nmos $boost_unit]
        lappend lines "XLOAD    OFF    ON     VDC    hyst_mirror"
    } else {
        lappend lines {*}[units XM1 $count OFF VCRESC TAIL VDC sg13_hv_pmos $pair]
        lappend lines {*}[units XM2 $count ON VREF TAIL VDC sg13_hv_pmos $pair]
        lappend lines {*}[units XM3 $tail_units TAIL VBP SW VDC sg13_hv_pmos $tail_shape_p]
        lappend lines [device_line XM3S SW OKB VDC VDC sg13_hv_pmos $switch_shape]
        lappend lines [device_line XMF FS VBP VDC VDC sg13_hv_pmos $tail_shape_p]
        lappend lines [device_line XMFS OFF REF_OK FS VDC sg13_hv_pmos $switch_shape]
        lappend lines {*}[units XCB $boost_units VSS TAIL VSS VSS sg13_hv_nmos $boost_unit]
        lappend lines "XLOAD    OFF    ON     VSS    hyst_mirror"
    }
    lappend lines ".ends comparator"
    return $lines
}

proc atalaia::netlist::output_stage {sizing} {
    variable keep_shape
    variable flip_shape
    variable sink_shape
    variable gate_shape
    variable drive_shape_n
    variable drive_shape_p
    variable hold_shape
    set shape [dict get $sizing mirror_unit]
    set copy_units [lindex [dict get $sizing b_strings] 1]
    set lines [list ".subckt output_stage VDC VSS OFF ON OKB VCTR"]

    # current comparator: N1 high while the OFF side conducts
    if {[dict get $sizing pair_type] eq "n"} {
        lappend lines {*}[units XMA $copy_units N1 OFF VDC VDC sg13_hv_pmos $shape]
        lappend lines {*}[units XMB $copy_units FL ON VDC VDC sg13_hv_pmos $shape]
        lappend lines [device_line XMG FL FL VSS VSS sg13_hv_nmos $flip_shape]
        lappend lines [device_line XMH N1 FL VSS VSS sg13_hv_nmos $sink_shape]
    } else {
        lappend lines {*}[units XMA $copy_units N1 ON VSS VSS sg13_hv_nmos $shape]
        lappend lines {*}[units XMB $copy_units FL OFF VSS VSS sg13_hv_nmos $shape]
        lappend lines [device_line XMG FL FL VDC VDC sg13_hv_pmos $flip_shape]
        lappend lines [device_line XMH N1 FL VDC VDC sg13_hv_pmos $sink_shape]
    }
    lappend lines [device_line XCN1 VDC N1 VDC VDC sg13_hv_pmos $keep_shape]

    # X = NOR(N1, OKB), high while the monitor is on
    lappend lines [device_line XPX1 X1 N1 VDC VDC sg13_hv_pmos $gate_shape]
    lappend lines [device_line XPX2 X OKB X1 VDC sg13_hv_pmos $gate_shape]
    lappend lines [device_line XNX1 X N1 VSS VSS sg13_hv_nmos $gate_shape]
    lappend lines [device_line XNX2 X OKB VSS VSS sg13_hv_nmos $gate_shape]
    lappend lines [device_line XCX VSS X VSS VSS sg13_hv_nmos $keep_shape]

    # break before make: NG = NOR(X, PGB), PG = NAND(X, NGB)
    lappend lines [device_line XPN1 NG1 X VDC VDC sg13_hv_pmos $gate_shape]
    lappend lines [device_line XPN2 NG PGB NG1 VDC sg13_hv_pmos $gate_shape]
    lappend lines [device_line XNN1 NG X VSS VSS sg13_hv_nmos $gate_shape]
    lappend lines [device_line XNN2 NG PGB VSS VSS sg13_hv_nmos $gate_shape]
    lappend lines [device_line XPP1 PG X VDC VDC sg13_hv_pmos $gate_shape]
    lappend lines [device_line XPP2 PG NGB VDC VDC sg13_hv_pmos $gate_shape]
    lappend lines [device_line XNP1 PG X PG1 VSS sg13_hv_nmos $gate_shape]
    lappend lines [device_line XNP2 PG1 NGB VSS VSS sg13_hv_nmos $gate_shape]
    lappend lines [device_line XPI1 NGB NG VDC VDC sg13_hv_pmos $gate_shape]
    lappend lines [device_line XNI1 NGB NG VSS VSS sg13_hv_nmos $gate_shape]
    lappend lines [device_line XPI2 PGB PG VDC VDC sg13_hv_pmos $gate_shape]
    lappend lines [device_line XNI2 PGB PG VSS VSS sg13_hv_nmos $gate_shape]
    lappend lines [device_line XCPG VDC PG VDC VDC sg13_hv_pmos $keep_shape]

    # drivers
    lappend lines [device_line XM8 VCTR PG VDC VDC sg13_hv_pmos $drive_shape_p]
    lappend lines [device_line XM11 VCTR NG VSS VSS sg13_hv_nmos $drive_shape_n]
    lappend lines [device_line XMPD VCTR OKB VSS VSS sg13_hv_nmos $hold_shape]
    lappend lines ".ends output_stage"
    return $lines
}

# ------------------------------------------------------------------------------
# Whole netlist
# ------------------------------------------------------------------------------

# The cells file with each {name} of a unit size replaced by the sizing's
# value in um: mirror, pair and string W and L from reference_units, and the
# tail unit's for MT.
proc atalaia::netlist::fill_units {text sizing} {
    if {![dict exists $sizing reference_units]} {
        error "the sizing has no reference_units"
    }
    set values [dict create]
    foreach group {mirror pair string} {
        if {![dict exists $sizing reference_units $group]} {
            error "reference_units has no $group"
        }
        set unit [dict get $sizing reference_units $group]
        if {[llength $unit] != 2} {
            error "reference_units $group must be {W L}, not '$unit'"
        }
        lassign $unit width length
        foreach value [list $width $length] {
            if {![string is double -strict $value] || $value <= 0} {
                error "reference_units $group: '$value' is not a positive size"
            }
        }
        dict set values ${group}_w [trim $width]u
        dict set values ${group}_l [trim $length]u
    }
    lassign [dict get $sizing tail_unit] width length
    dict set values tail_w [trim $width]u
    dict set values tail_l [trim $length]u
    foreach token [lsort -unique [regexp -all -inline {\{[a-z_]+\}} $text]] {
        set name [string range $token 1 end-1]
        if {![dict exists $values $name]} {
            error "the cells file asks for $token, which the sizing does not give"
        }
    }
    dict for {name value} $values {
        set text [string map [list "{$name}" $value] $text]
    }
    return $text
}

# Returns the netlist text for a sizing dict and the hand-drawn cells file.
proc atalaia::netlist::text {sizing cells_path command} {
    foreach key {pair_type pair_unit pair_count tail_unit tail_units b_strings mirror_unit
            stack element tap_c_vdc tap_c_vss boost_unit boost_units} {
        if {![dict exists $sizing $key]} {
            error "the sizing has no $key"
        }
    }
    if {[dict get $sizing pair_type] ni {n p}} {
        error "pair_type must be n or p, not '[dict get $sizing pair_type]'"
    }
    if {![file readable $cells_path]} {
        error "no cells file $cells_path"
    }
    # the reference's units come from the generated reference_sizing.tcl
    # beside the cells file, unless the sizing gives them
    if {![dict exists $sizing reference_units]} {
        set path [file join [file dirname $cells_path] reference_sizing.tcl]
        dict set sizing reference_units [dict get [atalaia::refsigma::read_sizing $path] units]
    }
    set channel [open $cells_path r]
    set cells [fill_units [read $channel] $sizing]
    close $channel
    set channel [file tempfile filled atalaia_cells.spice]
    puts -nonewline $channel $cells
    close $channel
    set status [catch {
        foreach cell {reference ref_ok timer_cap} {
            atalaia::spice::read_subckt $filled $cell
        }
    } message]
    file delete $filled
    if {$status} {
        error [string map [list $filled $cells_path] $message]
    }
    # the cells file's own banner is replaced by this file's
    set cells [string trim [regsub {^(\*[^\n]*\n)+\n} $cells {}]]

    lassign [divider $sizing] divider_lines m n
    lassign [divider_cap $sizing] cap_lines high low
    lassign [mirror $sizing] mirror_lines rail
    lassign [dict get $sizing b_strings] p s
    lassign [dict get $sizing element] element_model element_width element_length
    set pair_name [expr {[dict get $sizing pair_type] eq "n" ? "NMOS" : "PMOS"}]

    set parts {}
    lappend parts "* onoff_monitor: on/off monitor of the storage rail"
    lappend parts [join [list "* [string repeat - 78]" "* onoff_monitor.spice   on/off monitor netlist, generated" \
        "* [string repeat - 78]" "* Generated by `$command` from the sizing and cells.spice. Do not edit."] \n]
    lappend parts $cells
    lappend parts [section "Rising-voltage divider" [concat [list \
        "* $n diode-connected $element_model elements (W = $element_width um, L = $element_length um)," \
        "* each in its own well tied to its source, tapped $m up: k = $m/$n. The" \
        "* diodes set the tap at DC. On a ramp the tap follows the two capacitors of" \
        "* divider_cap, a [trim $high] um MIM square to the rail and a [trim $low] um one" \
        "* to VSS, whose ratio is k with the pair's gate and the inner nodes' shunts" \
        "* counted. The capacitors are a cell of their own, to lie over other parts." ""] \
        $divider_lines [list ""] $cap_lines]]
    lappend parts [section "Hysteresis mirrors M4 to M7" [concat [list \
        "* B = $p/$s from units of W = [lindex [dict get $sizing mirror_unit] 0] um, L = [lindex [dict get $sizing mirror_unit] 1] um: M4 and M7 are" \
        "* the diode loads on D1 and D2 ([plural $s unit]), M5 and M6 the cross-coupled" \
        "* copies ([plural $p unit])." ""] $mirror_lines]]
    lappend parts [section "Comparator with internal hysteresis" [concat [list \
        "* $pair_name pair, wired so that the OFF side carries the tail below V_on. EN" \
        "* ramps the tail up before REF_OK rises; while REF_OK is low, MF draws a copy" \
        "* of the reference current through the OFF load, which holds the latch in its" \
        "* off state, and CON keeps ON at the rail as the rail rises. MFS sits above" \
        "* MF, so that MF's gate, on VBT, never sees a channel that moves with the rail." \
        "* CB, a MOS capacitor from TAIL to the far rail, adds its displacement current" \
        "* to the tail while the rail falls, so the latch turns over faster on the load" \
        "* discharge. A rising rail takes as much back." ""] [comparator $sizing $rail]]]
    lappend parts [section "Push-pull output stage" [concat [list \
        "* MA copies the OFF load and MB the ON load, each with as many units as a" \
        "* diode load, and MG and MH turn the ON copy over at twice its current," \
        "* so N1 is driven both ways by a branch current and the latch carries one" \
        "* unit gate on each node. X is N1 inverted and held low while REF_OK is low." \
        "* NG releases M11 before PG turns M8 on, and PG turns M8 off before NG" \
        "* turns M11 on, so no current flows through both drivers at an edge. CN1" \
        "* and CPG hold N1 and PG at the rail and CX holds X at VSS while the rail" \
        "* ramps up. PD holds VCTR low while REF_OK is low." ""] [output_stage $sizing]]]
    lappend parts [section "On/off monitor" [list \
        ".subckt onoff_monitor VDC VSS VCTR" \
        "XREF     VDC    VSS    VREF   VBN    VBP    KICK   VBT    reference" \
        "XOK      VDC    VSS    VBT    KICK   REF_OK EN     OKB    ref_ok" \
        "XTC      EN     VSS    timer_cap" \
        "XDIV     VDC    VSS    VCRESC divider" \
        "XDIVC    VDC    VSS    VCRESC divider_cap" \
        "XCMP     VDC    VSS    VREF   VCRESC VBT    VBP    EN     OKB    REF_OK OFF    ON     comparator" \
        "XOUT     VDC    VSS    OFF    ON     OKB    VCTR   output_stage" \
        ".ends onoff_monitor"]]
    lappend parts ".end"
    return "[join $parts \n\n]\n"
}

proc atalaia::netlist::write {sizing cells_path out_path command} {
    set text [text $sizing $cells_path $command]
    file mkdir [file dirname $out_path]
    set channel [open $out_path.new w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $out_path.new $out_path
}

# ------------------------------------------------------------------------------
# Tap ratio
# ------------------------------------------------------------------------------

# Reads the two MIM capacitors of divider_cap in a netlist and checks that
# C_VDC / (C_VDC + C_VSS + c_load + c_inner) is k within limit (relative).
# Returns the ratio.
proc atalaia::netlist::check_tap_ratio {path k c_load c_inner {limit 0.005}} {
    set cell [atalaia::spice::read_subckt $path divider_cap]
    set high {}
    set low {}
    foreach device [dict get $cell devices] {
        if {[dict get $device model] ne "cap_cmim"} {
            error "divider_cap holds [dict get $device name], which is not a MIM capacitor"
        }
        set nets [lsort [string toupper [lrange [dict get $device nets] 0 1]]]
        set params [dict get $device params]
        foreach key {w l} {
            if {![dict exists $params $key]} {
                error "divider_cap: [dict get $device name] has no $key"
            }
        }
        set width [expr {[dict get $params w] * 1e6}]
        set length [expr {[dict get $params l] * 1e6}]
        if {abs($width - $length) > 1e-6} {
            error "divider_cap: [dict get $device name] is not square"
        }
        set value [mim_capacitance $width]
        switch -- $nets {
            {VCRESC VDC} { lappend high $value }
            {VCRESC VSS} { lappend low $value }
            default { error "divider_cap: [dict get $device name] joins [join $nets { and }], not the tap and a rail" }
        }
    }
    if {[llength $high] != 1 || [llength $low] != 1} {
        error "divider_cap needs one capacitor from the tap to each rail"
    }
    set ratio [atalaia::divider::tap_ratio [lindex $high 0] [lindex $low 0] $c_load $c_inner]
    if {abs($ratio / $k - 1.0) > $limit} {
        error [format "divider_cap divides by %.5f, not k = %.5f within %.1f %%" $ratio $k [expr {$limit * 100}]]
    }
    return $ratio
}
