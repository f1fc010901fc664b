# ------------------------------------------------------------------------------
# monitor_layout.test   monitor assembly from its tiles, run in Magic
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import -force ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set netlist [file join $root designs onoff_monitor onoff_monitor.spice]
set scratch [file join $root build tests monitor_layout]
file delete -force $scratch
file mkdir $scratch

if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
set ::env(PDK) ihp-sg13g2

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

proc run_magic {script env_list} {
    global root
    set rc [catch {
        exec env {*}$env_list magic -dnull -noconsole \
            -rcfile $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
            [file join $root tool layout $script] < /dev/null 2>@1
    } output options]
    set code 0
    if {$rc} {
        set code [lindex [dict get $options -errorcode] 2]
        if {$code eq ""} {
            set code 1
        }
    }
    return [list $code $output]
}

# The tiles are drawn here from the committed netlist, so that the suite does
# not depend on an earlier make layout; a tile that fails stops the suite.
proc tiles {} {
    global netlist scratch
    set dir $scratch/tiles
    if {[file exists $dir/done]} {
        return $dir
    }
    foreach cell {hyst_mirror comparator output_stage reference ref_ok timer_cap divider divider_cap} {
        lassign [run_magic tile.tcl [list TILE_NETLIST=$netlist TILE_CELL=$cell \
            TILE_GDS=$dir/$cell.gds TILE_MAG=$dir/$cell.mag]] code output
        if {$code != 0} {
            error "tile $cell failed: $output"
        }
    }
    close [open $dir/done w]
    return $dir
}

# Runs the monitor script; the GDS goes to scratch/NAME.gds and the .mag to
# scratch/NAME/onoff_monitor.mag. Returns {exit_code output}.
proc run_monitor {source name tile_dir} {
    global scratch
    run_magic monitor.tcl [list MONITOR_NETLIST=$source MONITOR_TILES=$tile_dir \
        MONITOR_GDS=$scratch/$name.gds MONITOR_MAG=$scratch/$name/onoff_monitor.mag]
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc mag_labels {path} {
    lsort -unique [lmap {- name} [regexp -all -inline -line \
        {^rlabel \S+ -?\d+ -?\d+ -?\d+ -?\d+ \S+ (\S+)$} [read_text $path]] {set name}]
}

# {index name} of every label made a port, in index order.
proc mag_ports {path} {
    lsort -integer -index 0 [lmap {- name index} [regexp -all -inline -line \
        {^rlabel \S+ -?\d+ -?\d+ -?\d+ -?\d+ \S+ (\S+)\nport (\d+)} [read_text $path]] {list $index $name}]
}

# ------------------------------------------------------------------------------
# Bad input stops the assembly and leaves no GDS
# ------------------------------------------------------------------------------

test monitor-1 {a netlist without the top-level subcircuit: clear message and non-zero exit} -body {
    lassign [run_monitor [file join $cases monitor_missing_top.spice] missing_top $scratch/empty] code output
    list $code [string match "*monitor: subcircuit onoff_monitor not found in *monitor_missing_top.spice*" $output] \
         [file exists $scratch/missing_top.gds]
} -result {1 1 0}

test monitor-2 {an instance of a subcircuit with no tile layout: clear message and non-zero exit} -body {
    lassign [run_monitor [file join $cases monitor_no_tile.spice] no_tile [tiles]] code output
    list $code [string match "*monitor: XSPARE: no tile layout of spare_bias at */spare_bias.mag; run make layout first*" $output] \
         [file exists $scratch/no_tile.gds]
} -result {1 1 0}

test monitor-3 {the monitor without its tiles: the first instance is named} -body {
    file mkdir $scratch/empty
    lassign [run_monitor $netlist no_tiles $scratch/empty] code output
    list $code [string match "*monitor: XREF: no tile layout of reference at *; run make layout first*" $output] \
         [file exists $scratch/no_tiles.gds]
} -result {1 1 0}

test monitor-4 {a failing run leaves the GDS already built as it was} -body {
    lassign [run_monitor $netlist kept [tiles]] code output
    set before [read_text $scratch/kept.gds]
    lassign [run_monitor [file join $cases monitor_no_tile.spice] kept [tiles]] code_bad output_bad
    list $code $code_bad [expr {[read_text $scratch/kept.gds] eq $before}] \
         [file exists $scratch/kept.partial.gds]
} -result {0 1 1 0}

# ------------------------------------------------------------------------------
# The assembled monitor
# ------------------------------------------------------------------------------

test monitor-5 {every port of onoff_monitor is a labelled pin, in subcircuit order} -body {
    lassign [run_monitor $netlist monitor [tiles]] code output
    list $code [file exists $scratch/monitor.gds] [mag_ports $scratch/monitor/onoff_monitor.mag]
} -result {0 1 {{1 VDC} {2 VSS} {3 VCTR}}}

test monitor-6 {every internal net of the top level is labelled} -body {
    if {![file exists $scratch/monitor/onoff_monitor.mag]} {
        run_monitor $netlist monitor [tiles]
    }
    mag_labels $scratch/monitor/onoff_monitor.mag
} -result {EN KICK OFF OKB ON REF_OK VBN VBP VBT VCRESC VCTR VDC VREF VSS}

test monitor-7 {every instance is placed under its own name} -body {
    if {![file exists $scratch/monitor/onoff_monitor.mag]} {
        run_monitor $netlist monitor [tiles]
    }
    lsort [lmap {- model name} [regexp -all -inline -line {^use (\S+)\s+(\S+)(?:\s+\S+)?$} \
        [read_text $scratch/monitor/onoff_monitor.mag]] {list $name $model}]
} -result {{XCMP comparator} {XDIV divider} {XDIVC divider_cap} {XOK ref_ok} {XOUT output_stage} {XREF reference} {XTC timer_cap}}

test monitor-8 {ports the comparator never uses are left open} -body {
    lassign [run_monitor $netlist unused [tiles]] code output
    list $code [regexp -all -inline -line {^monitor: net \S+ on \S+ only.*$} $output]
} -result {0 {{monitor: net VBN on XREF.VBN only, labelled there} {monitor: net VBP on XREF.VBP only, labelled there} {monitor: net REF_OK on XOK.REF_OK only, labelled there}}}
