# ------------------------------------------------------------------------------
# solve.tcl   least-area sizing of the comparator and divider
# ------------------------------------------------------------------------------
# The grid is coarse and stated in the design file. The divider is sized
# first for each stack: the smallest pair of tap capacitors whose tap error
# stays within the lag limit at every corner. Comparator candidates are then checked
# corner by corner, and a candidate is dropped at its first failing corner.

namespace eval atalaia::solve {
    namespace export run pick

    variable cache
    variable lag_limit        0.010
    variable headroom_margin  0.050
    variable sigma_limit      0.040
    variable v_on_target      2.2
    variable v_off_target     1.885
    variable ramp_slope       1e3
    variable rate_target      0.010
    variable tail_limit       80e-9
    variable scales [dict create v_on 0.3 hysteresis 0.075 v_on_static 0.3 hysteresis_static 0.075 \
        lag 0.010 headroom 0.05 sigma 0.04 rate 0.010 current_2v0 20e-9 current_3v3 150e-9 tail 80e-9]
}

# ------------------------------------------------------------------------------
# Context
# ------------------------------------------------------------------------------

proc atalaia::solve::context {design rows pelgrom limits} {
    foreach key {reference solver} {
        if {![dict exists $design $key]} {
            error "[dict get $design path]: no $key entry, which the solver needs"
        }
    }
    set corners [dict get $limits corners]
    set cell [dict get $design reference]
    set references [dict create]
    foreach row [atalaia::reference::predict $cell $rows $corners] {
        dict set references [dict get $row corner] $row
    }
    set solver [dict get $design solver]
    # a design whose reference is sized in units takes the sigma of VREF that
    # tool/atalaia refsize predicted on the cell itself
    if {[dict exists $design reference_units]} {
        set path [file join [file dirname [dict get $design path]] reference_sizing.tcl]
        set sigma_reference [dict get [atalaia::refsigma::read_sizing $path] sigma]
    } else {
        set sigma_reference [atalaia::reference::sigma $cell $rows $pelgrom [dict get $solver reference_mirror]]
    }
    set offsets [dict create]
    foreach entry [dict get $solver layout_offsets] {
        set name [lindex $entry 0]
        if {![dict exists $corners $name]} {
            error "solver: layout_offsets names corner $name, which the limits do not hold"
        }
        dict set offsets $name [lrange $entry 1 end]
    }
    return [dict create corners $corners references $references rows $rows \
        pelgrom $pelgrom specs [dict get $limits specs] solver $solver \
        sigma_reference $sigma_reference offsets $offsets]
}

proc atalaia::solve::device_row {context model corner length} {
    atalaia::predict::lookup [dict get $context rows] $model \
        [dict get $corner process] [dict get $corner temp] $length
}

# ------------------------------------------------------------------------------
# Divider
# ------------------------------------------------------------------------------

# The smallest total of tap capacitors for stack m of n with the tap load
# c_tap that keeps every tap error within the lag limit, with every inner
# shunt off its design value by the tolerance either way. The errors are
# taken on three ramps: 1 V/ms from 0 V to V_on, 1 V/ms from 3.3 V to V_off,
# and 50 mV/us from V_on to V_off. Returns a dict (c_total, c_vdc, c_vss,
# c_inner, errors per corner) or {} when no total in the list does.
proc atalaia::solve::size_divider {context m n c_tap} {
    variable lag_limit
    variable v_on_target
    variable v_off_target
    set solver [dict get $context solver]
    set shunt [dict get $solver inner_shunt]
    set tolerance [dict get $solver inner_shunt_tolerance]
    lassign [dict get $solver element] model width length
    set c_load [expr {$c_tap + $shunt}]
    foreach c_total [dict get $solver tap_capacitances] {
        if {[catch {atalaia::divider::tap_capacitors $m $n $c_total $c_load $shunt \
                [dict get $solver divider_parasitics]} drawn]} {
            continue
        }
        set errors [dict create]
        set worst 0.0
        dict for {name corner} [dict get $context corners] {
            set row [device_row $context $model $corner $length]
            set device [dict create i_s [expr {[dict get $row i_sq] * $width / $length}] \
                n [dict get $row n] vt0 [dict get $row vt0]]
            # MIM capacitors move with the corner
            set factor [dict get {typ 1.0 bcs 0.9 wcs 1.1} [dict get $corner cap]]
            set corner_errors {}
            foreach {start end slope} [list 0.0 $v_on_target 1e3 3.3 $v_off_target -1e3 \
                    $v_on_target $v_off_target -5e4] {
                set error [atalaia::divider::tap_ramp_error $device $m $n [expr {$c_total * $factor}] \
                    $tolerance $start $end $slope [dict get $corner temp]]
                lappend corner_errors $error
                set worst [expr {max($worst, abs($error))}]
            }
            dict set errors $name $corner_errors
        }
        if {$worst <= $lag_limit} {
            return [dict merge $drawn [dict create c_total $c_total errors $errors worst $worst]]
        }
    }
    return {}
}

# Divider current (A) at a rail v, worst over the corners.
proc atalaia::solve::divider_current {context n v} {
    lassign [dict get $context solver element] model width length
    set worst 0.0
    dict for {name corner} [dict get $context corners] {
        set row [device_row $context $model $corner $length]
        set device [dict create i_s [expr {[dict get $row i_sq] * $width / $length}] \
            n [dict get $row n] vt0 [dict get $row vt0]]
        set worst [expr {max($worst, [atalaia::divider::element_current $device [expr {$v / $n}] [dict get $corner temp]])}]
    }
    return $worst
}

# ------------------------------------------------------------------------------
# Rate term
# ------------------------------------------------------------------------------

proc atalaia::solve::latch_capacitance {solver strings mirror} {
    lassign $mirror width length
    set units [expr {[dict get $strings p] + 2 * [dict get $strings s]}]
    expr {$units * $width * $length * [dict get $solver load_capacitance] + [dict get $solver node_capacitance]}
}

# Rate term of the latch at the rail (V) on the trip bench's 1 V/ms ramp. The
# latch node carries the B mirror's p + s units and the output stage's s-unit
# copy; the branch at the trip carries B I_T / (B + 1).
proc atalaia::solve::latch_rate {context corner strings mirror i_t b k load_row} {
    variable ramp_slope
    set solver [dict get $context solver]
    set capacitance [latch_capacitance $solver $strings $mirror]
    set phi [atalaia::equations::phi_t [dict get $corner temp]]
    set branch [expr {$i_t * $b / ($b + 1.0)}]
    atalaia::rate::law [dict get $solver rate_scale] [dict get $load_row n] $phi $k \
        $ramp_slope $capacitance $branch
}

# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

# Input-referred sigma (V) of the trip point from the pair, the B mirror and
# the divider, with the reference's sigma added.
proc atalaia::solve::input_sigma {context pair mirror strings m n} {
    set pelgrom [dict get $context pelgrom]
    lassign $pair polarity width length count
    set pair_model [expr {$polarity eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
    set load_model [expr {$polarity eq "n" ? "sg13_hv_pmos" : "sg13_hv_nmos"}]
    set phi [atalaia::equations::phi_t 27]

    set sigma_pair [expr {[lindex [dict get $pelgrom $pair_model] 0] / sqrt($width * $length * $count)}]

    # B mirror in weak inversion: gm / I at most 1 / (n phi_t)
    lassign $mirror mirror_width mirror_length
    lassign [dict get $pelgrom $load_model] a_vt a_beta
    set unit_area [expr {$mirror_width * $mirror_length}]
    set spread [expr {sqrt(1.0 / ([dict get $strings p] * $unit_area) + 1.0 / ([dict get $strings s] * $unit_area)) / sqrt(2.0)}]
    set load_n 1.5
    set sigma_ratio [expr {sqrt(($a_vt / ($load_n * $phi)) ** 2 + $a_beta ** 2) * $spread}]
    set sigma_mirror [expr {1.35 * $phi * $sigma_ratio}]

    lassign [dict get $context solver element] element_model element_width element_length
    set sigma_element [expr {[lindex [dict get $pelgrom $element_model] 0] / sqrt(2.0 * $element_width * $element_length)}]
    set sigma_divider [atalaia::divider::tap_sigma $sigma_element $m $n]

    set sigma_reference [dict get $context sigma_reference]
    return [list [expr {sqrt($sigma_pair ** 2 + $sigma_mirror ** 2 + $sigma_divider ** 2 + $sigma_reference ** 2)}] \
        $sigma_mirror]
}

# ------------------------------------------------------------------------------
# Candidate check
# ------------------------------------------------------------------------------

# Returns {pass margins figures}: margins is a dict of constraint -> least
# margin over the corners checked; figures per corner are the static V_on,
# V_off and hysteresis, the same on the 1 V/ms ramp, the latch's rate term,
# the divider lag and the headroom. Stops at the first failing corner. The
# rate term's own margin is the design target, which ranks candidates and
# never fails one.
proc atalaia::solve::check {context candidate {stop 1}} {
    variable lag_limit
    variable headroom_margin
    variable sigma_limit
    variable rate_target
    variable tail_limit
    set specs [dict get $context specs]
    set sigmas [dict get $context solver mismatch_sigmas]
    set k [expr {double([dict get $candidate m]) / [dict get $candidate n]}]
    set sigma_on [expr {[dict get $candidate sigma_input] / $k}]
    set sigma_hysteresis [expr {[dict get $candidate sigma_mirror_input] * sqrt(2.0) / $k}]

    set margins [dict create sigma [expr {$sigma_limit - $sigma_on}] \
        tail [expr {$tail_limit - [dict get $candidate tail_worst]}] \
        current_2v0 [expr {20e-9 - [dict get $candidate divider_2v0]}] \
        current_3v3 [expr {150e-9 - [dict get $candidate divider_3v3]}]]
    set pass 1
    dict for {key value} $margins {
        if {$value < 0} {
            set pass 0
        }
    }
    set figures [dict create]
    foreach key {v_on_static hysteresis_static v_on hysteresis lag headroom rate} {
        dict set margins $key 1e9
    }
    if {!$pass && $stop} {
        return [list 0 $margins $figures]
    }

    set window [dict create]
    foreach row {v_on hysteresis} sigma [list $sigma_on $sigma_hysteresis] {
        dict set window $row [list [expr {[dict get $specs $row min] + $sigmas * $sigma}] \
            [expr {[dict get $specs $row max] - $sigmas * $sigma}]]
    }
    set b [dict get $candidate b]
    set polarity [dict get $candidate polarity]

    set load_model [expr {$polarity eq "n" ? "sg13_hv_pmos" : "sg13_hv_nmos"}]
    set mirror [dict get $candidate mirror]
    foreach name [dict get $candidate order] {
        set offset [dict get $candidate offsets $name]
        lassign $offset n_pair phi i_s i_t vt0 up down
        set corner [dict get $context corners $name]
        set load_row [device_row $context $load_model $corner [lindex $mirror 1]]
        set rate [latch_rate $context $corner [dict get $candidate strings] $mirror $i_t $b $k $load_row]
        set vref [dict get $context references $name vref]
        lassign [dict get $candidate divider errors $name] rise fall fast

        set v_on_static [expr {($vref + $up) / $k}]
        set v_off_static [expr {($vref + $down) / $k}]
        set v_on [expr {$v_on_static + $rate - $rise / $k}]
        set v_off [expr {$v_off_static - $rate - $fall / $k}]
        if {[dict exists $context offsets $name]} {
            lassign [dict get $context offsets $name] shift_on_static shift_off_static shift_on shift_off
            set v_on_static [expr {$v_on_static + $shift_on_static}]
            set v_off_static [expr {$v_off_static + $shift_off_static}]
            set v_on [expr {$v_on + $shift_on}]
            set v_off [expr {$v_off + $shift_off}]
        }
        set lag [expr {max(abs($rise), abs($fall), abs($fast))}]
        set i_f_pair [expr {$b * $i_t / ($b + 1.0) / $i_s}]
        if {$polarity eq "n"} {
            set headroom [atalaia::equations::headroom_nmos $vref $vt0 $n_pair $phi \
                $i_f_pair [dict get $candidate tail_level]]
        } else {
            set headroom [atalaia::equations::headroom_pmos [expr {$v_off - 0.05}] $vref $vt0 \
                $n_pair $phi $i_f_pair [dict get $candidate tail_level]]
        }
        set static_hysteresis [expr {$v_on_static - $v_off_static}]
        set hysteresis [expr {$v_on - $v_off}]
        dict set figures $name [list $v_on_static $v_off_static $static_hysteresis \
            $v_on $v_off $hysteresis $rate $lag $headroom]

        lassign [dict get $window v_on] on_low on_high
        lassign [dict get $window hysteresis] hyst_low hyst_high
        foreach {key value} [list \
                v_on_static [expr {min($v_on_static - $on_low, $on_high - $v_on_static)}] \
                hysteresis_static [expr {min($static_hysteresis - $hyst_low, $hyst_high - $static_hysteresis)}] \
                v_on [expr {min($v_on - $on_low, $on_high - $v_on)}] \
                hysteresis [expr {min($hysteresis - $hyst_low, $hyst_high - $hysteresis)}] \
                lag [expr {$lag_limit - $lag}] \
                headroom [expr {$headroom - $headroom_margin}] \
                rate [expr {$rate_target - $rate}]] {
            if {$value < [dict get $margins $key]} {
                dict set margins $key $value
            }
            if {$value < 0 && $key ne "rate"} {
                set pass 0
            }
        }
        if {!$pass && $stop} {
            break
        }
    }
    return [list $pass $margins $figures]
}

# The constraint with the least margin relative to its own scale.
proc atalaia::solve::scale_of {key} {
    variable scales
    if {![dict exists $scales $key]} {
        error "binding: unknown constraint $key"
    }
    dict get $scales $key
}

proc atalaia::solve::binding {margins} {
    set best {}
    dict for {key value} $margins {
        set relative [expr {$value / [scale_of $key]}]
        if {$best eq "" || $relative < [lindex $best 1]} {
            set best [list $key $relative]
        }
    }
    return [lindex $best 0]
}

# ------------------------------------------------------------------------------
# Least area
# ------------------------------------------------------------------------------

# Picks the passing candidate of least area, then the next. Each entry is a
# dict with area, pass and rate_met; a candidate whose rate term is over the
# target comes after every one under it. Ties keep the earlier entry, so the
# grid order, which is fixed, decides them.
proc atalaia::solve::pick {candidates} {
    set first {}
    set second {}
    foreach candidate $candidates {
        if {![dict get $candidate pass]} {
            continue
        }
        if {$first eq "" || [before $candidate $first]} {
            set second $first
            set first $candidate
        } elseif {$second eq "" || [before $candidate $second]} {
            set second $candidate
        }
    }
    return [list $first $second]
}

# Of two passing candidates, the one that meets the rate target, then the
# one of least estimated block area, or of least gate area where a candidate
# carries no block estimate.
proc atalaia::solve::before {candidate other} {
    set met [dict get $candidate rate_met]
    set other_met [dict get $other rate_met]
    if {$met != $other_met} {
        return $met
    }
    set key area
    if {[dict exists $candidate block_area_um2] && [dict exists $other block_area_um2]} {
        set key block_area_um2
    }
    expr {[dict get $candidate $key] < [dict get $other $key]}
}

# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

proc atalaia::solve::run {design rows pelgrom limits {cells ""}} {
    set context [context $design $rows $pelgrom $limits]
    set solver [dict get $context solver]
    set corners [dict get $context corners]
    # tt first, then the corners that fail most often, so that a failing
    # candidate stops early
    set order [concat tt [lsearch -all -inline -not [dict keys $corners] tt]]
    set references [dict get $context references]
    set loop_current [dict get $references tt current]
    variable cache
    array unset cache

    # tail: units of the reference's M1 shape, so I_T is a multiple of the loop
    lassign [dict get $solver tail_unit] tail_width tail_length
    set tail_row [atalaia::predict::lookup $rows sg13_hv_nmos tt 27 $tail_length]
    set tail_level [expr {$loop_current / ([dict get $tail_row i_sq] * $tail_width / $tail_length)}]
    set worst_loop 0.0
    dict for {name row} $references {
        set worst_loop [expr {max($worst_loop, [dict get $row current])}]
    }

    set evaluated 0
    set kept {}
    set closest {}
    foreach polarity [dict get $solver pair_types] {
        set pair_model [expr {$polarity eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
        foreach unit [dict get $solver pair_units] {
            lassign $unit width length
            foreach count [dict get $solver pair_counts] {
                set pair [list $polarity $width $length $count]
                set c_tap [expr {[dict get $solver oxide_capacitance] * $width * $length * $count
                    + [dict get $solver tap_wiring]}]
                foreach tail_units [dict get $solver tail_units] {
                    set i_t [expr {$tail_units * $loop_current}]
                    foreach b [dict get $solver b_values] {
                        if {[catch {atalaia::strings::realise $b [dict get $solver unit_limit]} strings]} {
                            continue
                        }
                        set realised [expr {double([dict get $strings p]) / [dict get $strings s]}]

                        # trip offsets per corner
                        set offsets [dict create]
                        dict for {name corner} $corners {
                            set row [device_row $context $pair_model $corner $length]
                            set phi [atalaia::equations::phi_t [dict get $corner temp]]
                            set i_s [expr {[dict get $row i_sq] * $width * $count / $length}]
                            set corner_i_t [expr {$i_t * [dict get $references $name current] / $loop_current}]
                            set effective [expr {$realised * [dict get $solver mirror_efficiency]}]
                            set up [atalaia::equations::trip_up [dict get $row n] $phi $effective $corner_i_t $i_s $i_s]
                            set down [atalaia::equations::trip_down [dict get $row n] $phi $effective $corner_i_t $i_s $i_s]
                            dict set offsets $name [list [dict get $row n] $phi $i_s $corner_i_t [dict get $row vt0] $up $down]
                        }

                        foreach mirror [dict get $solver mirror_units] {
                            lassign $mirror mirror_width mirror_length
                            set area [expr {2.0 * $width * $length * $count
                                + 2.0 * ([dict get $strings p] + [dict get $strings s]) * $mirror_width * $mirror_length
                                + $tail_units * $tail_width * $tail_length}]
                            foreach stack [dict get $solver stacks] {
                                lassign $stack m n
                                incr evaluated
                                set key "$m,$n,$c_tap"
                                if {![info exists cache(divider,$key)]} {
                                    set cache(divider,$key) [size_divider $context $m $n $c_tap]
                                }
                                set divider $cache(divider,$key)
                                if {$divider eq ""} {
                                    continue
                                }
                                if {![info exists cache(current,$n)]} {
                                    set cache(current,$n) [list [divider_current $context $n 2.0] [divider_current $context $n 3.3]]
                                }
                                lassign $cache(current,$n) divider_2v0 divider_3v3
                                lassign [input_sigma $context $pair $mirror $strings $m $n] sigma_input sigma_mirror
                                set candidate [dict create polarity $polarity pair $pair \
                                    tail_units $tail_units i_t $i_t tail_level $tail_level \
                                    tail_worst [expr {$i_t * $worst_loop / $loop_current}] \
                                    b $realised strings $strings mirror $mirror m $m n $n \
                                    divider $divider divider_2v0 $divider_2v0 divider_3v3 $divider_3v3 \
                                    sigma_input $sigma_input \
                                    sigma_mirror_input $sigma_mirror \
                                    offsets $offsets order $order area $area]
                                lassign [check $context $candidate] pass margins figures
                                if {$pass} {
                                    lappend kept [dict merge $candidate [dict create pass 1 \
                                        rate_met [expr {[dict get $margins rate] >= 0}] \
                                        margins $margins figures $figures binding [binding $margins]]]
                                } elseif {![llength $kept] && [early_pass $margins]} {
                                    set closest [nearer $context $candidate $closest]
                                }
                            }
                        }
                    }
                }
            }
        }
    }
    # the passing candidates ranked by their estimated block area
    if {$cells ne ""} {
        set kept [lmap candidate $kept {block_area $candidate $solver $cells}]
    }
    lassign [pick $kept] first second
    if {$first eq ""} {
        lassign $closest first second
    }
    return [dict create evaluated $evaluated passed [llength $kept] first $first second $second \
        sigma_reference [dict get $context sigma_reference]]
}

# The constraints that hold at every corner alike: mismatch and currents.
proc atalaia::solve::early_pass {margins} {
    foreach key {sigma tail current_2v0 current_3v3} {
        if {[dict get $margins $key] < 0} {
            return 0
        }
    }
    return 1
}

# Where no candidate meets every constraint, the one whose least relative
# margin over the window, lag, headroom, current and mismatch constraints is
# greatest is kept, with pass 0, so that the report can name how far the
# grid falls short, and the next closest with it. The rate target takes no
# part, and a tie keeps the smaller area.
proc atalaia::solve::nearer {context candidate kept} {
    lassign [check $context $candidate 0] pass margins figures
    set hard [dict remove $margins rate]
    set worst [binding $hard]
    set least [expr {[dict get $hard $worst] / [scale_of $worst]}]
    set entry [dict merge $candidate [dict create pass 0 rate_met [expr {[dict get $margins rate] >= 0}] \
        margins $margins figures $figures binding $worst least $least]]
    lassign $kept best second
    if {$best eq "" || [closer $entry $best]} {
        return [list $entry $best]
    }
    if {$second eq "" || [closer $entry $second]} {
        return [list $best $entry]
    }
    return $kept
}

proc atalaia::solve::closer {entry other} {
    set least [dict get $entry least]
    set other_least [dict get $other least]
    if {$least != $other_least} {
        return [expr {$least > $other_least}]
    }
    expr {[dict get $entry area] < [dict get $other area]}
}

# ------------------------------------------------------------------------------
# Sizing file
# ------------------------------------------------------------------------------

# The chosen design as a dict for sizing.tcl.
proc atalaia::solve::sizing_of {candidate solver} {
    lassign [dict get $candidate pair] polarity width length count
    set strings [dict get $candidate strings]
    set sizing [dict create \
        pair_type      $polarity \
        pair_unit      [list $width $length] \
        pair_count     $count \
        tail_unit      [dict get $solver tail_unit] \
        tail_units     [dict get $candidate tail_units] \
        tail_current   [format %.4g [dict get $candidate i_t]] \
        b              [format %.4g [dict get $candidate b]] \
        b_strings      [list [dict get $strings p] [dict get $strings s]] \
        mirror_unit    [dict get $candidate mirror] \
        stack          [list [dict get $candidate m] [dict get $candidate n]] \
        element        [dict get $solver element] \
        tap_c_vdc      [format %.4g [dict get $candidate divider c_vdc]] \
        tap_c_vss      [format %.4g [dict get $candidate divider c_vss]] \
        boost_unit     [dict get $solver boost_unit] \
        boost_units    [dict get $solver boost_units] \
        area_um2       [format %.1f [dict get $candidate area]]]
    if {[dict exists $candidate block_area_um2]} {
        dict set sizing block_area_um2 [format %.1f [dict get $candidate block_area_um2]]
    }
    dict set sizing all_met [dict get $candidate pass]
    dict set sizing binding [dict get $candidate binding]
    return $sizing
}

# The candidate with its estimated block area (block_area_um2) and the
# figures of each tile (block), from its netlist in a scratch file.
proc atalaia::solve::block_area {candidate solver cells} {
    if {[dict exists $candidate block_area_um2]} {
        return $candidate
    }
    set text [atalaia::netlist::text [sizing_of $candidate $solver] $cells "tool/atalaia size"]
    set channel [file tempfile path atalaia_block.spice]
    puts -nonewline $channel $text
    close $channel
    try {
        set block [atalaia::area::block $path]
    } finally {
        file delete $path
    }
    dict set candidate block $block
    dict set candidate block_area_um2 [dict get $block total]
    return $candidate
}

# Writes sizing.tcl: the sizing dict, then the predicted figures per corner.
proc atalaia::solve::write_sizing {path command candidate runner solver} {
    set lines [list "# [string repeat - 78]" "# [file tail $path]   solved sizing of the on/off monitor" \
        "# [string repeat - 78]" "# Generated by `$command`. Do not edit." "" "sizing \{"]
    dict for {key value} [sizing_of $candidate $solver] {
        lappend lines [format "    %-15s %s" $key [list $value]]
    }
    lappend lines "\}" "" "# corner, static V_on, V_off and hysteresis, the same at 1 V/ms, latch rate" \
        "# term, divider lag, headroom (V)" "predicted \{"
    dict for {name figures} [dict get $candidate figures] {
        lappend lines [format "    %-8s %s" $name [join [lmap value $figures {format %.4f $value}] "  "]]
    }
    lappend lines "\}" "" "# the runner-up, for reading only" "runner_up \{"
    if {$runner ne ""} {
        dict for {key value} [sizing_of $runner $solver] {
            lappend lines [format "    %-15s %s" $key [list $value]]
        }
    }
    lappend lines "\}"
    file mkdir [file dirname $path]
    set channel [open $path.new w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.new $path
}

# Reads sizing.tcl back; returns {sizing predicted}.
proc atalaia::solve::read_sizing {path} {
    if {![file readable $path]} {
        error "sizing file $path not found"
    }
    set collected [atalaia::design::read_blocks $path {sizing predicted runner_up}]
    foreach name {sizing predicted} {
        if {![dict exists $collected $name]} {
            error "$path: no $name block"
        }
    }
    set sizing [dict get $collected sizing]
    if {[llength $sizing] % 2} {
        error "$path: the sizing block is not key and value pairs"
    }
    foreach key {pair_type pair_unit pair_count tail_units b b_strings mirror_unit stack element tap_c_vdc tap_c_vss} {
        if {![dict exists $sizing $key]} {
            error "$path: the sizing block has no $key"
        }
    }
    set predicted [dict create]
    foreach line [split [dict get $collected predicted] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[llength $words] != 10} {
            error "$path: predicted row '[string trim $line]' has [llength $words] cells, expected 10"
        }
        foreach word [lrange $words 1 end] {
            if {![string is double -strict $word]} {
                error "$path: predicted row '[string trim $line]' holds '$word'"
            }
        }
        dict set predicted [lindex $words 0] [lrange $words 1 end]
    }
    return [list $sizing $predicted]
}

# Rebuilds the candidate of a sizing dict and checks it at every corner with
# the model alone, without the layout offsets, so that the agreement with the
# benches tests the equations and not the offsets measured from them.
# Returns {pass margins figures}.
proc atalaia::solve::evaluate {design rows pelgrom limits sizing} {
    lassign [rebuild $design $rows $pelgrom $limits $sizing] context candidate
    dict set context offsets {}
    return [check $context $candidate 0]
}

# Capacitance (F) of the tail's boost capacitor, gate area times its oxide.
proc atalaia::solve::boost_capacitance {solver} {
    lassign [dict get $solver boost_unit] width length
    expr {[dict get $solver boost_units] * $width * $length * [dict get $solver boost_oxide]}
}

# What the rate fit needs at one corner: the law's inputs and the divider's
# tap errors (rise, fall, fast, V at the comparator's input).
proc atalaia::solve::rate_inputs {design rows pelgrom limits sizing name} {
    lassign [rebuild $design $rows $pelgrom $limits $sizing] context candidate
    if {![dict exists $context corners $name]} {
        error "no corner $name in the limits file"
    }
    set corner [dict get $context corners $name]
    set solver [dict get $context solver]
    set polarity [dict get $candidate polarity]
    set load_model [expr {$polarity eq "n" ? "sg13_hv_pmos" : "sg13_hv_nmos"}]
    set mirror [dict get $candidate mirror]
    set load_row [device_row $context $load_model $corner [lindex $mirror 1]]
    set b [dict get $candidate b]
    set i_t [lindex [dict get $candidate offsets $name] 3]
    dict create n [dict get $load_row n] phi [atalaia::equations::phi_t [dict get $corner temp]] \
        k [expr {double([dict get $candidate m]) / [dict get $candidate n]}] \
        capacitance [latch_capacitance $solver [dict get $candidate strings] $mirror] \
        current [expr {$i_t * $b / ($b + 1.0)}] \
        boost [expr {[boost_capacitance $solver] * $b / ($b + 1.0)}] \
        errors [dict get $candidate divider errors $name]
}

proc atalaia::solve::rebuild {design rows pelgrom limits sizing} {
    set context [context $design $rows $pelgrom $limits]
    set solver [dict get $context solver]
    set references [dict get $context references]
    set loop_current [dict get $references tt current]
    lassign [dict get $sizing pair_unit] width length
    set count [dict get $sizing pair_count]
    set polarity [dict get $sizing pair_type]
    set pair [list $polarity $width $length $count]
    set pair_model [expr {$polarity eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
    lassign [dict get $sizing b_strings] p s
    set strings [dict create p $p s $s]
    set b [expr {double($p) / $s}]
    lassign [dict get $sizing stack] m n
    set i_t [expr {[dict get $sizing tail_units] * $loop_current}]
    lassign [dict get $sizing tail_unit] tail_width tail_length
    set tail_row [atalaia::predict::lookup $rows sg13_hv_nmos tt 27 $tail_length]
    set worst_loop 0.0
    dict for {name row} $references {
        set worst_loop [expr {max($worst_loop, [dict get $row current])}]
    }

    set effective [expr {$b * [dict get $solver mirror_efficiency]}]
    set offsets [dict create]
    dict for {name corner} [dict get $context corners] {
        set row [device_row $context $pair_model $corner $length]
        set phi [atalaia::equations::phi_t [dict get $corner temp]]
        set i_s [expr {[dict get $row i_sq] * $width * $count / $length}]
        set corner_i_t [expr {$i_t * [dict get $references $name current] / $loop_current}]
        dict set offsets $name [list [dict get $row n] $phi $i_s $corner_i_t [dict get $row vt0] \
            [atalaia::equations::trip_up [dict get $row n] $phi $effective $corner_i_t $i_s $i_s] \
            [atalaia::equations::trip_down [dict get $row n] $phi $effective $corner_i_t $i_s $i_s]]
    }
    set c_tap [expr {[dict get $solver oxide_capacitance] * $width * $length * $count + [dict get $solver tap_wiring]}]
    set divider [size_divider $context $m $n $c_tap]
    if {$divider eq ""} {
        error "no tap capacitance of the grid keeps the divider of the sizing within the lag limit"
    }
    lassign [input_sigma $context $pair [dict get $sizing mirror_unit] $strings $m $n] sigma_input sigma_mirror
    set candidate [dict create polarity $polarity pair $pair i_t $i_t \
        tail_level [expr {$loop_current / ([dict get $tail_row i_sq] * $tail_width / $tail_length)}] \
        tail_worst [expr {$i_t * $worst_loop / $loop_current}] b $b strings $strings \
        mirror [dict get $sizing mirror_unit] m $m n $n divider $divider \
        divider_2v0 [divider_current $context $n 2.0] divider_3v3 [divider_current $context $n 3.3] \
        sigma_input $sigma_input sigma_mirror_input $sigma_mirror offsets $offsets \
        order [dict keys [dict get $context corners]]]
    return [list $context $candidate]
}
