# ------------------------------------------------------------------------------
# divider_deck.tcl   tap error of the divider alone on a rail
# ------------------------------------------------------------------------------
# The error is e = V(VCRESC) - k V(VDC), so a tap left above its share by a
# falling rail reads positive. The deck is a probe of the divider cell, not a
# signed-off bench. An ideal sink on a bias port IB stands for the copy of
# the reference current.

namespace eval atalaia::divider_deck {
    namespace export options probe stack_count deck run worst table

    variable top        3.3
    variable ramp_slope 1e3
    variable fast_slope 5e4
    variable fast_lift  0.3
    variable corners    {tt_85 ss_85 ff_85 sf_85 fs_85 ss_m20}
    variable columns    {e_rise e_fall e_fast i_rail_3v3}
    variable ports      {VDC VSS VCRESC}
}

# ------------------------------------------------------------------------------
# Options
# ------------------------------------------------------------------------------

proc atalaia::divider_deck::number_of {flag text} {
    if {[catch {atalaia::spice::number $text} value]} {
        error "$flag: $value"
    }
    return $value
}

# Returns a dict of k ("" to count it), von, voff, shunt and ibias ("" for
# none) from the option texts, each checked.
proc atalaia::divider_deck::options {k von voff shunt ibias} {
    variable top
    variable fast_lift
    set settings [dict create k "" ibias ""]
    if {$k ne ""} {
        set value [number_of -k $k]
        if {$value <= 0 || $value >= 1} {
            error "-k must lie between 0 and 1, not $k"
        }
        dict set settings k $value
    }
    foreach flag {-von -voff} text [list $von $voff] {
        set value [number_of $flag $text]
        if {$value <= 0 || $value >= $top} {
            error "$flag must lie between 0 V and $top V, not $text"
        }
        dict set settings [string range $flag 1 end] $value
    }
    if {[dict get $settings voff] >= [dict get $settings von] + $fast_lift} {
        error "-voff $voff must lie below the fast fall's start, von + $fast_lift V"
    }
    set value [number_of -shunt $shunt]
    if {$value < 0} {
        error "-shunt must not be negative, not $shunt"
    }
    dict set settings shunt $value
    if {$ibias ne ""} {
        set value [number_of -ibias $ibias]
        if {$value <= 0} {
            error "-ibias must be positive, not $ibias"
        }
        dict set settings ibias $value
    }
    return $settings
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

proc atalaia::divider_deck::has_subckt {path name} {
    foreach entry [atalaia::spice::logical_lines $path] {
        set words [regexp -all -inline {\S+} [lindex $entry 1]]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $name} {
            return 1
        }
    }
    return 0
}

# Port order of a subckt against the deck's nets, with IB allowed where bias
# is 1. Port names compare in upper case, as SPICE reads them.
proc atalaia::divider_deck::port_order {path name subckt bias} {
    variable ports
    set order [lmap port [dict get $subckt ports] {string toupper $port}]
    foreach port $ports {
        if {$port ni $order} {
            error "subcircuit $name in $path has no port $port"
        }
    }
    set allowed [expr {$bias ? [concat $ports IB] : $ports}]
    foreach port $order {
        if {$port ni $allowed} {
            error "subcircuit $name in $path has a port $port besides [join $allowed {, }]"
        }
    }
    if {[llength [lsort -unique $order]] != [llength $order]} {
        error "subcircuit $name in $path names a port twice"
    }
    return $order
}

# Returns a dict: path, ports (port order of divider), inner (flattened
# names of the nets that are no port), cap (1 if divider_cap is there, with
# its port order in cap_ports) and subckt (the divider as read).
proc atalaia::divider_deck::probe {path} {
    set divider [atalaia::spice::read_subckt $path divider]
    set order [port_order $path divider $divider 1]

    set inner {}
    foreach device [dict get $divider devices] {
        foreach net [dict get $device nets] {
            set key [string toupper $net]
            if {$key ni $order && $key ne "0" && "xdiv.[string tolower $net]" ni $inner} {
                lappend inner "xdiv.[string tolower $net]"
            }
        }
    }

    set result [dict create path $path ports $order inner $inner cap 0 cap_ports {} subckt $divider]
    if {[has_subckt $path divider_cap]} {
        set capacitors [atalaia::spice::read_subckt $path divider_cap]
        dict set result cap 1
        dict set result cap_ports [port_order $path divider_cap $capacitors 0]
    }
    return $result
}

# The two nets an element joins at DC, or {} for a capacitor: drain and
# source of a MOS, the first two nets of anything else.
proc atalaia::divider_deck::terminals {device} {
    set letter [string tolower [string index [dict get $device name] 0]]
    set model [string tolower [dict get $device model]]
    set nets [lmap net [dict get $device nets] {string toupper $net}]
    if {$letter eq "c" || ($letter eq "x" && [string match *cap* $model])} {
        return {}
    }
    if {$letter eq "m" || ($letter eq "x" && [string match *mos* $model])} {
        return [list [lindex $nets 0] [lindex $nets 2]]
    }
    if {[llength $nets] < 2} {
        return {}
    }
    lrange $nets 0 1
}

# Returns {m n}: the elements from VSS up to VCRESC and from VSS up to VDC,
# walked along the conducting elements. Parallel elements count once, and
# dead ends off the chain, such as a bias diode on IB, are pruned first.
proc atalaia::divider_deck::stack_count {subckt} {
    set links [dict create]
    foreach device [dict get $subckt devices] {
        lassign [terminals $device] first second
        if {$first eq "" || $first eq $second} {
            continue
        }
        foreach {from to} [list $first $second $second $first] {
            if {![dict exists $links $from] || $to ni [dict get $links $from]} {
                dict lappend links $from $to
            }
        }
    }

    # dead ends
    set pruned 1
    while {$pruned} {
        set pruned 0
        dict for {net neighbours} $links {
            if {$net ni {VSS VCRESC VDC} && [llength $neighbours] <= 1} {
                dict unset links $net
                foreach neighbour $neighbours {
                    dict set links $neighbour [lsearch -all -inline -not -exact \
                        [dict get $links $neighbour] $net]
                }
                set pruned 1
                break
            }
        }
    }

    # chain
    set walk [list VSS]
    set previous ""
    set net VSS
    while {$net ne "VDC"} {
        set next {}
        if {[dict exists $links $net]} {
            set next [lsearch -all -inline -not -exact [dict get $links $net] $previous]
        }
        if {[llength $next] != 1 || [lindex $next 0] in $walk} {
            error "the divider's elements do not run as one chain from VSS to VDC (at net $net); give -k"
        }
        set previous $net
        set net [lindex $next 0]
        lappend walk $net
    }
    set m [lsearch -exact $walk VCRESC]
    if {$m < 0} {
        error "the divider's chain from VSS to VDC does not pass VCRESC; give -k"
    }
    list $m [expr {[llength $walk] - 1}]
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# Deck text of one run at a corner: run is ramp (the DC point at the top of
# the rail, then the 1 V/ms rise and fall) or fast (the 50 mV/us fall from
# von + 0.3 V). settings is a dict of k, von, voff, shunt and ibias.
proc atalaia::divider_deck::deck {probe settings corner run} {
    variable top
    variable ramp_slope
    variable fast_slope
    variable fast_lift
    foreach key {k von voff shunt ibias} {
        set $key [dict get $settings $key]
    }
    if {"IB" in [dict get $probe ports] && $ibias eq ""} {
        error "the divider has a bias port IB; give -ibias"
    }
    if {"IB" ni [dict get $probe ports] && $ibias ne ""} {
        error "-ibias given but the divider has no bias port IB"
    }

    set lines [list "* divider probe: $run run"]

    # rail and divider
    switch -- $run {
        ramp {
            set t_top [expr {$top / $ramp_slope}]
            set t_end [expr {2.0 * $t_top}]
            lappend lines [format "VRAIL VDC VSS dc %.10g pwl(0 0 %.10g %.10g %.10g 0)" \
                $top $t_top $top $t_end]
        }
        fast {
            set start [expr {$von + $fast_lift}]
            set t_end [expr {$start / $fast_slope}]
            lappend lines [format "VRAIL VDC VSS dc %.10g pwl(0 %.10g %.10g 0)" $start $start $t_end]
        }
        default {
            error "run must be ramp or fast, not '$run'"
        }
    }
    lappend lines "VGROUND VSS 0 0" "XDIV [join [dict get $probe ports]] divider"
    if {[dict get $probe cap]} {
        lappend lines "XDIVC [join [dict get $probe cap_ports]] divider_cap"
    }
    if {$ibias ne ""} {
        lappend lines [format "IBIAS IB VSS dc %.10g" $ibias]
    }

    # shunts on the inner nets and the tap, which carries a well of its own
    if {$shunt > 0} {
        set index 0
        foreach net [concat [dict get $probe inner] VCRESC] {
            lappend lines [format "CSHUNT%d %s VSS %.10g" [incr index] $net $shunt]
        }
    }

    # measured wiring
    if {[dict exists $settings wiring]} {
        lappend lines {*}[wiring_lines $probe [dict get $settings wiring]]
    }

    # tap error
    lappend lines [format "BTAP TAP_ERROR 0 V = V(VCRESC) - %.10g * V(VDC)" $k] ".control"
    if {$run eq "ramp"} {
        lappend lines "op" "let i_rail_3v3 = -i(vrail)" "print i_rail_3v3" \
            [format "tran %.10g %.10g 0 %.10g" 1e-6 $t_end 10e-6] \
            [format "meas tran e_rise find v(tap_error) when v(vdc)=%.10g rise=1" $von] \
            [format "meas tran e_fall find v(tap_error) when v(vdc)=%.10g fall=1" $voff]
    } else {
        lappend lines [format "tran %.10g %.10g 0 %.10g" 10e-9 $t_end 0.1e-6] \
            [format "meas tran e_fast find v(tap_error) when v(vdc)=%.10g fall=1" $voff]
    }
    lappend lines ".endc" ".end"

    atalaia::ngspice::corner_deck [dict get $probe path] $lines $corner {} {}
}

# Deck lines of measured wiring {a b farads} on a stack tapped m of n up:
# node 0 is VSS, m the tap, n the rail and every other j the divider's net
# E<j>, which must be one of the probe's inner nets.
proc atalaia::divider_deck::wiring_lines {probe wiring} {
    lassign [stack_count [dict get $probe subckt]] m n
    atalaia::divider::check_parasitics $wiring $n
    set lines {}
    set index 0
    foreach entry $wiring {
        lassign $entry a b value
        set nets {}
        foreach node [list $a $b] {
            if {$node == 0} {
                lappend nets VSS
            } elseif {$node == $n} {
                lappend nets VDC
            } elseif {$node == $m} {
                lappend nets VCRESC
            } elseif {"xdiv.e$node" in [dict get $probe inner]} {
                lappend nets xdiv.e$node
            } else {
                error "wiring node $node has no net E$node in the divider"
            }
        }
        lappend lines [format "CWIRE%d %s %s %.10g" [incr index] {*}$nets $value]
    }
    return $lines
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# Runs the two decks of each named corner. Returns a dict corner -> figures
# (e_rise, e_fall, e_fast in V, i_rail_3v3 in A).
proc atalaia::divider_deck::run {kit probe settings corners names workdir} {
    variable columns
    set jobs {}
    foreach name $names {
        if {![dict exists $corners $name]} {
            error "no corner $name in the limits file"
        }
        set corner [dict get $corners $name]
        foreach run {ramp fast} expected {{i_rail_3v3 e_rise e_fall} e_fast} {
            lappend jobs [dict create folder [file join $workdir $name $run] \
                deck [deck $probe $settings $corner $run] expected $expected]
        }
    }

    set results [atalaia::ngspice::run_all $kit $jobs]
    set figures [dict create]
    foreach result $results {
        set name [file tail [file dirname [dict get $result folder]]]
        dict for {key value} [dict get $result figures] {
            if {$key ni $columns} {
                continue
            }
            if {[catch {expr {abs($value) < 1e30}} finite] || !$finite} {
                error "[dict get $result folder]: $key = $value is no finite number"
            }
            dict set figures $name $key $value
        }
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

# Returns {corner value} of the largest |value| of a column over the corners,
# the first corner in the dict's order on a tie.
proc atalaia::divider_deck::worst {figures column} {
    if {[dict size $figures] == 0} {
        error "no corner to pick the worst $column from"
    }
    set worst_corner ""
    set worst_value 0.0
    dict for {name values} $figures {
        if {![dict exists $values $column]} {
            error "corner $name has no $column"
        }
        set value [dict get $values $column]
        if {![string is double -strict $value]} {
            error "$column at $name is '$value', not a number"
        }
        if {$worst_corner eq "" || abs($value) > abs($worst_value)} {
            set worst_corner $name
            set worst_value $value
        }
    }
    list $worst_corner $worst_value
}

# Table text: errors in mV and the rail current in nA, one row per corner,
# then the worst of each column and the corner where it falls.
proc atalaia::divider_deck::table {figures} {
    variable columns
    set scales {1e3 1e3 1e3 1e9}
    set lines [list [format "%-8s %11s %11s %11s %14s" corner e_rise_mV e_fall_mV e_fast_mV i_rail_3v3_nA]]
    dict for {name values} $figures {
        set cells {}
        foreach column $columns scale $scales {
            lappend cells [expr {[dict get $values $column] * $scale}]
        }
        lappend lines [format "%-8s %11.3f %11.3f %11.3f %14.2f" $name {*}$cells]
    }
    set values {}
    set places {}
    foreach column $columns scale $scales {
        lassign [worst $figures $column] name value
        lappend values [expr {$value * $scale}]
        lappend places $name
    }
    lappend lines [format "%-8s %11.3f %11.3f %11.3f %14.2f" worst {*}$values] \
        [format "%-8s %11s %11s %11s %14s" at {*}$places]
    join $lines \n
}
