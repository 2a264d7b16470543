# Waveform procedures of the post scripts

proc stop {reason} {
    puts stderr "$::post_name: $reason"
    exit 1
}

# Options as -name value pairs over the defaults, a list of names and
# values. -dir, where it is an option, defaults to $SIGNOFF_DIR.
proc parse_options {arguments defaults} {
    global env
    array set options $defaults
    if {[llength $arguments] % 2} {
        stop "option [lindex $arguments end] has no value"
    }
    set names [dict keys $defaults]
    foreach {name value} $arguments {
        if {![info exists options($name)]} {
            stop "unknown option $name, expected [join [lrange $names 0 end-1] ", "] or [lindex $names end]"
        }
        set options($name) $value
    }
    if {[info exists options(-dir)] && $options(-dir) eq ""} {
        if {![info exists env(SIGNOFF_DIR)]} {
            stop "no -dir given and SIGNOFF_DIR is not set"
        }
        set options(-dir) $env(SIGNOFF_DIR)
    }
    return [array get options]
}

# Names and columns of a wrdata file; every value must be a number
proc read_table {path} {
    if {![file exists $path]} {
        stop "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        stop "$path holds no waveform"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        set data($name) {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            stop "$path: line $row has [llength $values] values, expected [llength $names]"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                stop "$path: line $row: $value is not a number"
            }
            lappend data($name) $value
        }
    }
    return [list $names [array get data]]
}

# Columns of a wrdata file by name. The header must hold time, the leading
# columns, at least one boundary and v(out), in that order; what names
# them in the error.
proc read_waves {path leading what} {
    lassign [read_table $path] names data
    set count [llength $leading]
    if {[lindex $names 0] ne "time" || [llength $names] < $count + 3
            || [lrange $names 1 $count] ne $leading || [lindex $names end] ne "v(out)"} {
        stop "$path: header [join $names] is not $what"
    }
    return [list $names $data]
}

# Columns of a wrdata file whose header must be exactly time and columns
proc read_columns {path columns} {
    lassign [read_table $path] names data
    if {$names ne [concat time $columns]} {
        stop "$path: header is not time [join $columns], but [join $names]"
    }
    return $data
}

# Times at which a wave crosses level, rising (1) or falling (0)
proc crossings {times wave level} {
    set result {}
    set previous_t ""
    foreach t $times v $wave {
        if {$previous_t ne ""} {
            if {$previous_v < $level && $v >= $level} {
                lappend result [list [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}] 1]
            } elseif {$previous_v >= $level && $v < $level} {
                lappend result [list [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}] 0]
            }
        }
        set previous_t $t
        set previous_v $v
    }
    return $result
}

# Check that every crossing of the node before reaches this node: pairs in
# order, each less than a period later, with one sense, and none missing.
# Returns what is wrong, or nothing.
proc follow {before name after end period} {
    set count [llength $after]
    if {$count > [llength $before]} {
        return "extra crossing at $name: [llength $before] crossings before it, $count at it"
    }
    set sense ""
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $before $k] t0 d0
        lassign [lindex $after $k] t1 d1
        set delay [expr {$t1 - $t0}]
        if {$delay <= 0 || $delay >= $period} {
            return "pulse lost at $name: crossing [expr {$k + 1}] comes [format %.1f [expr {$delay * 1e12}]] ps after the one before it, not within a period"
        }
        set same [expr {$d0 == $d1}]
        if {$sense eq ""} {
            set sense $same
        } elseif {$same != $sense} {
            return "pulse lost at $name: crossing [expr {$k + 1}] has the other sense"
        }
    }
    foreach edge [lrange $before $count end] {
        if {[lindex $edge 0] < $end - $period} {
            return "pulse lost at $name: [llength $before] crossings before it, only $count at it"
        }
    }
    return ""
}
