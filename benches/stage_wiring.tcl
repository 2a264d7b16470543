# Wiring capacitance of the stage outputs

set root [file dirname [file dirname [file normalize [info script]]]]

proc stop {reason} {
    puts stderr "stage_wiring: $reason"
    exit 1
}

proc read_options {arguments} {
    global env root
    array set options [list -netlist "" -sizes [file join $root layout sizes.tcl] -net ""]
    if {[llength $arguments] % 2} {
        stop "option [lindex $arguments end] has no value"
    }
    foreach {name value} $arguments {
        if {![info exists options($name)]} {
            stop "unknown option $name, expected -netlist, -sizes or -net"
        }
        if {$value eq ""} {
            stop "option $name has an empty value"
        }
        set options($name) $value
    }
    if {$options(-netlist) eq ""} {
        if {![info exists env(SIGNOFF_NETLIST)] || $env(SIGNOFF_NETLIST) eq ""} {
            stop "no -netlist given and SIGNOFF_NETLIST is not set"
        }
        set options(-netlist) $env(SIGNOFF_NETLIST)
    }
    return [array get options]
}

proc read_text {path what} {
    if {![file isfile $path]} {
        stop "$what $path is missing"
    }
    if {[catch {open $path} channel]} {
        stop "$what $path cannot be read: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Stages of one cell, a positive whole number
proc stage_count {sizes name path} {
    if {[catch {dict get $sizes stages} stages]} {
        stop "$path: the sizes of $name have no key stages"
    }
    if {![string is integer -strict $stages] || $stages < 1} {
        stop "$path: the stages of $name, $stages, are not a positive whole number"
    }
    return $stages
}

# Stage output nets in line order, from the sizes file
proc stage_nets {path} {
    set text [read_text $path "sizes file"]

    # Source it in a child interpreter, away from this script's variables
    set reader [interp create]
    $reader eval {namespace eval diglap {}}
    if {[catch {$reader eval $text} reason]} {
        stop "$path cannot be sourced: $reason"
    }
    foreach name {line_order line_instances spacer} {
        if {![$reader eval [list info exists diglap::$name]]} {
            stop "$path sets no diglap::$name"
        }
        set $name [$reader eval [list set diglap::$name]]
    }
    if {[llength $line_order] == 0} {
        stop "$path: diglap::line_order is empty"
    }
    if {[catch {dict size $line_instances}]} {
        stop "$path: diglap::line_instances is not a list of instance and cell pairs"
    }

    # Name the outputs of each instance
    set nets {}
    set k 0
    foreach instance $line_order {
        incr k
        if {![dict exists $line_instances $instance]} {
            stop "$path: $instance of diglap::line_order is not in diglap::line_instances"
        }
        set cell [dict get $line_instances $instance]
        if {$cell eq "spacer"} {
            set stages [stage_count $spacer spacer $path]
        } elseif {[$reader eval [list info exists diglap::sizes($cell)]]} {
            set stages [stage_count [$reader eval [list set diglap::sizes($cell)]] $cell $path]
        } else {
            stop "$path: diglap::sizes has no key $cell, the cell of $instance"
        }
        set instance [string tolower $instance]
        for {set stage 1} {$stage < $stages} {incr stage} {
            lappend nets x${instance}_n$stage
        }
        lappend nets [expr {$k == [llength $line_order] ? "out" : "line$k"}]
    }
    interp delete $reader
    return $nets
}

# Value of a capacitor in farads, or empty when it is not a number. SPICE
# drops letters after a number that are not a scale factor, so that
# 3.2x-18 would read as 3.2 F, and such a value fails here. An f after a
# scale factor is the unit, so 1.2fF is 1.2 fF.
proc farads {value} {
    array set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set value [string tolower $value]
    if {![regexp {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(?:(meg|[tgkmunpfa])f?)?$} $value -> number scale]} {
        return ""
    }
    if {$scale ne ""} {
        set number [expr {$number * $scales($scale)}]
    }
    return [expr {double($number)}]
}

# Capacitance on each net of delay_line, its pieces NET__* counted with NET
proc net_capacitance {path} {
    set text [read_text $path netlist]
    if {[string trim $text] eq ""} {
        stop "netlist $path is empty"
    }

    # Join continuation lines, keeping the number of each first line
    set lines {}
    set row 0
    foreach line [split $text \n] {
        incr row
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $row $line]
        }
    }

    # Sum the capacitors inside the subcircuit
    set inside 0
    set found 0
    set totals [dict create]
    foreach entry $lines {
        lassign $entry row line
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[string tolower [lindex $fields 1]] eq "delay_line"}]
            incr found $inside
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index $first 0] ne "c"} {
            continue
        }
        # Parameters such as m= would change the value, so more fields fail too
        if {[llength $fields] != 4} {
            stop "$path: line $row: capacitor '[string trim $line]' has [llength $fields] fields, expected name, two nets and a value"
        }
        lassign $fields name first_net second_net value
        set farads [farads $value]
        if {$farads eq ""} {
            stop "$path: line $row: capacitor $name has the value $value, which is not a number"
        }
        regsub {__.*$} [string tolower $first_net] "" first_net
        regsub {__.*$} [string tolower $second_net] "" second_net
        if {$first_net eq $second_net} {
            continue
        }
        foreach net [list $first_net $second_net] {
            if {![dict exists $totals $net]} {
                dict set totals $net 0.0
            }
            dict set totals $net [expr {[dict get $totals $net] + $farads}]
        }
    }
    if {$found == 0} {
        stop "$path holds no subcircuit delay_line"
    }
    if {$found > 1} {
        stop "$path holds the subcircuit delay_line $found times"
    }
    return $totals
}

proc figure {name farads} {
    return [format "%s = %.4f" $name [expr {$farads * 1e15}]]
}

proc main {arguments} {
    array set options [read_options $arguments]
    set nets [stage_nets $options(-sizes)]
    set totals [net_capacitance $options(-netlist)]

    # Check that every stage output is in the netlist
    set missing {}
    foreach net $nets {
        if {![dict exists $totals $net]} {
            lappend missing $net
        }
    }
    if {[llength $missing] == [llength $nets]} {
        stop "none of the [llength $nets] stage output nets of $options(-sizes), [lindex $nets 0] to [lindex $nets end], has a capacitor in $options(-netlist)"
    }
    if {[llength $missing] == 1} {
        stop "stage output net $missing of $options(-sizes) has no capacitor in $options(-netlist)"
    }
    if {[llength $missing] > 1} {
        stop "stage output nets [join $missing ", "] of $options(-sizes) have no capacitor in $options(-netlist)"
    }

    # Find the largest and the mean
    set largest ""
    set sum 0.0
    foreach net $nets {
        set value [dict get $totals $net]
        set sum [expr {$sum + $value}]
        if {$largest eq "" || $value > [dict get $totals $largest]} {
            set largest $net
        }
    }
    set lines [list "stage_wiring: largest on $largest" \
        "stage_nets = [llength $nets]" \
        [figure stage_wiring_ff [dict get $totals $largest]] \
        [figure stage_wiring_mean_ff [expr {$sum / [llength $nets]}]]]

    # Add the asked net
    if {$options(-net) ne ""} {
        regsub {__.*$} [string tolower $options(-net)] "" net
        if {![dict exists $totals $net]} {
            stop "net $net has no capacitor in $options(-netlist)"
        }
        lappend lines [figure net_wiring_ff [dict get $totals $net]]
    }
    puts [join $lines \n]
}

if {[catch {main $argv} reason]} {
    stop "internal error: $reason"
}
