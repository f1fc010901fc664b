# ------------------------------------------------------------------------------
# agreement.test   the tool's trip points against the trip bench
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import -force ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {spice design equations ngspice extract limits predict reference strings divider rate solve agreement refsigma} {
    source [file join $root tool lib $library.tcl]
}
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set scratch [file join $root build tests agreement]
file mkdir $scratch
set corners_checked {tt ss_m20 ff_85}

# ------------------------------------------------------------------------------
# The comparison itself
# ------------------------------------------------------------------------------

proc figures {v_on hysteresis} {
    dict create v_on $v_on hysteresis $hysteresis
}

test agreement-compare-1 {just inside 20 % passes, just past fails, both senses} -body {
    set predicted [dict create a [figures 2.39 0.30] b [figures 2.41 0.30] c [figures 1.59 0.30]]
    set simulated [dict create a [figures 2.0 0.30] b [figures 2.0 0.30] c [figures 2.0 0.30]]
    lmap row [atalaia::agreement::compare $predicted $simulated {a b c}] {
        expr {abs([lindex $row 3]) <= 0.20}
    }
} -result {1 0 0}

test agreement-compare-2 {the worst corner, rows in both orders} -body {
    set predicted [dict create a [figures 2.3 0.30] b [figures 2.2 0.30]]
    set simulated [dict create a [figures 2.0 0.30] b [figures 2.0 0.30]]
    set rows [atalaia::agreement::compare $predicted $simulated {a b}]
    list [atalaia::agreement::worst $rows] [atalaia::agreement::worst [lreverse $rows]]
} -match glob -result {{a v_on 0.1499*} {a v_on 0.1499*}}

test agreement-compare-3 {the hysteresis can be the worst figure} -body {
    set rows [atalaia::agreement::compare [dict create a [figures 2.0 0.36]] [dict create a [figures 2.0 0.30]] a]
    lrange [atalaia::agreement::worst $rows] 0 1
} -result {a hysteresis}

test agreement-compare-4 {a missing simulated figure fails} -body {
    atalaia::agreement::compare [dict create a [figures 2.0 0.3]] [dict create a {v_on 2.0}] a
} -returnCodes error -result {no simulated hysteresis at a}

test agreement-compare-5 {a garbled figure fails} -body {
    atalaia::agreement::compare [dict create a [figures 2.0 0.3]] [dict create a [figures 2.0x 0.3]] a
} -returnCodes error -result {v_on at a is '2.0x', not a positive number}

test agreement-compare-6 {a bench that voids its figures fails} -body {
    atalaia::ngspice::parse_output "polarity check: VCTR is high at a 1.5 V rail below V_on\n" {v_on hysteresis}
} -returnCodes error -result {no figure v_on in the ngspice output}

# ------------------------------------------------------------------------------
# The sizing against the trip bench at tt, ss_m20 and ff_85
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

# The prediction is computed afresh by the tool, never read back from the
# sizing file, so that a change to the tool shows here. The static figures
# are held against trip_static, the 1 V/ms ones against trip.
set status [catch {
    lassign [atalaia::solve::read_sizing [file join $root designs onoff_monitor sizing.tcl]] sizing stored
    lassign [atalaia::solve::evaluate $design $rows $pelgrom $limits $sizing] pass margins figures
    set predicted [dict create]
    set predicted_static [dict create]
    dict for {name values} $figures {
        lassign $values v_on_static v_off_static hysteresis_static v_on v_off hysteresis
        dict set predicted $name [dict create v_on $v_on hysteresis $hysteresis]
        dict set predicted_static $name [dict create v_on $v_on_static hysteresis $hysteresis_static]
    }
    set netlist [extracted_monitor $root]
    set simulated [atalaia::agreement::bench_runs ihp-sg13g2 $netlist \
        [file join $root benches onoff_monitor trip.sp] [dict get $limits corners] \
        $corners_checked 500f {v_on hysteresis} [file join $scratch trip]]
    set simulated_static [atalaia::agreement::bench_runs ihp-sg13g2 $netlist \
        [file join $root benches onoff_monitor trip_static.sp] [dict get $limits corners] \
        $corners_checked 500f {v_on hysteresis} [file join $scratch trip_static]]
    set table [atalaia::agreement::compare $predicted $simulated $corners_checked]
    set table_static [atalaia::agreement::compare $predicted_static $simulated_static $corners_checked]
} message]

if {!$status} {
    foreach {label rows} [list "1 V/ms ramp" $table "static sweep" $table_static] {
        puts "agreement on the $label:"
        puts [format "%-8s %9s %9s %7s %11s %11s %7s" corner "v_on tool" "v_on sim" diff "hyst tool" "hyst sim" diff]
        foreach row $rows {
            lassign $row name a b c d e f
            puts [format "%-8s %9.4f %9.4f %+6.1f%% %11.4f %11.4f %+6.1f%%" $name $a $b [expr {$c * 100}] $d $e [expr {$f * 100}]]
        }
    }
}

foreach corner $corners_checked {
    test agreement-$corner "V_on and hysteresis of the tool within 20 % of the trip bench at $corner" -body {
        if {$status} {
            error $message
        }
        set row [lsearch -inline -index 0 $table $corner]
        list [expr {abs([lindex $row 3]) <= $atalaia::agreement::limit}] \
             [expr {abs([lindex $row 6]) <= $atalaia::agreement::limit}]
    } -result {1 1}

    test agreement-static-$corner "static V_on and hysteresis of the tool within 20 % of trip_static at $corner" -body {
        if {$status} {
            error $message
        }
        set row [lsearch -inline -index 0 $table_static $corner]
        list [expr {abs([lindex $row 3]) <= $atalaia::agreement::limit}] \
             [expr {abs([lindex $row 6]) <= $atalaia::agreement::limit}]
    } -result {1 1}
}
