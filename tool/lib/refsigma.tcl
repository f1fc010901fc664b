# ------------------------------------------------------------------------------
# refsigma.tcl   sigma of VREF from each device's threshold sensitivity
# ------------------------------------------------------------------------------
# The reference is solved by ngspice at its operating point with a rail of
# 2.0 V. Every MOS device of the subcircuit gets a source of its own in
# series with its gate, which shifts its threshold. One ngspice run steps each
# source by plus and minus delta in turn and prints VREF, so that
#   S_i     = dVREF / dV_T,i            (central difference)
#   sigma^2 = sum_i (S_i A_VT / sqrt(2 W_i L_i m_i))^2
# with A_VT the pair coefficient of the device's model from the tool's
# mismatch table (a pair's difference holds two devices, hence sqrt 2). The
# current-factor mismatch is left out: at the loop's weak-inversion levels a
# device's A_beta is worth under a tenth of a millivolt of threshold.
# A self-biased loop also has a state without current, so the operating
# point is checked against a transient start-up: the rail rises at 1 V/ms
# and is held for 2 ms.

namespace eval atalaia::refsigma {
    namespace export deck predict monte_carlo
}

# MOS devices of a subcircuit read by atalaia::spice::read_subckt: a list of
# dicts name, model, area (um^2, W L m) and nets.
proc atalaia::refsigma::mos_devices {subckt} {
    set result {}
    foreach device [dict get $subckt devices] {
        set model [dict get $device model]
        if {$model ni {sg13_hv_nmos sg13_hv_pmos}} {
            continue
        }
        if {[llength [dict get $device nets]] != 4} {
            error "device [dict get $device name] has [llength [dict get $device nets]] nets, not d g s b"
        }
        set params [dict get $device params]
        foreach key {w l} {
            if {![dict exists $params $key]} {
                error "device [dict get $device name] has no $key"
            }
        }
        set m [expr {[dict exists $params m] ? [dict get $params m] : 1}]
        set area [expr {[dict get $params w] * [dict get $params l] * $m * 1e12}]
        lappend result [dict create name [dict get $device name] model $model \
            area $area w [dict get $params w] l [dict get $params l] nets [dict get $device nets]]
    }
    if {[llength $result] == 0} {
        error "the subcircuit holds no sg13_hv_nmos or sg13_hv_pmos device"
    }
    return $result
}

# The subcircuit's text with a gate source on each MOS device. Returns a list
# {text parameter_names}.
proc atalaia::refsigma::shifted_subckt {path name} {
    set subckt [atalaia::spice::read_subckt $path $name]
    set devices [mos_devices $subckt]
    set lines [list ".subckt $name [join [dict get $subckt ports]]"]
    set parameters {}
    set index 0
    foreach device [dict get $subckt devices] {
        set words [regexp -all -inline {\S+} [device_text $path $device]]
        set model [dict get $device model]
        if {$model in {sg13_hv_nmos sg13_hv_pmos}} {
            incr index
            set gate [lindex $words 2]
            set inner "atalaia_g$index"
            set parameter "atalaia_d$index"
            set width "atalaia_w$index"
            lappend parameters $parameter $width
            lappend lines "Vatalaia_os$index $gate $inner \{$parameter\}"
            lset words 2 $inner
            set position [lsearch -nocase -regexp $words {^w=}]
            if {$position < 0} {
                error "device [dict get $device name] has no w"
            }
            set value [atalaia::spice::number [string range [lindex $words $position] 2 end]]
            lset words $position "w=\{$value*(1+$width)\}"
        }
        lappend lines [join $words]
    }
    lappend lines ".ends $name"
    return [list [join $lines \n] $parameters $devices]
}

# The device's whole logical line, as read from the file.
proc atalaia::refsigma::device_text {path device} {
    foreach entry [atalaia::spice::logical_lines $path] {
        lassign $entry number text
        if {$number == [dict get $device line]} {
            return $text
        }
    }
    error "$path: line [dict get $device line] not found"
}

# Top-level names of the subcircuit's nets for the instance line: ports by
# position, inner nets as instance.net. Returns a dict subcircuit net -> name.
proc atalaia::refsigma::net_names {subckt instance} {
    set words [regexp -all -inline {\S+} $instance]
    set ports [dict get $subckt ports]
    if {[llength $words] != [llength $ports] + 2} {
        error "the instance line '$instance' does not connect the [llength $ports] ports"
    }
    set prefix [string tolower [lindex $words 0]]
    set names [dict create]
    foreach port $ports net [lrange $words 1 end-1] {
        dict set names $port [string tolower $net]
    }
    foreach device [dict get $subckt devices] {
        foreach net [dict get $device nets] {
            if {![dict exists $names $net] && ![string is double -strict $net]} {
                dict set names $net $prefix.[string tolower $net]
            }
        }
    }
    return $names
}

# The deck's head: corner, parameters at zero, the shifted subcircuit, the
# rail (a 1 V/ms rise held for 2 ms, at rail in DC) and the instance.
proc atalaia::refsigma::head {title text parameters instance corner rail} {
    set values {}
    foreach parameter $parameters {
        lappend values "$parameter=0"
    }
    set end [expr {$rail * 1e-3 + 2e-3}]
    return [list $title \
        ".lib cornerMOShv.lib mos_[dict get $corner process]" \
        ".lib cornerCAP.lib cap_[dict get $corner cap]" \
        ".lib cornerRES.lib res_[dict get $corner res]" \
        ".temp [dict get $corner temp]" \
        ".options reltol=1e-4" \
        ".param [join $values]" \
        $text \
        "VRAIL VDC 0 DC $rail PWL(0 0 [expr {$rail * 1e-3}] $rail $end $rail)" \
        $instance]
}

# The start-up deck: the rail's rise and hold. It prints the settled output
# (settled) and each net of the subcircuit at the end of the hold (node_1
# ...), because an operating point from scratch can land in the state without
# current. Returns {text nets}, nets in the order of node_1 ...
proc atalaia::refsigma::start_deck {path name instance output corner rail} {
    lassign [shifted_subckt $path $name] text parameters devices
    set names [net_names [atalaia::spice::read_subckt $path $name] $instance]
    set end [expr {$rail * 1e-3 + 2e-3}]
    set lines [head "* atalaia refsigma: start-up of $output" $text $parameters $instance $corner $rail]
    lappend lines ".control" "tran 1u $end" \
        "meas tran settled find v($output) at=[expr {$end - 0.01e-3}]" \
        "echo \"settled = \$&settled\""
    set nets {}
    set index 0
    dict for {net node} $names {
        if {$node eq "0"} {
            continue
        }
        incr index
        lappend nets $node
        lappend lines "meas tran node_$index find v($node) at=[expr {$end - 0.01e-3}]" \
            "echo \"node_$index = \$&node_$index\""
    }
    lappend lines ".endc" ".end"
    return [list [join $lines \n] $nets]
}

# The step deck: every net held near the settled state by .nodeset, the
# operating point, then each device's threshold stepped by plus and minus
# delta (V) and its width by plus and minus delta / 0.2 V (1 % for 2 mV), one
# operating point each. nodesets is a dict node -> V. Only the devices first
# to last (from 1) are stepped, so that the steps can run in parallel.
proc atalaia::refsigma::step_deck {path name instance output corner delta rail nodesets {first 1} {last end}} {
    lassign [shifted_subckt $path $name] text parameters devices
    set lines [head "* atalaia refsigma: threshold and width sensitivity of $output" \
        $text $parameters $instance $corner $rail]
    set held {}
    dict for {node value} $nodesets {
        lappend held "v($node)=$value"
    }
    lappend lines ".nodeset [join $held]" ".control" "op" "echo \"nominal = \$&v($output)\""
    set index 0
    foreach {threshold width} $parameters {
        incr index
        if {$index < $first || ($last ne "end" && $index > $last)} {
            continue
        }
        foreach {parameter step kind} [list $threshold $delta "" $width [expr {$delta / 0.2}] w] {
            foreach {sign label} {1 up -1 down} {
                lappend lines "alterparam $parameter = [expr {$sign * $step}]" "reset" "op" \
                    "echo \"$kind${label}_$index = \$&v($output)\""
            }
            lappend lines "alterparam $parameter = 0"
        }
    }
    lappend lines ".endc" ".end"
    return [list [join $lines \n] $devices]
}

# The kit's mismatch parameters of a model from its ngspice mismatch library:
# a dict delvto (V um), factuo (um), dw and dl (m).
proc atalaia::refsigma::kit_mismatch {kit model} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $kit libs.tech ngspice models sg13g2_moshv_mismatch.lib]
    if {![file readable $path]} {
        error "kit $kit: no $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub {^sg13_} $model {sg13g2_} stem
    set result [dict create]
    foreach key {delvto factuo dw dl} {
        if {![regexp -line "^\\.param\\s+${stem}_${key}_mm\\s*=\\s*(\\S+)" $text -> value]
                || ![string is double -strict $value]} {
            error "$path: no number for ${stem}_${key}_mm"
        }
        dict set result $key $value
    }
    return $result
}

# Sensitivities and sigma from one run's figures. devices as mos_devices
# gives them, mismatch a dict model -> kit_mismatch of it. The threshold's
# sigma is delvto / sqrt(W L m) and the current factor's the sum in
# quadrature of factuo / sqrt(W L m), dw / W and dl / L, as the kit's library
# draws them. Returns a dict: vref, sigma (V) and contributions, a list of
# {name S_VT S_beta sigma_V} in device order, S_beta in V per unit of
# relative width.
proc atalaia::refsigma::from_figures {figures devices mismatch delta} {
    foreach key {settled nominal} {
        if {![dict exists $figures $key]} {
            error "no figure $key in the sensitivity run"
        }
    }
    set nominal [dict get $figures nominal]
    set settled [dict get $figures settled]
    check_state $nominal $settled "the operating point"
    set variance 0.0
    set contributions {}
    set index 0
    foreach device $devices {
        incr index
        foreach key [list up_$index down_$index wup_$index wdown_$index] {
            if {![dict exists $figures $key]} {
                error "no figure $key in the sensitivity run"
            }
        }
        foreach key [list up_$index down_$index wup_$index wdown_$index] {
            # a step of a few millivolts moves VREF by tens at most; more is
            # another state of the loop, not a sensitivity
            if {abs([dict get $figures $key] - $nominal) > 0.1} {
                error [format "the step %s of device %s left the state (%.4f V against %.4f V)" \
                    $key [dict get $device name] [dict get $figures $key] $nominal]
            }
        }
        set model [dict get $device model]
        if {![dict exists $mismatch $model]} {
            error "no mismatch parameters for $model"
        }
        set kit [dict get $mismatch $model]
        set area [dict get $device area]
        set sigma_vt [expr {[dict get $kit delvto] / sqrt($area)}]
        set sigma_beta [expr {sqrt(([dict get $kit factuo] / sqrt($area)) ** 2
            + ([dict get $kit dw] / [dict get $device w]) ** 2
            + ([dict get $kit dl] / [dict get $device l]) ** 2)}]
        set slope [expr {([dict get $figures up_$index] - [dict get $figures down_$index]) / (2.0 * $delta)}]
        set step [expr {$delta / 0.2}]
        set beta [expr {([dict get $figures wup_$index] - [dict get $figures wdown_$index]) / (2.0 * $step)}]
        set part [expr {sqrt(($slope * $sigma_vt) ** 2 + ($beta * $sigma_beta) ** 2)}]
        set variance [expr {$variance + $part ** 2}]
        lappend contributions [list [dict get $device name] $slope $beta $part]
    }
    return [dict create vref $nominal sigma [expr {sqrt($variance)}] contributions $contributions]
}

# Runs the two decks at one corner. Returns the dict of from_figures.
proc atalaia::refsigma::predict {kit path name instance output corner workdir {delta 2e-3} {rail 2.0}} {
    lassign [start_deck $path $name $instance $output $corner $rail] text nets
    set expected {settled}
    for {set index 1} {$index <= [llength $nets]} {incr index} {
        lappend expected node_$index
    }
    set start [dict get [lindex [atalaia::ngspice::run_all $kit \
        [list [dict create folder [file join $workdir start] deck $text expected $expected]]] 0] figures]
    set nodesets [dict create]
    set index 0
    foreach net $nets {
        incr index
        dict set nodesets $net [dict get $start node_$index]
    }

    # the steps in chunks of eight devices, one ngspice run each
    set devices [mos_devices [atalaia::spice::read_subckt $path $name]]
    set mismatch [dict create]
    foreach device $devices {
        set model [dict get $device model]
        if {![dict exists $mismatch $model]} {
            dict set mismatch $model [kit_mismatch $kit $model]
        }
    }
    set jobs {}
    for {set first 1} {$first <= [llength $devices]} {incr first 8} {
        set last [expr {min($first + 7, [llength $devices])}]
        lassign [step_deck $path $name $instance $output $corner $delta $rail $nodesets $first $last] text
        set expected {nominal}
        for {set index $first} {$index <= $last} {incr index} {
            lappend expected up_$index down_$index wup_$index wdown_$index
        }
        lappend jobs [dict create folder [file join $workdir steps$first] deck $text expected $expected]
    }
    set figures [dict create]
    foreach result [atalaia::ngspice::run_all $kit $jobs] {
        set part [dict get $result figures]
        if {[dict exists $figures nominal]} {
            check_state [dict get $part nominal] [dict get $figures nominal] "the operating point of a parallel run"
        }
        set figures [dict merge $figures $part]
    }
    dict set figures settled [dict get $start settled]
    return [from_figures $figures $devices $mismatch $delta]
}

# Fails unless an operating point lies within 1 mV of the settled start-up.
proc atalaia::refsigma::check_state {value settled what} {
    if {abs($value - $settled) > 1e-3} {
        error [format "%s (%.4f V) is not the state that the start-up reaches (%.4f V)" \
            $what $value $settled]
    }
}

# ------------------------------------------------------------------------------
# Monte Carlo
# ------------------------------------------------------------------------------

# The settled VREF of the sensitivity deck's start-up, with the kit's
# mismatch library, over the seeds first to first + samples - 1, one ngspice
# run each. Returns a dict: values (V, in seed order), mean and sigma (V).
proc atalaia::refsigma::monte_carlo {kit path name instance output corner samples workdir {first 1} {rail 2.0}} {
    if {![string is integer -strict $samples] || $samples < 2} {
        error "samples must be a whole number of at least 2, not '$samples'"
    }
    set subckt [atalaia::spice::read_subckt $path $name]
    mos_devices $subckt
    set end [expr {$rail * 1e-3 + 2e-3}]
    set text [join [list "* atalaia refsigma: Monte Carlo of $output" \
        ".lib cornerMOShv.lib mos_[dict get $corner process]_mismatch" \
        ".lib cornerCAP.lib cap_[dict get $corner cap]" \
        ".lib cornerRES.lib res_[dict get $corner res]" \
        ".temp [dict get $corner temp]" \
        ".options reltol=1e-4" \
        ".include [file normalize $path]" \
        "VRAIL VDC 0 PWL(0 0 [expr {$rail * 1e-3}] $rail $end $rail)" \
        $instance \
        ".control" \
        "tran 1u $end" \
        "meas tran settled find v($output) at=[expr {$end - 0.01e-3}]" \
        "echo \"settled = \$&settled\"" \
        ".endc" ".end"] \n]
    set jobs {}
    for {set seed $first} {$seed < $first + $samples} {incr seed} {
        lappend jobs [dict create folder [file join $workdir seed$seed] deck $text \
            expected settled seed $seed]
    }
    set values {}
    foreach result [atalaia::ngspice::run_all $kit $jobs] {
        lappend values [dict get $result figures settled]
    }
    return [dict merge [statistics $values] [dict create values $values]]
}

# Mean and sample sigma of a list of numbers.
proc atalaia::refsigma::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a sigma needs at least 2 values, not $count"
    }
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [dict create mean $mean sigma [expr {sqrt($squares / ($count - 1))}]]
}

# ------------------------------------------------------------------------------
# Unit sizing
# ------------------------------------------------------------------------------

# The group of a device: the group whose list holds its name, or the name
# before a string's _index. groups is a dict group -> list of names.
proc atalaia::refsigma::group_of {name groups} {
    dict for {group names} $groups {
        foreach stem $names {
            if {$name eq $stem || [string match ${stem}_* $name]} {
                return $group
            }
        }
    }
    return ""
}

# Variance (V^2) and gate area (um^2) of each group from a prediction.
# Returns a dict group -> {variance area}.
proc atalaia::refsigma::group_totals {prediction devices groups} {
    set totals [dict create]
    dict for {group names} $groups {
        dict set totals $group {0.0 0.0}
    }
    foreach contribution [dict get $prediction contributions] device $devices {
        set group [group_of [lindex $contribution 0] $groups]
        if {$group eq ""} {
            continue
        }
        lassign [dict get $totals $group] variance area
        dict set totals $group [list [expr {$variance + [lindex $contribution 3] ** 2}] \
            [expr {$area + [dict get $device area]}]]
    }
    dict for {group total} $totals {
        if {[lindex $total 1] <= 0} {
            error "no device of the reference belongs to group $group"
        }
    }
    return $totals
}

# Area scales of the groups for the least gate area whose variance sum is
# target^2, no scale below 1. A group scaled by a at constant W/L keeps its
# sensitivities and divides its variance by a, so the optimum is
#   a_g = sqrt(V_g / A_g) sum_h sqrt(V_h A_h) / (target^2 - fixed variance)
# over the groups left free. A group held at 1 has V_g below the budget
# that freed it, so the budget left stays positive. Returns a dict group ->
# scale.
proc atalaia::refsigma::scales {totals target} {
    if {![string is double -strict $target] || $target <= 0} {
        error "the sigma target must be a positive number, not '$target'"
    }
    set fixed [dict create]
    while 1 {
        set budget [expr {$target ** 2}]
        set sum 0.0
        dict for {group total} $totals {
            lassign $total variance area
            if {[dict exists $fixed $group]} {
                set budget [expr {$budget - $variance}]
            } else {
                set sum [expr {$sum + sqrt($variance * $area)}]
            }
        }
        set result [dict create]
        set changed 0
        dict for {group total} $totals {
            lassign $total variance area
            if {[dict exists $fixed $group]} {
                dict set result $group 1.0
                continue
            }
            set scale [expr {sqrt($variance / $area) * $sum / $budget}]
            if {$scale < 1.0} {
                dict set fixed $group 1
                set changed 1
            }
            dict set result $group $scale
        }
        if {!$changed} {
            return $result
        }
    }
}

# A unit {W L} scaled in area by scale at constant W/L, each side rounded
# up to grid (um).
proc atalaia::refsigma::scaled_unit {unit scale grid} {
    lassign $unit width length
    set factor [expr {sqrt($scale)}]
    set result {}
    foreach side [list $width $length] {
        lappend result [expr {ceil($side * $factor / $grid - 1e-9) * $grid}]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Reference sizing file
# ------------------------------------------------------------------------------

# Reads reference_units {group {W L} ...} and reference_sigma from a
# generated reference sizing. Returns a dict units, sigma.
proc atalaia::refsigma::read_sizing {path} {
    if {![file readable $path]} {
        error "reference sizing $path not found"
    }
    set found [atalaia::design::read_blocks $path {reference_units reference_sigma}]
    foreach name {reference_units reference_sigma} {
        if {![dict exists $found $name]} {
            error "$path: no $name"
        }
    }
    set units [dict get $found reference_units]
    if {[catch {dict size $units}]} {
        error "$path: reference_units is not a list of groups and units"
    }
    return [dict create units $units sigma [dict get $found reference_sigma]]
}

proc atalaia::refsigma::write_sizing {path command units sigma totals scales} {
    set lines [list "# [string repeat - 78]" \
        "# [file tail $path]   unit sizes of the small reference" \
        "# [string repeat - 78]" \
        "# Generated by `$command`. Do not edit." "" \
        "# group, unit W and L (um), at the area scale that the sigma target asks" \
        "reference_units \{"]
    dict for {group unit} $units {
        lappend lines [format "    %-8s \{%s %s\}" $group {*}$unit]
    }
    lappend lines "\}" "" \
        "# sigma of VREF (V) predicted on the netlist with these units" \
        [format "reference_sigma %.4e" $sigma] "" \
        "# group, variance (mV^2) and gate area (um^2) at the least units, scale"
    dict for {group total} $totals {
        lassign $total variance area
        lappend lines [format "#   %-8s %8.2f %8.1f %6.3f" $group [expr {$variance * 1e6}] $area \
            [dict get $scales $group]]
    }
    file mkdir [file dirname $path]
    set channel [open $path.new w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.new $path
}
