# ------------------------------------------------------------------------------
# rate.test   slow-passage rate term of the latch
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import -force ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {spice design equations ngspice extract limits predict reference strings divider rate solve refsigma} {
    source [file join $root tool lib $library.tcl]
}
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set scratch [file join $root build tests rate]
file mkdir $scratch

# ------------------------------------------------------------------------------
# The law
# ------------------------------------------------------------------------------

test rate-law-1 {the law by hand: 100 fF at 10 nA, n 1.3, k 0.4, 1 V/ms, K 2} -body {
    # tau = 100f 1.3 0.025 / 10n = 325 ns; k S tau = 0.4 1e3 325n = 130 uV
    set hand [expr {2.0 * pow(1.3 * 0.025, 1.0 / 3) * pow(130e-6, 2.0 / 3) / 0.4}]
    set law [atalaia::rate::law 2.0 1.3 0.025 0.4 1e3 100e-15 10e-9]
    list [format %.4f [expr {$law * 1e3}]] [expr {abs($law / $hand - 1.0) < 1e-12}]
} -result {4.0947 1}

test rate-law-2 {ten times the slope gives 10^(2/3) times the term} -body {
    set one [atalaia::rate::law 1.0 1.3 0.025 0.4 1e3 100e-15 10e-9]
    set ten [atalaia::rate::law 1.0 1.3 0.025 0.4 1e4 100e-15 10e-9]
    format %.4f [expr {$ten / $one}]
} -result 4.6416

test rate-law-3 {a negative capacitance fails} -body {
    atalaia::rate::law 1.0 1.3 0.025 0.4 1e3 -100e-15 10e-9
} -returnCodes error -result {capacitance must be a positive number, not '-100e-15'}

test rate-law-4 {a garbled slope fails} -body {
    atalaia::rate::law 1.0 1.3 0.025 0.4 1e3x 100e-15 10e-9
} -returnCodes error -result {slope must be a positive number, not '1e3x'}

# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

test rate-fit-1 {the power law through two points, in both orders} -body {
    set a [list 100.0 [expr {3e-4 * 100.0 ** (2.0 / 3)}]]
    set b [list 1000.0 [expr {3e-4 * 1000.0 ** (2.0 / 3)}]]
    lmap fit [list [atalaia::rate::fit_power $a $b] [atalaia::rate::fit_power $b $a]] {
        format "%.6f %.4f" [expr {[lindex $fit 0] * 1e4}] [lindex $fit 1]
    }
} -result {{3.000000 0.6667} {3.000000 0.6667}}

test rate-fit-2 {the same slope twice fails} -body {
    atalaia::rate::fit_power {100 0.001} {100 0.002}
} -returnCodes error -result {two different slopes are needed, not 100 twice}

test rate-fit-3 {a zero rate term fails the power law} -body {
    atalaia::rate::fit_power {100 0.0} {1000 0.002}
} -returnCodes error -result {rate term must be a positive number, not '0.0'}

test rate-fit-4 {the least-squares scale recovers K from exact points} -body {
    set units {0.001 0.0046}
    set points [list [list 100 [expr {2.5 * 0.001}]] [list 1000 [expr {2.5 * 0.0046}]]]
    format %.6f [atalaia::rate::fit_scale $points $units]
} -result 2.500000

test rate-fit-5 {terms that fall with the slope fail the scale} -body {
    atalaia::rate::fit_scale {{100 -0.002} {1000 -0.004}} {0.001 0.0046}
} -returnCodes error -result {the measured rate terms do not grow with the slope}

test rate-fit-6 {a garbled term fails the scale} -body {
    atalaia::rate::fit_scale {{100 0.002x} {1000 0.004}} {0.001 0.0046}
} -returnCodes error -result {rate term '0.002x' is not a number}

# Synthetic trip points: the law with K = 3 plus a divider term linear in the
# slope, 1 mV at 1 V/ms, that delays both trips.
proc synthetic_unit {slope {edge both}} {
    atalaia::rate::law 1.0 1.3 0.025 0.4 $slope 200e-15 40e-9
}
proc synthetic_divider {slope} {
    set delay [expr {1e-3 * $slope / 1e3}]
    list $delay $delay
}
proc synthetic_measured {scale} {
    set measured [dict create]
    foreach slope {10.0 100.0 1000.0 300.0} {
        set delay [expr {$scale * [synthetic_unit $slope] + 1e-3 * $slope / 1e3}]
        dict set measured $slope [list [expr {2.2 + $delay}] [expr {1.9 - $delay}]]
    }
    set fall [expr {$scale * [synthetic_unit 5e4] + 1e-3 * 50}]
    # v_off_ramp less 50 mV/us times t_off is the rail where VCTR falls
    dict set measured fall [list 1.89 [expr {(1.89 - (1.9 - $fall)) / 0.05}]]
    return $measured
}

test rate-fit-7 {K and both checks from synthetic trip points} -body {
    set result [atalaia::rate::fit [synthetic_measured 3.0] synthetic_unit synthetic_divider]
    list [format %.4f [dict get $result scale]] \
         [expr {abs([lindex [dict get $result check] 2]) < 1e-6}] \
         [expr {abs([lindex [dict get $result fall] 2]) < 0.05}]
} -result {3.0000 1 1}

test rate-fit-8 {a missing slope fails the fit} -body {
    atalaia::rate::fit [dict remove [synthetic_measured 3.0] 300.0] synthetic_unit synthetic_divider
} -returnCodes error -result {no measured trip points at slope 300.0}

test rate-fit-9 {a garbled trip point fails the fit} -body {
    set measured [dict replace [synthetic_measured 3.0] 100.0 {2.2x 1.9}]
    atalaia::rate::fit $measured synthetic_unit synthetic_divider
} -returnCodes error -result {measured figure '2.2x' at slope 100.0 is not a number}

# Inputs as atalaia::solve::rate_inputs gives them, with a boost capacitance
# that doubles the branch current at 50 mV/us.
set boost_inputs [dict create n 1.3 phi 0.025 k 0.4 capacitance 200e-15 current 40e-9 boost 0.8e-12]

test rate-boost-1 {with no boost the fall's term is the law's} -body {
    set inputs [dict replace $boost_inputs boost 0.0]
    expr {[atalaia::rate::unit_term $inputs 5e4 fall] == [atalaia::rate::unit_term $inputs 5e4]}
} -result 1

test rate-boost-2 {a boost doubling the current cuts the fall term by 2^(2/3)} -body {
    set ratio [expr {[atalaia::rate::unit_term $boost_inputs 5e4] / [atalaia::rate::unit_term $boost_inputs 5e4 fall]}]
    format %.4f $ratio
} -result 1.5874

test rate-boost-3 {an unknown edge fails} -body {
    atalaia::rate::unit_term $boost_inputs 5e4 rise
} -returnCodes error -result {edge must be both or fall, not 'rise'}

test rate-limit-1 {a check just inside 30 % passes, just past fails, both senses} -body {
    lmap model {1.299 1.301 0.701 0.699} {
        expr {abs([atalaia::rate::relative $model 1.0]) <= $atalaia::rate::limit}
    }
} -result {1 0 1 0}

test rate-limit-2 {a zero simulated term fails the comparison} -body {
    atalaia::rate::relative 0.01 0.0
} -returnCodes error -result {the simulated figure is zero}

# ------------------------------------------------------------------------------
# The committed monitor at tt
# ------------------------------------------------------------------------------

set design [atalaia::design::read [file join $root designs onoff_monitor design.tcl]]
set rows [dict get [atalaia::extract::read_table [file join $root models sg13g2_hv.tcl] {extraction 8}] extraction]
set pelgrom [dict create]
foreach row [dict get [atalaia::extract::read_table [file join $root models sg13g2_hv_mismatch.tcl] {pairs 6 pelgrom 3}] pelgrom] {
    lassign $row model a_vt a_beta
    dict set pelgrom $model [list [expr {$a_vt * 1e-3}] [expr {$a_beta / 100.0}]]
}
set limits [atalaia::limits::read [file join $root signoff onoff_monitor.limits.toml]]

source [file join $root tests extracted.tcl]

set bench_status [catch {
    lassign [atalaia::solve::read_sizing [file join $root designs onoff_monitor sizing.tcl]] sizing stored
    set inputs [atalaia::solve::rate_inputs $design $rows $pelgrom $limits $sizing tt]
    set measured [atalaia::rate::simulate ihp-sg13g2 [extracted_monitor $root] \
        [file join $root benches onoff_monitor trip_static.sp] [file join $root benches onoff_monitor turnoff.sp] \
        [dict get $limits corners tt] $scratch]
    set fitted [atalaia::rate::fit $measured [list atalaia::rate::unit_term $inputs] \
        [list atalaia::rate::divider_terms $inputs]]
} bench_message]
if {!$bench_status} {
    puts [format "rate fit at tt: exponent %.3f, K %.2f (design file %s)" [dict get $fitted power] \
        [dict get $fitted scale] [dict get $design solver rate_scale]]
    foreach key {check fall} {
        lassign [dict get $fitted $key] model simulated relative
        puts [format "  %-5s model %.2f mV, bench %.2f mV, %+.1f %%" $key [expr {$model * 1e3}] \
            [expr {$simulated * 1e3}] [expr {$relative * 100}]]
    }
}

test rate-bench-1 {the law fitted at 0.1 and 1 V/ms holds at 0.3 V/ms within 30 %} -body {
    if {$bench_status} {
        error $bench_message
    }
    expr {abs([lindex [dict get $fitted check] 2]) <= $atalaia::rate::limit}
} -result 1

test rate-bench-2 {the law fitted at 0.1 and 1 V/ms holds on the 50 mV/us fall within 30 %} -body {
    if {$bench_status} {
        error $bench_message
    }
    expr {abs([lindex [dict get $fitted fall] 2]) <= $atalaia::rate::limit}
} -result 1

