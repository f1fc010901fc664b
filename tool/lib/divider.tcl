# ------------------------------------------------------------------------------
# divider.tcl   compensated diode-stack divider: current, lag, mismatch
# ------------------------------------------------------------------------------
# N equal diode-connected PMOS elements, each in its own well tied to its
# source, share the rail, and the tap sits m elements above VSS, so k = m / N.

namespace eval atalaia::divider {
    namespace export element_current element_conductance check_parasitics tap_sigma
}

# Current of one element (A) at the voltage v across it. device is a dict of
# i_s (of the element), n and vt0 (magnitude).
proc atalaia::divider::element_current {device v celsius} {
    set phi [atalaia::equations::phi_t $celsius]
    set level [atalaia::equations::F_inverse [expr {($v - [dict get $device vt0]) / ([dict get $device n] * $phi)}]]
    return [expr {[dict get $device i_s] * $level}]
}

# Small-signal conductance of one element (S): dI/dV = I_S / (n phi_t F'(i)).
proc atalaia::divider::element_conductance {device v celsius} {
    set phi [atalaia::equations::phi_t $celsius]
    set level [atalaia::equations::F_inverse [expr {($v - [dict get $device vt0]) / ([dict get $device n] * $phi)}]]
    set root [expr {sqrt($level + 1.0)}]
    # F'(i) = 1 / (2 root) + 1 / (2 root (root - 1))
    set slope [expr {1.0 / (2.0 * $root) + 1.0 / (2.0 * $root * ($root - 1.0))}]
    return [expr {[dict get $device i_s] / ([dict get $device n] * $phi * $slope)}]
}


proc atalaia::divider::check_stack {m n} {
    if {![string is integer -strict $m] || ![string is integer -strict $n] || $m < 1 || $m >= $n} {
        error "tap $m of $n elements is not a stack tap"
    }
}


# Checks measured capacitors {a b farads} on a stack of n elements, where
# node 0 is VSS, n the rail and 1 .. n-1 the inner nodes.
proc atalaia::divider::check_parasitics {parasitics n} {
    if {![string is list $parasitics]} {
        error "divider parasitics '$parasitics' are not a list of {node node farads}"
    }
    foreach entry $parasitics {
        if {![string is list $entry] || [llength $entry] != 3} {
            error "divider parasitic '$entry' is not {node node farads}"
        }
        lassign $entry a b value
        foreach node [list $a $b] {
            if {![string is integer -strict $node] || $node < 0 || $node > $n} {
                error "divider parasitic '$entry': node '$node' is not one of 0 to $n"
            }
        }
        if {$a == $b} {
            error "divider parasitic '$entry' joins a node to itself"
        }
        if {![string is double -strict $value] || $value < 0} {
            error "divider parasitic '$entry': '$value' is not a capacitance"
        }
    }
}





# The error e of de/dt = drive - e / tau over a ramp of the rail, stepped in
# rail steps no larger than step (V), with tau = c / (g_scale g) and g the
# conductance of one element at the present rail over n elements.
proc atalaia::divider::lag {device n celsius v_start v_end slope step c g_scale drive} {
    if {$slope == 0 || ($v_end - $v_start) * $slope < 0} {
        error "a ramp from $v_start V to $v_end V cannot have slope $slope V/s"
    }
    set steps [expr {max(1, int(ceil(abs($v_end - $v_start) / $step)))}]
    set dv [expr {($v_end - $v_start) / $steps}]
    set dt [expr {abs($dv / $slope)}]
    set error 0.0
    for {set i 1} {$i <= $steps} {incr i} {
        set v [expr {$v_start + ($i - 0.5) * $dv}]
        set g [element_conductance $device [expr {max($v, 1e-3) / $n}] $celsius]
        set tau [expr {$c / ($g_scale * $g)}]
        set a [expr {exp(-$dt / $tau)}]
        set error [expr {$error * $a + $drive * $tau * (1.0 - $a)}]
    }
    return $error
}

# Sigma of the tap voltage from element mismatch (V): the tap sums the lower
# m elements while the whole stack must sum to the rail.
proc atalaia::divider::tap_sigma {sigma_element m n} {
    check_stack $m $n
    return [expr {$sigma_element * sqrt(double($m) * ($n - $m) / $n)}]
}

# ------------------------------------------------------------------------------
# Tap capacitors
# ------------------------------------------------------------------------------
# The stack without element capacitors, and one capacitor from the tap to
# each rail. Every other node of the stack carries a shunt to VSS (its well
# and wiring) whose charge passes partly through the tap: node j below the tap
# draws the share j/m of its current from the tap, a node above it the share
# (n - j)/(n - m). Seen from the tap, each shunt s is a load s (j/n) share / k
# to VSS, which the lower capacitor is made smaller by.

namespace eval atalaia::divider {
    namespace export inner_load tap_capacitors tap_ramp_error tap_ratio
}

proc atalaia::divider::inner_weight {m n} {
    check_stack $m $n
    set weight 0.0
    for {set j 1} {$j < $n} {incr j} {
        if {$j != $m} {
            set weight [expr {$weight + double($j) / $n * [tap_share $j $m $n]}]
        }
    }
    return $weight
}

# Share of a node's ramp current that the tap supplies: j/m below the tap,
# (n - j)/(n - m) above it, all of it at the tap, none at the rails.
proc atalaia::divider::tap_share {j m n} {
    if {$j <= 0 || $j >= $n} {
        return 0.0
    }
    if {$j == $m} {
        return 1.0
    }
    expr {$j < $m ? double($j) / $m : double($n - $j) / ($n - $m)}
}

# Tap load (F) of a shunt s to VSS on every inner node other than the tap,
# and of measured capacitors {a b farads} (nodes 0 for VSS to n for the rail)
# anywhere on the stack. A capacitor from node a to node b draws
# c (k_a - k_b) of the ramp's slope at a, and the tap supplies its share.
proc atalaia::divider::inner_load {m n shunt {parasitics {}}} {
    check_stack $m $n
    if {![string is double -strict $shunt] || $shunt < 0} {
        error "inner shunt '$shunt' is not a capacitance"
    }
    check_parasitics $parasitics $n
    set charge [expr {$shunt * [inner_weight $m $n]}]
    foreach entry $parasitics {
        lassign $entry a b value
        set step [expr {$value * double($a - $b) / $n}]
        set charge [expr {$charge + ([tap_share $a $m $n] - [tap_share $b $m $n]) * $step}]
    }
    expr {$charge * $n / $m}
}

# The two tap capacitors for a total c_total (F): C_VDC / (C_VDC + C_VSS +
# c_load + c_inner) = k, with c_load the tap's own load to VSS (pair gate,
# well, wiring) and c_inner the load of the inner shunts and of the measured
# capacitors. Returns a dict c_vdc, c_vss, c_inner.
proc atalaia::divider::tap_capacitors {m n c_total c_load shunt {parasitics {}}} {
    check_stack $m $n
    foreach {name value} [list total $c_total "tap load" $c_load] {
        if {![string is double -strict $value] || $value < 0} {
            error "$name '$value' is not a capacitance"
        }
    }
    set k [expr {double($m) / $n}]
    set c_inner [inner_load $m $n $shunt $parasitics]
    set c_vss [expr {(1.0 - $k) * $c_total - $c_load - $c_inner}]
    if {$c_vss <= 0} {
        error "a total of $c_total F cannot carry the tap load of [expr {$c_load + $c_inner}] F"
    }
    dict create c_vdc [expr {$k * $c_total}] c_vss $c_vss c_inner $c_inner
}

# Capacitive ratio C_VDC / (C_VDC + C_VSS + c_load + c_inner) of drawn tap
# capacitors.
proc atalaia::divider::tap_ratio {c_vdc c_vss c_load c_inner} {
    set total [expr {$c_vdc + $c_vss + $c_load + $c_inner}]
    if {$total <= 0} {
        error "the tap carries no capacitance"
    }
    expr {$c_vdc / $total}
}

# Tap error (V) at v_end on a ramp of slope (V/s) from v_start, for inner
# shunts off their design value by shunt_error (F) at every node. Their
# extra charge is drawn through the tap, C_total de/dt = -I - g e, with the
# tap's conductance from the elements above and below it.
proc atalaia::divider::tap_ramp_error {device m n c_total shunt_error v_start v_end slope celsius} {
    check_stack $m $n
    set drive [expr {-$shunt_error * [inner_weight $m $n] * $slope / $c_total}]
    lag $device $n $celsius $v_start $v_end $slope 1e-3 $c_total \
        [expr {1.0 / ($n - $m) + 1.0 / $m}] $drive
}
