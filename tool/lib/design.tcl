# ------------------------------------------------------------------------------
# design.tcl   design-file reader
# ------------------------------------------------------------------------------

namespace eval atalaia::design {
    namespace export read

    variable devices {
        sg13_hv_nmos {polarity n lmin 0.45}
        sg13_hv_pmos {polarity p lmin 0.4}
    }
    variable corner_names {tt ss ff sf fs}
}

# The design file is Tcl run in a safe interpreter that knows only the
# commands below, so a misspelt command fails where it stands.
proc atalaia::design::read {path} {
    if {![file readable $path]} {
        error "design file $path not found"
    }
    set channel [open $path r]
    set script [::read $channel]
    close $channel

    variable design [dict create path $path extraction {} mismatch {}]
    set interp [interp create -safe]
    foreach command {kit corners temperatures extraction mismatch monitor reference reference_units solver} {
        $interp alias $command atalaia::design::command_$command
    }
    set status [catch {$interp eval $script} message]
    interp delete $interp
    if {$status} {
        error "$path: $message"
    }
    foreach key {kit corners temperatures} {
        if {![dict exists $design $key]} {
            error "$path: no $key"
        }
    }
    return $design
}

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

proc atalaia::design::positive {name value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$name must be a positive number, not '$value'"
    }
    return $value
}

# Evaluates a generated Tcl file in a safe interpreter where each of names
# is a command of one argument. Returns a dict name -> that argument, for the
# names that the file gives.
proc atalaia::design::read_blocks {path names} {
    set channel [open $path r]
    set script [::read $channel]
    close $channel
    set interp [interp create -safe]
    variable blocks [dict create]
    foreach name $names {
        $interp alias $name atalaia::design::collect_block $name
    }
    set status [catch {$interp eval $script} message]
    interp delete $interp
    if {$status} {
        error "$path: $message"
    }
    return $blocks
}

proc atalaia::design::collect_block {name body} {
    variable blocks
    dict set blocks $name $body
}

proc atalaia::design::options {command given allowed} {
    if {[llength $given] % 2} {
        error "$command: options come in name and value pairs"
    }
    foreach {name value} $given {
        if {$name ni $allowed} {
            error "$command: unknown option $name (allowed: [join $allowed {, }])"
        }
    }
    foreach name $allowed {
        if {![dict exists $given $name]} {
            error "$command: no $name"
        }
    }
    return $given
}

proc atalaia::design::device {name} {
    variable devices
    if {![dict exists $devices $name]} {
        error "unknown device $name (known: [join [dict keys $devices] {, }])"
    }
    return [dict get $devices $name]
}

# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

proc atalaia::design::command_kit {name} {
    variable design
    dict set design kit $name
}

proc atalaia::design::command_corners {names} {
    variable design
    variable corner_names
    if {[llength $names] == 0} {
        error "corners: none given"
    }
    foreach name $names {
        if {$name ni $corner_names} {
            error "corners: unknown corner $name (known: [join $corner_names {, }])"
        }
    }
    dict set design corners $names
}

proc atalaia::design::command_temperatures {values} {
    variable design
    if {[llength $values] == 0} {
        error "temperatures: none given"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value < -55 || $value > 150} {
            error "temperatures: '$value' is not a temperature from -55 C to 150 C"
        }
    }
    dict set design temperatures $values
}

proc atalaia::design::command_extraction {name args} {
    variable design
    set info [device $name]
    set given [options "extraction $name" $args {width lengths vds sweep}]
    positive "extraction $name width" [dict get $given width]
    positive "extraction $name vds" [dict get $given vds]
    if {[llength [dict get $given lengths]] == 0} {
        error "extraction $name: no lengths"
    }
    foreach length [dict get $given lengths] {
        positive "extraction $name length" $length
        if {$length < [dict get $info lmin]} {
            error "extraction $name: length $length um is below the device's [dict get $info lmin] um"
        }
    }
    lassign [dict get $given sweep] start stop step
    if {[llength [dict get $given sweep]] != 3 || ![string is double -strict $start]
            || ![string is double -strict $stop] || $stop <= $start} {
        error "extraction $name: sweep must be {start stop step} with stop above start"
    }
    positive "extraction $name sweep step" $step
    set points [expr {int(round(($stop - $start) / $step)) + 1}]
    if {$points < 50 || $points > 5000} {
        error "extraction $name: $points sweep points; 50 to 5000 are allowed"
    }
    dict set design extraction $name [dict merge $given $info]
}

proc atalaia::design::command_mismatch {name args} {
    variable design
    set info [device $name]
    set given [options "mismatch $name" $args {sizes seeds}]
    set seeds [dict get $given seeds]
    if {![string is integer -strict $seeds] || $seeds < 10 || $seeds > 200} {
        error "mismatch $name: seeds must be an integer from 10 to 200"
    }
    set areas {}
    foreach size [dict get $given sizes] {
        if {[llength $size] != 2} {
            error "mismatch $name: size '$size' is not {W L}"
        }
        lassign $size width length
        positive "mismatch $name width" $width
        positive "mismatch $name length" $length
        if {$length < [dict get $info lmin]} {
            error "mismatch $name: length $length um is below the device's [dict get $info lmin] um"
        }
        lappend areas [expr {$width * $length}]
    }
    if {[llength [lsort -unique -real $areas]] < 3} {
        error "mismatch $name: at least three gate areas are needed for the fit"
    }
    dict set design mismatch $name [dict merge $given $info]
}

# Hand-sized monitor: reference, divider ratio, mirror ratio B, tail current
# and the devices as {model W L} in um.
proc atalaia::design::command_monitor {args} {
    variable design
    set given [options monitor $args {vref k B tail_current pair tail mirror}]
    positive "monitor vref" [dict get $given vref]
    set k [dict get $given k]
    if {![string is double -strict $k] || $k <= 0 || $k >= 1} {
        error "monitor: k must lie between 0 and 1, not '$k'"
    }
    set b [dict get $given B]
    if {![string is double -strict $b] || $b < 1} {
        error "monitor: B must be 1 or more, not '$b'"
    }
    set current [dict get $given tail_current]
    if {![string is double -strict $current] || $current <= 0} {
        error "monitor: tail_current must be a positive current in A, not '$current'"
    }
    foreach part {pair tail mirror} {
        set entry [dict get $given $part]
        if {[llength $entry] != 3} {
            error "monitor: $part must be {model W L}, not '$entry'"
        }
        lassign $entry model width length
        set info [device $model]
        positive "monitor $part W" $width
        positive "monitor $part L" $length
        if {$length < [dict get $info lmin]} {
            error "monitor: $part length $length um is below the device's [dict get $info lmin] um"
        }
        dict set given $part [dict create model $model W $width L $length polarity [dict get $info polarity]]
    }
    dict set design monitor $given
}

# The small reference: the pair {model W L} and its ratio, the resistor and
# diode strings {model W L units}, the table length that stands for the long
# strings, and the loop current targeted by the first-cut sizing (A).
proc atalaia::design::command_reference {args} {
    variable design
    set given [options reference $args {pair pair_ratio resistor diode table_length target_current}]
    lassign [dict get $given pair] model width length
    if {[llength [dict get $given pair]] != 3} {
        error "reference: pair must be {model W L}"
    }
    device $model
    positive "reference pair W" $width
    positive "reference pair L" $length
    set ratio [dict get $given pair_ratio]
    if {![string is integer -strict $ratio] || $ratio < 2} {
        error "reference: pair_ratio must be an integer of 2 or more, not '$ratio'"
    }
    foreach part {resistor diode} {
        set entry [dict get $given $part]
        if {[llength $entry] != 4} {
            error "reference: $part must be {model W L units}, not '$entry'"
        }
        lassign $entry model width length units
        device $model
        positive "reference $part W" $width
        positive "reference $part L" $length
        if {![string is integer -strict $units] || $units < 1} {
            error "reference: $part units must be a positive integer, not '$units'"
        }
    }
    positive "reference table_length" [dict get $given table_length]
    positive "reference target_current" [dict get $given target_current]
    dict set design reference $given
}

# Unit groups of the reference cell: each group {model W L {device names}}
# with its least unit, the sigma target of VREF (V) and the grid that unit
# sides are rounded to (um).
proc atalaia::design::command_reference_units {args} {
    variable design
    set given [options reference_units $args {groups sigma_target grid}]
    set groups [dict get $given groups]
    if {[catch {dict size $groups} count] || $count == 0} {
        error "reference_units: groups must be a list of names and {model W L {devices}}"
    }
    dict for {group entry} $groups {
        if {[llength $entry] != 4} {
            error "reference_units: group $group must be {model W L {devices}}, not '$entry'"
        }
        lassign $entry model width length names
        device $model
        positive "reference_units $group W" $width
        positive "reference_units $group L" $length
        if {[llength $names] == 0} {
            error "reference_units: group $group names no device"
        }
    }
    positive "reference_units sigma_target" [dict get $given sigma_target]
    positive "reference_units grid" [dict get $given grid]
    dict set design reference_units $given
}

# The solver's grid and its fixed choices.
proc atalaia::design::command_solver {args} {
    variable design
    set keys {pair_types pair_units pair_counts tail_unit tail_units b_values unit_limit
        mirror_units stack_sizes element tap_capacitances inner_shunt inner_shunt_tolerance tap_wiring
        oxide_capacitance load_capacitance node_capacitance rate_scale mirror_efficiency mismatch_sigmas reference_mirror
        boost_unit boost_units boost_oxide divider_parasitics layout_offsets}
    set given [options solver $args $keys]
    foreach type [dict get $given pair_types] {
        if {$type ni {n p}} {
            error "solver: pair type '$type' is neither n nor p"
        }
    }
    foreach key {pair_units mirror_units} {
        foreach unit [dict get $given $key] {
            if {[llength $unit] != 2} {
                error "solver: $key entry '$unit' is not {W L}"
            }
            positive "solver $key W" [lindex $unit 0]
            positive "solver $key L" [lindex $unit 1]
            if {[lindex $unit 1] < 0.45} {
                error "solver: $key length [lindex $unit 1] um is below 0.45 um"
            }
        }
    }
    foreach key {pair_counts tail_units stack_sizes} {
        foreach value [dict get $given $key] {
            if {![string is integer -strict $value] || $value < 1} {
                error "solver: $key entry '$value' is not a positive integer"
            }
        }
    }
    foreach value [dict get $given stack_sizes] {
        if {$value < 2} {
            error "solver: a stack needs two or more elements, not $value"
        }
    }
    foreach value [dict get $given b_values] {
        if {![string is double -strict $value] || $value < 1} {
            error "solver: B '$value' must be 1 or more"
        }
    }
    foreach value [dict get $given tap_capacitances] {
        positive "solver tap capacitance" $value
    }
    lassign [dict get $given element] model width length
    device $model
    positive "solver element W" $width
    positive "solver element L" $length
    lassign [dict get $given reference_mirror] model width length
    device $model
    positive "solver reference_mirror W" $width
    positive "solver reference_mirror L" $length
    set unit [dict get $given boost_unit]
    if {[llength $unit] != 2} {
        error "solver: boost_unit '$unit' is not {W L}"
    }
    positive "solver boost_unit W" [lindex $unit 0]
    positive "solver boost_unit L" [lindex $unit 1]
    set count [dict get $given boost_units]
    if {![string is integer -strict $count] || $count < 0} {
        error "solver: boost_units must be an integer of 0 or more, not '$count'"
    }
    foreach key {oxide_capacitance mismatch_sigmas load_capacitance node_capacitance rate_scale boost_oxide} {
        positive "solver $key" [dict get $given $key]
    }
    set efficiency [dict get $given mirror_efficiency]
    if {![string is double -strict $efficiency] || $efficiency <= 0 || $efficiency > 1} {
        error "solver: mirror_efficiency must lie above 0 and at most 1, not '$efficiency'"
    }
    foreach key {inner_shunt inner_shunt_tolerance tap_wiring} {
        set value [dict get $given $key]
        if {![string is double -strict $value] || $value < 0} {
            error "solver: $key must be zero or more, not '$value'"
        }
    }
    set parasitics [dict get $given divider_parasitics]
    if {[string trim $parasitics] ne ""} {
        set sizes [lsort -unique [dict get $given stack_sizes]]
        if {[llength $sizes] != 1} {
            error "solver: divider_parasitics are measured on one stack, but stack_sizes is '$sizes'"
        }
        if {[catch {atalaia::divider::check_parasitics $parasitics $sizes} message]} {
            error "solver: $message"
        }
    }
    set seen {}
    foreach entry [dict get $given layout_offsets] {
        if {[llength $entry] != 5} {
            error "solver: layout_offsets entry '$entry' is not {corner on_static off_static on off}"
        }
        set corner [lindex $entry 0]
        if {$corner in $seen} {
            error "solver: layout_offsets gives corner $corner twice"
        }
        lappend seen $corner
        foreach value [lrange $entry 1 end] {
            if {![string is double -strict $value] || abs($value) > 0.5} {
                error "solver: layout_offsets of $corner holds '$value', not a shift in V within 0.5 V"
            }
        }
    }
    set limit [dict get $given unit_limit]
    if {![string is integer -strict $limit] || $limit < 1} {
        error "solver: unit_limit must be a positive integer, not '$limit'"
    }
    set stacks {}
    foreach n [dict get $given stack_sizes] {
        for {set m 1} {$m < $n} {incr m} {
            lappend stacks [list $m $n]
        }
    }
    dict set given stacks $stacks
    dict set design solver $given
}
