# ------------------------------------------------------------------------------
# wiring.tcl   wiring capacitance per net of an extracted tile
# ------------------------------------------------------------------------------
# Reads the flat netlist that `signoff extract` writes. Nodes joined by a wire
# resistor are one net, so a net split by a resistance extraction is summed
# whole. Rsubstrate (1 mOhm) joins an untied substrate to node 0, while the
# 1e15 Ohm leaks that signoff hangs on floating metal are no wires.

namespace eval atalaia::wiring {
    namespace export read measure

    variable wire_limit   1e9
    variable ground_names {0 gnd vss}
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

# Returns a dict: path, names (node key -> name as written), ports (keys),
# capacitors ({key key farads} each) and wires ({key key} each). Node keys
# are lower case, as ngspice reads them.
proc atalaia::wiring::read {path} {
    variable wire_limit
    if {![file isfile $path]} {
        error "extracted netlist $path not found (signoff extract writes build/extracted/CELL.spice)"
    }

    set names [dict create]
    set subcircuits 0
    set ports {}
    set capacitors {}
    set wires {}
    foreach entry [atalaia::spice::logical_lines $path] {
        lassign $entry number text
        set words [regexp -all -inline {\S+} $text]
        set letter [string tolower [string index $text 0]]

        if {$letter eq "."} {
            set card [string tolower [lindex $words 0]]
            if {$card in {.include .lib}} {
                error "$path:$number: $card in an extracted netlist, which must be flat"
            }
            if {$card eq ".subckt"} {
                if {[incr subcircuits] > 1} {
                    error "$path:$number: a second .subckt in an extracted netlist, which must be flat"
                }
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] < 0} {
                        dict set names [string tolower $word] $word
                        lappend ports [string tolower $word]
                    }
                }
            }
            continue
        }
        if {![string match {[a-z]} $letter]} {
            error "$path:$number: unreadable line '$text'"
        }

        if {$letter in {c r}} {
            if {[llength $words] != 4} {
                error "$path:$number: [lindex $words 0] needs two nodes and a value, not '$text'"
            }
            lassign $words name first second value
            if {[catch {atalaia::spice::number $value} farads_or_ohms]} {
                error "$path:$number: $farads_or_ohms on $name"
            }
            if {$farads_or_ohms < 0} {
                error "$path:$number: $name is negative"
            }
            foreach node [list $first $second] {
                dict set names [string tolower $node] $node
            }
            set pair [list [string tolower $first] [string tolower $second]]
            if {$letter eq "c"} {
                lappend capacitors [list {*}$pair $farads_or_ohms]
            } elseif {$farads_or_ohms < $wire_limit} {
                lappend wires $pair
            }
            continue
        }

        # a device: its nodes come before the model and the parameters
        set positional {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend positional $word
        }
        foreach node [lrange $positional 0 end-1] {
            dict set names [string tolower $node] $node
        }
    }
    dict create path $path names $names ports $ports capacitors $capacitors wires $wires
}

# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

# Node key -> net key, over the wires. A net is keyed by a ground name if it
# holds one, else by a port, else by its first node in sort order.
proc atalaia::wiring::nets {netlist} {
    variable ground_names
    set parent [dict create]
    foreach key [dict keys [dict get $netlist names]] {
        dict set parent $key $key
    }
    foreach pair [dict get $netlist wires] {
        lassign $pair first second
        set first [root $parent $first]
        set second [root $parent $second]
        if {$first ne $second} {
            dict set parent $second $first
        }
    }

    set members [dict create]
    foreach key [lsort [dict keys $parent]] {
        dict lappend members [root $parent $key] $key
    }
    set net [dict create]
    dict for {top keys} $members {
        set chosen {}
        foreach preferred [list $ground_names [dict get $netlist ports]] {
            foreach key $keys {
                if {$chosen eq "" && $key in $preferred} {
                    set chosen $key
                }
            }
        }
        if {$chosen eq ""} {
            set chosen [lindex $keys 0]
        }
        foreach key $keys {
            dict set net $key $chosen
        }
    }
    return $net
}

proc atalaia::wiring::root {parent key} {
    while {[dict get $parent $key] ne $key} {
        set key [dict get $parent $key]
    }
    return $key
}

proc atalaia::wiring::is_ground {net key} {
    variable ground_names
    foreach name $ground_names {
        if {[dict exists $net $name] && [dict get $net $name] eq $key} {
            return 1
        }
    }
    return 0
}

# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

# Returns one dict for each name asked: net (as written), total, ground
# (to VSS, node 0 and what is wired to them), other, and neighbours (net ->
# farads, the other part split by net). Capacitors inside one net are left
# out.
proc atalaia::wiring::measure {netlist names} {
    if {[llength $names] == 0} {
        error "no net to measure"
    }
    set net [nets $netlist]
    set written [dict get $netlist names]
    set results {}
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $net $key]} {
            error "no net $name in [dict get $netlist path]"
        }
        set own [dict get $net $key]
        set to_ground 0.0
        set neighbours [dict create]
        foreach capacitor [dict get $netlist capacitors] {
            lassign $capacitor first second farads
            set first [dict get $net $first]
            set second [dict get $net $second]
            if {$first eq $second} {
                continue
            }
            if {$first eq $own} {
                set far $second
            } elseif {$second eq $own} {
                set far $first
            } else {
                continue
            }
            if {[is_ground $net $far]} {
                set to_ground [expr {$to_ground + $farads}]
                continue
            }
            set far [dict get $written $far]
            if {![dict exists $neighbours $far]} {
                dict set neighbours $far 0.0
            }
            dict set neighbours $far [expr {[dict get $neighbours $far] + $farads}]
        }
        set other 0.0
        set sorted [dict create]
        foreach far [lsort -dictionary [dict keys $neighbours]] {
            set other [expr {$other + [dict get $neighbours $far]}]
            dict set sorted $far [dict get $neighbours $far]
        }
        lappend results [dict create net [dict get $written $key] total [expr {$to_ground + $other}] \
            ground $to_ground other $other neighbours $sorted]
    }
    return $results
}
