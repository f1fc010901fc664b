# ------------------------------------------------------------------------------
# reference.test   model, sizing and bench of the small reference
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import -force ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {spice design divider equations ngspice extract limits predict reference} {
    source [file join $root tool lib $library.tcl]
}
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set scratch [file join $root build tests reference]
file mkdir $scratch
set netlist [file join $root designs onoff_monitor onoff_monitor.spice]
set bench [file join $root benches onoff_monitor reference.sp]
set design [atalaia::design::read [file join $root designs onoff_monitor design.tcl]]
set rows [dict get [atalaia::extract::read_table [file join $root models sg13g2_hv.tcl] {extraction 8}] extraction]
set limits [atalaia::limits::read [file join $root signoff onoff_monitor.limits.toml]]
set cell [dict get $design reference]

proc device {i_s n vt0} {
    dict create i_s $i_s n $n vt0 $vt0
}

# ------------------------------------------------------------------------------
# Loop solution and sizing, by hand
# ------------------------------------------------------------------------------

test reference-solve-1 {the solution satisfies the MR equation} -body {
    set pair_one [device 100e-9 1.35 0.58]
    set pair_two [device 400e-9 1.35 0.58]
    set resistor [device 1e-9 1.37 0.57]
    set diode [device 0.3e-9 1.37 0.57]
    set solution [atalaia::reference::solve $pair_one $pair_two $resistor $diode 27]
    set phi [atalaia::equations::phi_t 27]
    set level [dict get $solution level]
    set reverse [atalaia::equations::F_inverse [expr {[atalaia::equations::F $level] - [dict get $solution v_x] / $phi}]]
    set current [expr {1e-9 * ($level - $reverse)}]
    expr {abs($current / [dict get $solution current] - 1.0) < 1e-9}
} -result 1

test reference-solve-2 {V_X is phi_t ln 4 in weak inversion, by hand} -body {
    set solution [atalaia::reference::solve [device 1e-6 1.35 0.58] [device 4e-6 1.35 0.58] \
        [device 1e-9 1.37 0.57] [device 0.3e-9 1.37 0.57] 27]
    set hand [expr {[atalaia::equations::phi_t 27] * log(4)}]
    expr {abs([dict get $solution v_x] / $hand - 1.0) < 0.01}
} -result 1

test reference-solve-3 {the ratio for a level gives that level back} -body {
    set pair_one [device 100e-9 1.35 0.58]
    set pair_two [device 400e-9 1.35 0.58]
    set i_sd 0.3e-9
    set ratio [atalaia::reference::ratio_for_level 40 $i_sd $pair_one $pair_two]
    set solution [atalaia::reference::solve $pair_one $pair_two \
        [device [expr {$ratio * $i_sd}] 1.37 0.57] [device $i_sd 1.37 0.57] 27]
    format %.6f [dict get $solution level]
} -result 40.000000

test reference-solve-4 {a ratio of one has no solution} -body {
    atalaia::reference::solve [device 100e-9 1.35 0.58] [device 400e-9 1.35 0.58] \
        [device 0.3e-9 1.37 0.57] [device 0.3e-9 1.37 0.57] 27
} -returnCodes error -match glob -result {the reference loop has no solution*}

test reference-flat-1 {flat level by hand: V_T0 falls 70 mV, n phi_t rises} -body {
    set cold [dict create n 1.33 vt0 0.61]
    set hot [dict create n 1.41 vt0 0.54]
    set slope [expr {1.41 * [atalaia::equations::phi_t 85] - 1.33 * [atalaia::equations::phi_t -20]}]
    set hand [atalaia::equations::F_inverse [expr {0.07 / $slope}]]
    expr {abs([atalaia::reference::flat_level $cold $hot -20 85] / $hand - 1.0) < 1e-9}
} -result 1

test reference-flat-2 {n phi_t that does not rise fails} -body {
    atalaia::reference::flat_level [dict create n 1.5 vt0 0.61] [dict create n 1.0 vt0 0.54] -20 85
} -returnCodes error -result {n phi_t does not rise with temperature}

test reference-size-1 {first-cut sizing reports every step} -body {
    llength [atalaia::reference::size $cell $rows 10e-9]
} -result 12

test reference-design-1 {a garbled unit count fails} -setup {
    set path [makeFile "kit ihp-sg13g2\ncorners tt\ntemperatures 27\nreference pair {sg13_hv_nmos 8 5} pair_ratio 4 resistor {sg13_hv_nmos 0.5 15 x} diode {sg13_hv_nmos 0.5 15 10} table_length 10 target_current 10e-9\n" ref_design.tcl $scratch]
} -body {
    atalaia::design::read $path
} -cleanup {
    removeFile ref_design.tcl $scratch
} -returnCodes error -match glob -result {*resistor units must be a positive integer, not 'x'}

# ------------------------------------------------------------------------------
# Model against the bench at tt, ss_m20 and ff_85
# ------------------------------------------------------------------------------

test reference-agree-1 {just inside 5 % passes, just past fails in both senses} -body {
    list [atalaia::extract::agrees 0.899 0.857 0.05] [atalaia::extract::agrees 0.901 0.857 0.05] \
         [atalaia::extract::agrees 0.813 0.857 0.05]
} -result {1 0 0}

# The bench runs once, at five corners, for the tests below.
set bench_status [catch {
    atalaia::reference::bench_runs ihp-sg13g2 $netlist $bench [dict get $limits corners] \
        {tt ss_m20 ff_85 tt_m20 tt_85} $scratch/bench
} bench_figures]
set predicted [dict create]
foreach row [atalaia::reference::predict $cell $rows [dict get $limits corners]] {
    dict set predicted [dict get $row corner] [dict get $row vref]
}

test reference-agree-2 {the model's V_REF is within 5 % of the bench at tt, ss_m20, ff_85} -body {
    if {$bench_status} {
        error $bench_figures
    }
    set result {}
    foreach name {tt ss_m20 ff_85} {
        lappend result $name [atalaia::extract::agrees [dict get $predicted $name] \
            [dict get $bench_figures $name vref_2v0] 0.05]
    }
    set result
} -result {tt 1 ss_m20 1 ff_85 1}

test reference-agree-3 {the model's V_REF slope from -20 C to 85 C at tt is within 10 mV of the bench} -body {
    if {$bench_status} {
        error $bench_figures
    }
    set model [expr {[dict get $predicted tt_85] - [dict get $predicted tt_m20]}]
    set simulated [expr {[dict get $bench_figures tt_85 vref_2v0] - [dict get $bench_figures tt_m20 vref_2v0]}]
    expr {abs($model - $simulated) <= 0.010}
} -result 1

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

test reference-bad-1 {a netlist without the reference fails} -body {
    atalaia::reference::bench_runs ihp-sg13g2 [file join $root tests cases reference_missing.spice] $bench \
        [dict get $limits corners] tt $scratch/missing
} -returnCodes error -match glob -result {subcircuit reference not found in *reference_missing.spice}

test reference-bad-2 {a bench that prints no V_ref fails} -body {
    atalaia::reference::bench_runs ihp-sg13g2 $netlist [file join $root tests cases reference_no_vref.sp] \
        [dict get $limits corners] tt $scratch/no_vref
} -returnCodes error -match glob -result {1 of 1 ngspice runs failed; first: *no figure vref_2v0 in the ngspice output}

test reference-bad-3 {a garbled V_ref fails} -body {
    atalaia::ngspice::parse_output "vref_2v0 = 0.8x57\n" vref_2v0
} -returnCodes error -result {unparsed line 'vref_2v0 = 0.8x57'}

test reference-bad-4 {a corner not in the limits file fails} -body {
    atalaia::reference::bench_runs ihp-sg13g2 $netlist $bench [dict get $limits corners] nokit_corner $scratch/nokit
} -returnCodes error -result {no corner nokit_corner in the limits file}
