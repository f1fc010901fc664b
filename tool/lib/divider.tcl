# ------------------------------------------------------------------------------
# divider.tcl   compensated diode-stack divider: current, lag, mismatch
# ------------------------------------------------------------------------------
# N equal diode-connected PMOS elements, each in its own well tied to its
# source, share the rail; the tap sits m elements above VSS, so k = m / N. A
# capacitor C across each element, and C_x from the tap to the rail, make the
# capacitive ratio k as well once the tap's own capacitance C_tap is counted:
#   C_x = C_tap k / (1 - k).
# A ramp of slope S drives the tap off k VDC at (k_C - k) S, where k_C is
# the capacitive ratio at the corner, and the diodes pull it back with
#   tau = (C_u + C_l) / (G_u + G_l)
# from the upper and lower capacitances and conductances seen from the tap.

namespace eval atalaia::divider {
    namespace export element_current element_conductance compensation capacitive_ratio ramp_error unit_ramp_error tap_sigma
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

# Capacitor from the tap to the rail that makes the capacitive ratio k with
# the tap load and the well loads of the stack counted. stack is a dict of m,
# n, c, c_tap and c_well. The network is linear, so the tap's step response
# is (c_x + A) / (c_x + B) in c_x, and two solutions give A and B.
proc atalaia::divider::compensation {stack} {
    set m [dict get $stack m]
    set n [dict get $stack n]
    check_stack $m $n
    set k [expr {double($m) / $n}]
    dict set stack c_x 0.0
    set at_zero [capacitive_ratio $stack]
    set probe [dict get $stack c]
    dict set stack c_x $probe
    set at_probe [capacitive_ratio $stack]
    # at_zero = A / B and at_probe = (probe + A) / (probe + B)
    set b [expr {$probe * (1.0 - $at_probe) / ($at_probe - $at_zero)}]
    set a [expr {$at_zero * $b}]
    set c_x [expr {($a - $k * $b) / ($k - 1.0)}]
    if {$c_x < 0} {
        error "the stack's capacitive ratio exceeds k without compensation"
    }
    return $c_x
}

proc atalaia::divider::check_stack {m n} {
    if {![string is integer -strict $m] || ![string is integer -strict $n] || $m < 1 || $m >= $n} {
        error "tap $m of $n elements is not a stack tap"
    }
}

# Capacitive ratio of the tap: the ladder of element capacitors c, each
# internal node loaded by c_well to VSS (the wells of the elements below the
# rail), the tap by c_tap to VSS and c_x to the rail, with the layout's
# measured capacitors (parasitics) where given. Solved for a unit step.
proc atalaia::divider::capacitive_ratio {stack} {
    set m [dict get $stack m]
    set n [dict get $stack n]
    check_stack $m $n
    set c [dict get $stack c]
    set c_well [expr {[dict exists $stack c_well] ? [dict get $stack c_well] : 0.0}]

    # nodal equations for nodes 1 .. n-1, node 0 at VSS and node n at 1 V
    set size [expr {$n - 1}]
    set matrix {}
    set rhs {}
    for {set i 1} {$i <= $size} {incr i} {
        set row [lrepeat $size 0.0]
        set diagonal [expr {2.0 * $c + $c_well}]
        set source 0.0
        if {$i == $m} {
            set diagonal [expr {$diagonal + [dict get $stack c_tap] + [dict get $stack c_x]}]
            set source [expr {$source + [dict get $stack c_x]}]
        }
        lset row [expr {$i - 1}] $diagonal
        if {$i > 1} {
            lset row [expr {$i - 2}] [expr {-$c}]
        }
        if {$i < $size} {
            lset row $i [expr {-$c}]
        } else {
            set source [expr {$source + $c}]
        }
        lappend matrix $row
        lappend rhs $source
    }
    if {[dict exists $stack parasitics]} {
        lassign [add_parasitics $matrix $rhs $n [dict get $stack parasitics]] matrix rhs
    }
    set voltages [solve_linear $matrix $rhs]
    return [lindex $voltages [expr {$m - 1}]]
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

# Adds the measured capacitors to the nodal equations of the ladder.
proc atalaia::divider::add_parasitics {matrix rhs n parasitics} {
    check_parasitics $parasitics $n
    foreach entry $parasitics {
        lassign $entry a b value
        foreach {here there} [list $a $b $b $a] {
            if {$here == 0 || $here == $n} {
                continue
            }
            set row [expr {$here - 1}]
            lset matrix $row $row [expr {[lindex $matrix $row $row] + $value}]
            if {$there == $n} {
                lset rhs $row [expr {[lindex $rhs $row] + $value}]
            } elseif {$there != 0} {
                set column [expr {$there - 1}]
                lset matrix $row $column [expr {[lindex $matrix $row $column] - $value}]
            }
        }
    }
    return [list $matrix $rhs]
}

# Gaussian elimination with partial pivoting for a small dense system.
proc atalaia::divider::solve_linear {matrix rhs} {
    set size [llength $rhs]
    for {set col 0} {$col < $size} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $col]) > abs([lindex $matrix $pivot $col])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $col]) < 1e-30} {
            error "the capacitor ladder is singular"
        }
        if {$pivot != $col} {
            set swap [lindex $matrix $col]
            lset matrix $col [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $rhs $col]
            lset rhs $col [lindex $rhs $pivot]
            lset rhs $pivot $swap
        }
        for {set row [expr {$col + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $col] / [lindex $matrix $col $col]}]
            for {set j $col} {$j < $size} {incr j} {
                lset matrix $row $j [expr {[lindex $matrix $row $j] - $factor * [lindex $matrix $col $j]}]
            }
            lset rhs $row [expr {[lindex $rhs $row] - $factor * [lindex $rhs $col]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $rhs $row]
        for {set j [expr {$row + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $matrix $row $j] * [lindex $result $j]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Tap error V_tap - k VDC (V) at v_end after the rail ramps from v_start,
# where the divider has settled, at slope (V/s, signed). The error e obeys
#   de/dt = (k_C - k) dV/dt - e / tau(V)
# with tau from the element conductance at the present rail, and is stepped
# exactly for a constant tau over each millivolt of rail.
proc atalaia::divider::ramp_error {device stack v_start v_end slope celsius} {
    set m [dict get $stack m]
    set n [dict get $stack n]
    check_stack $m $n
    set k [expr {double($m) / $n}]
    set c_up [expr {[dict get $stack c] / ($n - $m) + [dict get $stack c_x]}]
    set c_low [expr {[dict get $stack c] / $m + [dict get $stack c_tap]}]
    set k_c [capacitive_ratio $stack]
    # The tap sees the upper and lower conductances in parallel.
    lag $device $n $celsius $v_start $v_end $slope 1e-3 \
        [expr {$c_up + $c_low}] [expr {1.0 / ($n - $m) + 1.0 / $m}] \
        [expr {($k_c - $k) * $slope}]
}

# Tap error for a unit drive, k_C - k = 1, of a stack of n elements of
# capacitance c with no tap load: there tau = C / g at every tap. Errors of a
# real stack scale with its own k_C - k, as long as its tap load is small
# against the element capacitors.
proc atalaia::divider::unit_ramp_error {device n c v_start v_end slope celsius} {
    lag $device $n $celsius $v_start $v_end $slope 5e-3 $c 1.0 $slope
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
        if {$j == $m} {
            continue
        }
        set share [expr {$j < $m ? double($j) / $m : double($n - $j) / ($n - $m)}]
        set weight [expr {$weight + double($j) / $n * $share}]
    }
    return $weight
}

# Tap load (F) of a shunt s on every inner node other than the tap.
proc atalaia::divider::inner_load {m n shunt} {
    if {![string is double -strict $shunt] || $shunt < 0} {
        error "inner shunt '$shunt' is not a capacitance"
    }
    expr {$shunt * [inner_weight $m $n] * $n / $m}
}

# The two tap capacitors for a total c_total (F): C_VDC / (C_VDC + C_VSS +
# c_load + inner load) = k, with c_load the tap's own load to VSS (pair gate,
# well, wiring). Returns a dict c_vdc, c_vss, c_inner.
proc atalaia::divider::tap_capacitors {m n c_total c_load shunt} {
    check_stack $m $n
    foreach {name value} [list total $c_total "tap load" $c_load] {
        if {![string is double -strict $value] || $value < 0} {
            error "$name '$value' is not a capacitance"
        }
    }
    set k [expr {double($m) / $n}]
    set c_inner [inner_load $m $n $shunt]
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
