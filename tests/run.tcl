# ------------------------------------------------------------------------------
# run.tcl   tcltest driver over tests/*.test
# ------------------------------------------------------------------------------
# A failure named in tests/misses is printed and counted but does not set the
# exit status. Usage: tclsh tests/run.tcl ?-files 'GLOB ...'? ?pattern ...?

package require tcltest 2

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# ------------------------------------------------------------------------------
# Listed misses
# ------------------------------------------------------------------------------

proc read_misses {path} {
    if {![file readable $path]} {
        error "$path not found"
    }
    set misses [dict create]
    set channel [open $path r]
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            close $channel
            error "$path:$number: a listed miss needs a test name and a reason"
        }
        dict set misses $name $reason
    }
    close $channel
    return $misses
}

if {[catch {read_misses tests/misses} misses]} {
    puts stderr "run.tcl: $misses"
    puts "0 passed, 1 failed"
    exit 1
}

# ------------------------------------------------------------------------------
# Failure capture
# ------------------------------------------------------------------------------

set failed {}
rename ::tcltest::test ::tcltest::test_unwrapped
proc ::tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::test_unwrapped $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failed $name
    }
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

set file_glob *.test
if {[lindex $argv 0] eq "-files"} {
    set file_glob [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
tcltest::configure -verbose {body error} -testdir [file join $root tests]
if {[llength $argv]} {
    tcltest::configure -match $argv
}

set files [lsort -unique [glob -nocomplain -directory tests {*}$file_glob]]
if {[llength $files] == 0} {
    puts stderr "run.tcl: no tests/*.test"
    puts "0 passed, 1 failed"
    exit 1
}
set load_errors 0
foreach file $files {
    puts "---- [file tail $file]"
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts stderr "run.tcl: $file did not load: $message"
        incr load_errors
    }
}

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

set passed $::tcltest::numTests(Passed)
set failures [expr {$::tcltest::numTests(Failed) + $load_errors}]
set unlisted {}
foreach name $failed {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name ([dict get $misses $name])"
    } else {
        lappend unlisted $name
    }
}
if {[llength $argv] == 0 && $file_glob eq "*.test"} {
    foreach name [dict keys $misses] {
        if {$name ni $failed} {
            puts "listed miss that did not fail: $name (take it off tests/misses)"
        }
    }
}
foreach name $unlisted {
    puts "FAILED: $name"
}
puts "$passed passed, $failures failed"
exit [expr {[llength $unlisted] > 0 || $load_errors > 0}]
