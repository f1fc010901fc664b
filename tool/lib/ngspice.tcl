# ------------------------------------------------------------------------------
# ngspice.tcl   batch ngspice runs, one folder and thread each
# ------------------------------------------------------------------------------

namespace eval atalaia::ngspice {
    namespace export kit_init run_all parse_output corner_runs

    variable workers {}
    variable state
}

# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------

# Returns the kit's .spiceinit. The kit must be installed under PDK_ROOT, and
# ngspice reads PDK from the environment, so it is set here.
proc atalaia::ngspice::kit_init {kit} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set init [file join $::env(PDK_ROOT) $kit libs.tech ngspice .spiceinit]
    if {![file readable $init]} {
        error "kit $kit: no $init"
    }
    set ::env(PDK) $kit
    return $init
}

proc atalaia::ngspice::worker_count {} {
    variable workers
    if {$workers ne ""} {
        return $workers
    }
    if {[info exists ::env(ATALAIA_JOBS)] && [string is integer -strict $::env(ATALAIA_JOBS)]
            && $::env(ATALAIA_JOBS) > 0} {
        return $::env(ATALAIA_JOBS)
    }
    if {[catch {exec nproc} count] || ![string is integer -strict $count]} {
        return 1
    }
    return $count
}

# ------------------------------------------------------------------------------
# Output parsing
# ------------------------------------------------------------------------------

# Every line 'name = number' is a figure. A line that starts like one but does
# not hold a number, and every ngspice error line, fails the run.
proc atalaia::ngspice::parse_output {text expected} {
    set figures [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^(error|fatal)\y} $line] || [string match -nocase "*simulation interrupted*" $line]} {
            error "ngspice: $line"
        }
        if {[regexp {^([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(.*)$} $line -> name rest]} {
            # a measure may add where it was taken: 'peak = 1.2 at= 3e-06'
            set value [lindex [split [string trim $rest]] 0]
            set tail [string trim [string range [string trim $rest] [string length $value] end]]
            if {![string is double -strict $value]
                    || ![regexp {^((at|from|to|targ|trig)=\s*[-+0-9.eE]+\s*)*$} $tail]} {
                error "unparsed line '$line'"
            }
            dict set figures $name [expr {double($value)}]
        }
    }
    foreach name $expected {
        if {![dict exists $figures $name]} {
            error "no figure $name in the ngspice output"
        }
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Bench decks at corners
# ------------------------------------------------------------------------------

# Runs a bench deck on a netlist at the named corners of a limits file. Below
# the title line go the corner's MOS, capacitor and resistor sections, its
# temperature, one .param line if corner_params (corner keys, such as vdd) or
# params (a dict of fixed values) is not empty, and the netlist. Returns a dict
# corner -> figures; a run without every expected figure fails.
proc atalaia::ngspice::corner_runs {kit netlist bench corners names corner_params params expected workdir} {
    if {![file readable $bench]} {
        error "bench $bench not found"
    }
    set channel [open $bench r]
    set lines [split [read $channel] \n]
    close $channel
    set jobs {}
    foreach name $names {
        if {![dict exists $corners $name]} {
            error "no corner $name in the limits file"
        }
        lappend jobs [dict create folder [file join $workdir $name] \
            deck [corner_deck $netlist $lines [dict get $corners $name] $corner_params $params] \
            expected $expected]
    }
    set figures [dict create]
    foreach name $names result [run_all $kit $jobs] {
        dict set figures $name [dict get $result figures]
    }
    return $figures
}

# A bench deck's lines with a corner's header below the title line, with the
# simulator options of signoff/onoff_monitor.toml: reltol is tightened because
# the 0.01 V/ms sweep read hysteresis up to 20 mV off at the default.
proc atalaia::ngspice::corner_deck {netlist lines corner corner_params params} {
    set header [list ".lib cornerMOShv.lib mos_[dict get $corner process]" \
        ".lib cornerCAP.lib cap_[dict get $corner cap]" \
        ".lib cornerRES.lib res_[dict get $corner res]" \
        ".temp [dict get $corner temp]" \
        ".options reltol=1e-4"]
    set values {}
    foreach key $corner_params {
        lappend values "$key=[dict get $corner $key]"
    }
    dict for {key value} $params {
        lappend values "$key=$value"
    }
    if {[llength $values]} {
        lappend header ".param [join $values]"
    }
    lappend header ".include [file normalize $netlist]"
    join [linsert $lines 1 {*}$header] \n
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# Each job is a dict: folder, deck (text), expected (figure names), and
# optionally seed. Runs go in parallel, one ngspice process each. Returns a
# list of result dicts (folder, figures, output) in job order, or fails with
# the reason of the first run that failed.
proc atalaia::ngspice::run_all {kit jobs} {
    variable state
    set init [kit_init $kit]

    set channel [open $init r]
    set kit_lines [read $channel]
    close $channel

    array unset state
    set state(jobs) $jobs
    set state(next) 0
    set state(running) 0
    set state(done) 0
    set state(kit_lines) $kit_lines

    set total [llength $jobs]
    if {$total == 0} {
        return {}
    }
    set limit [expr {min([worker_count], $total)}]
    for {set i 0} {$i < $limit} {incr i} {
        start_next
    }
    while {$state(done) < $total} {
        vwait atalaia::ngspice::state(done)
    }

    set results {}
    set failures {}
    for {set i 0} {$i < $total} {incr i} {
        set result $state(result,$i)
        if {[dict exists $result failure]} {
            lappend failures "[dict get $result folder]: [dict get $result failure]"
        }
        lappend results $result
    }
    if {[llength $failures]} {
        error "[llength $failures] of $total ngspice runs failed; first: [lindex $failures 0]"
    }
    return $results
}

proc atalaia::ngspice::start_next {} {
    variable state
    set index $state(next)
    if {$index >= [llength $state(jobs)]} {
        return
    }
    incr state(next)
    set job [lindex $state(jobs) $index]
    set folder [dict get $job folder]

    file delete -force $folder
    file mkdir $folder
    # A seed set in .spiceinit with rndseed did not repeat here, while
    # '.options seed' did, so a Monte Carlo seed goes below the title line.
    set lines [split [dict get $job deck] \n]
    if {[dict exists $job seed]} {
        set lines [linsert $lines 1 ".options seed=[dict get $job seed]"]
    }
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel [join $lines \n]
    close $channel

    set channel [open [file join $folder .spiceinit] w]
    puts $channel $state(kit_lines)
    puts $channel "set num_threads=1"
    close $channel

    set command [list sh -c {cd "$1" && exec ngspice -b deck.sp 2>&1} ngspice $folder]
    set pipe [open |$command r]
    fconfigure $pipe -blocking 0
    set state(output,$index) ""
    incr state(running)
    fileevent $pipe readable [list atalaia::ngspice::collect $pipe $index]
}

proc atalaia::ngspice::collect {pipe index} {
    variable state
    append state(output,$index) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]

    set job [lindex $state(jobs) $index]
    set output $state(output,$index)
    set result [dict create folder [dict get $job folder] output $output]
    set channel [open [file join [dict get $job folder] ngspice.log] w]
    puts -nonewline $channel $output
    close $channel

    if {$status} {
        set lines [lsearch -all -inline -regexp [split $output \n] {(?i)error}]
        set reason [expr {[llength $lines] ? [string trim [lindex $lines 0]] : $message}]
        dict set result failure "ngspice exited abnormally: $reason"
    } elseif {[catch {parse_output $output [dict get $job expected]} figures]} {
        dict set result failure $figures
    } else {
        dict set result figures $figures
    }
    set state(result,$index) $result
    unset state(output,$index)
    incr state(running) -1
    start_next
    incr state(done)
}
