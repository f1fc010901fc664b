# ------------------------------------------------------------------------------
# rate.tcl   rate term of the latch on a ramp
# ------------------------------------------------------------------------------
# A latch swept slowly through its fold decides late by the slow-passage law,
# referred to the comparator's input:
#   dV = K (n phi_t)^(1/3) (S_in tau)^(2/3),   tau = C n phi_t / I
# with S_in = k S the input slope, C the latch node's capacitance and I the
# branch current at the trip. Referred to the rail, dV is divided by k.

namespace eval atalaia::rate {
    namespace export law tau fit_power fit_scale relative unit_term divider_terms

    variable exponent [expr {2.0 / 3.0}]

    # rail slopes (V/s): the static reference, two for the fit, a third for
    # the check, and the turnoff bench's 50 mV/us fall
    variable static_slope 10.0
    variable fit_slopes   {100.0 1000.0}
    variable check_slope  300.0
    variable fall_slope   5e4
    variable limit        0.30
}

proc atalaia::rate::positive {name value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$name must be a positive number, not '$value'"
    }
}

proc atalaia::rate::tau {capacitance current n phi} {
    foreach {name value} [list capacitance $capacitance current $current n $n phi_t $phi] {
        positive $name $value
    }
    expr {$capacitance * $n * $phi / $current}
}

# Rate term at the rail (V) for a rail slope (V/s) and divider ratio k.
proc atalaia::rate::law {scale n phi k slope capacitance current} {
    variable exponent
    foreach {name value} [list scale $scale k $k slope $slope] {
        positive $name $value
    }
    set time [tau $capacitance $current $n $phi]
    set input [expr {$scale * ($n * $phi) ** (1.0 - $exponent) * ($k * $slope * $time) ** $exponent}]
    expr {$input / $k}
}

# Power law a S^p through two points {slope term}; returns {a p}. The points
# may come in either order.
proc atalaia::rate::fit_power {first second} {
    lassign $first slope_1 term_1
    lassign $second slope_2 term_2
    foreach {name value} [list slope $slope_1 slope $slope_2 "rate term" $term_1 "rate term" $term_2] {
        positive $name $value
    }
    if {$slope_1 == $slope_2} {
        error "two different slopes are needed, not $slope_1 twice"
    }
    set power [expr {log($term_2 / $term_1) / log(double($slope_2) / $slope_1)}]
    set coefficient [expr {$term_1 / $slope_1 ** $power}]
    return [list $coefficient $power]
}

# Least-squares scale K of the law from measured points {slope term}, each
# against the law's value with K = 1 at that slope (unit_terms).
proc atalaia::rate::fit_scale {points unit_terms} {
    if {[llength $points] < 2 || [llength $points] != [llength $unit_terms]} {
        error "fit_scale needs two or more points, each with its unit term"
    }
    set numerator 0.0
    set denominator 0.0
    foreach point $points unit $unit_terms {
        lassign $point slope term
        positive slope $slope
        if {![string is double -strict $term]} {
            error "rate term '$term' is not a number"
        }
        positive "unit term" $unit
        set numerator [expr {$numerator + $term * $unit}]
        set denominator [expr {$denominator + $unit * $unit}]
    }
    if {$numerator <= 0} {
        error "the measured rate terms do not grow with the slope"
    }
    expr {$numerator / $denominator}
}

# The law's term with K = 1 at a slope, for the inputs of
# atalaia::solve::rate_inputs. On a fall the boost capacitor on the tail adds
# its current, the boost (its branch share of the capacitance) times the slope.
proc atalaia::rate::unit_term {inputs slope {edge both}} {
    set current [dict get $inputs current]
    if {$edge eq "fall"} {
        set current [expr {$current + [dict get $inputs boost] * $slope}]
    } elseif {$edge ne "both"} {
        error "edge must be both or fall, not '$edge'"
    }
    law 1.0 [dict get $inputs n] [dict get $inputs phi] [dict get $inputs k] $slope \
        [dict get $inputs capacitance] $current
}

# The divider's modelled delays {on off} at the rail at a slope. Its tap
# errors are modelled at 1 V/ms and 50 mV/us and grow with the slope once the
# tap has settled into its lag.
proc atalaia::rate::divider_terms {inputs slope} {
    lassign [dict get $inputs errors] rise fall fast
    set k [dict get $inputs k]
    if {$slope >= 5e4} {
        return [list 0.0 [expr {$fast / $k}]]
    }
    set scale [expr {$slope / 1e3}]
    list [expr {-$rise / $k * $scale}] [expr {$fall / $k * $scale}]
}

# Relative difference of a model figure from a simulated one.
proc atalaia::rate::relative {model simulated} {
    foreach {name value} [list model $model simulated $simulated] {
        if {![string is double -strict $value]} {
            error "$name figure '$value' is not a number"
        }
    }
    if {$simulated == 0} {
        error "the simulated figure is zero"
    }
    expr {$model / double($simulated) - 1.0}
}

# ------------------------------------------------------------------------------
# Characterisation on the trip_static bench
# ------------------------------------------------------------------------------

# Runs the sweeps and the fall at one corner. Returns a dict slope -> {v_on
# v_off}, with the fall under "fall" as {v_off_ramp t_off}.
proc atalaia::rate::simulate {kit netlist static_bench fall_bench corner workdir} {
    variable static_slope
    variable fit_slopes
    variable check_slope
    foreach bench [list $static_bench $fall_bench] {
        if {![file readable $bench]} {
            error "bench $bench not found"
        }
    }
    set channel [open $static_bench r]
    set text [read $channel]
    close $channel
    if {![string match "*\n.param sweep = 10\n*" $text]} {
        error "$static_bench has no line '.param sweep = 10'"
    }
    set jobs {}
    set slopes [concat $static_slope $fit_slopes $check_slope]
    foreach slope $slopes {
        set lines [split [string map [list "\n.param sweep = 10\n" "\n.param sweep = [expr {double($slope)}]\n"] $text] \n]
        lappend jobs [dict create folder [file join $workdir sweep_[expr {int($slope)}]] \
            deck [atalaia::ngspice::corner_deck $netlist $lines $corner vdd {}] expected {v_on v_off}]
    }
    set channel [open $fall_bench r]
    set lines [split [read $channel] \n]
    close $channel
    lappend jobs [dict create folder [file join $workdir fall] \
        deck [atalaia::ngspice::corner_deck $netlist $lines $corner vdd {cload 500f}] \
        expected {t_off v_off_ramp}]
    set result [dict create]
    foreach slope [concat $slopes fall] run [atalaia::ngspice::run_all $kit $jobs] {
        set figures [dict get $run figures]
        if {$slope eq "fall"} {
            dict set result fall [list [dict get $figures v_off_ramp] [dict get $figures t_off]]
        } else {
            dict set result $slope [list [dict get $figures v_on] [dict get $figures v_off]]
        }
    }
    return $result
}

# Fits K and checks it. measured is simulate's dict; unit is a command prefix
# that gives the law's term with K = 1 at a slope, and on the fall at the
# slope followed by the word fall; divider gives the modelled
# divider terms {on off} at the rail at a slope, each positive where it delays
# the trip. Returns a dict: power (exponent of the raw fit), scale (K), check
# and fall, each {model simulated relative}.
proc atalaia::rate::fit {measured unit divider} {
    variable static_slope
    variable fit_slopes
    variable check_slope
    variable fall_slope
    foreach slope [concat $static_slope $fit_slopes $check_slope fall] {
        if {![dict exists $measured $slope]} {
            error "no measured trip points at slope $slope"
        }
        foreach value [dict get $measured $slope] {
            if {![string is double -strict $value]} {
                error "measured figure '$value' at slope $slope is not a number"
            }
        }
    }
    lassign [dict get $measured $static_slope] on_static off_static

    # measured and modelled terms, the static sweep's own part taken off
    set unit_static [{*}$unit $static_slope]
    lassign [{*}$divider $static_slope] divider_on_static divider_off_static
    set raw {}
    set points {}
    set units {}
    foreach slope [concat $fit_slopes $check_slope] {
        lassign [dict get $measured $slope] on off
        lassign [{*}$divider $slope] divider_on divider_off
        set term [expr {(($on - $on_static) + ($off_static - $off)) / 2.0}]
        set divider_term [expr {(($divider_on - $divider_on_static) + ($divider_off - $divider_off_static)) / 2.0}]
        dict set raw $slope [list $term $divider_term]
        if {$slope != $check_slope} {
            lappend points [list $slope [expr {$term - $divider_term}]]
            lappend units [expr {[{*}$unit $slope] - $unit_static}]
        }
    }
    set first [lindex $fit_slopes 0]
    set second [lindex $fit_slopes 1]
    lassign [fit_power [list $first [lindex [dict get $raw $first] 0]] \
        [list $second [lindex [dict get $raw $second] 0]]] coefficient power
    set scale [fit_scale $points $units]

    lassign [dict get $raw $check_slope] term divider_term
    set model [expr {$scale * ([{*}$unit $check_slope] - $unit_static) + $divider_term}]
    set check [list $model $term [relative $model $term]]

    # the 50 mV/us fall: the rail where VCTR falls, below the static V_off
    lassign [dict get $measured fall] v_off_ramp t_off
    set simulated [expr {$off_static - ($v_off_ramp - $fall_slope * $t_off * 1e-6)}]
    lassign [{*}$divider $fall_slope] divider_on divider_off
    set model [expr {$scale * [{*}$unit $fall_slope fall] + $divider_off}]
    set fall [list $model $simulated [relative $model $simulated]]
    dict create power $power scale $scale check $check fall $fall
}
