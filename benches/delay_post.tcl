# Delay line post script

# Name the columns, cells and states
set columns {time v(vdd) v(lo2_p) v(lo2_n) v(out)}
set cells {b1 b2 b4 b8 b16 u1 u2 u3 u4 u5 u6 u7}
set carry_codes {15 31 63 64 95 96 127 128 159 160 191 192 223 224}
set benches(endpoints) {off on}
set benches(code_sweep) [concat {off on} $cells [lmap code $carry_codes {string cat c $code}]]

# Print a reason and stop without figures
proc stop {reason} {
    puts stderr "delay_post: $reason"
    exit 1
}

# Write seconds as ps for a message
proc ps {seconds} {
    format %.3f [expr {$seconds * 1e12}]
}

# Count crossings in a message
proc crossing_count {count kind} {
    return "$count $kind crossing[expr {$count == 1 ? "" : "s"}]"
}

# Check the options and fill in the defaults
proc read_options {arguments} {
    global env
    array set options {-bench "" -dir "" -period 500e-12 -master rise -polarity inverting}
    if {[llength $arguments] % 2} {
        stop "option [lindex $arguments end] has no value"
    }
    foreach {name value} $arguments {
        if {![info exists options($name)]} {
            stop "unknown option $name, expected -bench, -dir, -period, -master or -polarity"
        }
        set options($name) $value
    }

    if {$options(-bench) ni {endpoints code_sweep}} {
        stop "-bench is '$options(-bench)', expected endpoints or code_sweep"
    }
    if {$options(-master) ni {rise fall}} {
        stop "-master is '$options(-master)', expected rise or fall"
    }
    if {$options(-polarity) ni {inverting noninverting}} {
        stop "-polarity is '$options(-polarity)', expected inverting or noninverting"
    }
    if {![regexp {^\+?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $options(-period)]
            || $options(-period) <= 0 || $options(-period) == Inf} {
        stop "-period is '$options(-period)', expected a positive plain number in seconds such as 500e-12"
    }
    if {$options(-dir) eq ""} {
        if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
            stop "no -dir given and SIGNOFF_DIR is not set"
        }
        set options(-dir) $env(SIGNOFF_DIR)
    }
    if {![file isdirectory $options(-dir)]} {
        stop "run folder $options(-dir) does not exist"
    }
    return [array get options]
}

# Read one state's waveform into a dict of columns
proc read_state {folder state} {
    global columns
    set path [file join $folder $state.txt]
    if {![file exists $path]} {
        error "state $state: file $path is missing"
    }
    set channel [open $path]
    set text [string trimright [read $channel]]
    close $channel
    if {$text eq ""} {
        error "state $state: file $path is empty"
    }

    # Find the columns by name
    set lines [split $text \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $header {
        if {$name ni $columns} {
            error "state $state: header column '$name' is not one of $columns"
        }
    }
    foreach name $columns {
        set found [lsearch -all -exact $header $name]
        if {[llength $found] == 0} {
            error "state $state: header lacks the column $name"
        }
        if {[llength $found] > 1} {
            error "state $state: header names $name [llength $found] times"
        }
        set index($name) [lindex $found 0]
    }
    if {[llength $lines] < 2} {
        error "state $state: file $path has a header and no rows"
    }

    # Read the rows
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set data [dict create]
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $header]} {
            error "state $state: line $line_number has [llength $values] values, the header names [llength $header]"
        }
        foreach value $values {
            if {![regexp $number $value]} {
                error "state $state: line $line_number holds '$value', which is not a number"
            }
        }
        foreach name $columns {
            dict lappend data $name [expr {double([lindex $values $index($name)])}]
        }
        set time [lindex $values $index(time)]
        if {$line_number > 2 && $time <= $last_time} {
            error "state $state: time $time s on line $line_number does not increase from $last_time s on the line before"
        }
        set last_time $time
    }
    return $data
}

# List the times and directions at which a waveform crosses a level
proc crossings {times values level} {
    set result {}
    set last_sign 0
    foreach time $times value $values {
        set sign [expr {$value > $level ? 1 : ($value < $level ? -1 : 0)}]
        if {$sign == 0} {
            # A sample exactly on the level starts a crossing, which the next signed sample confirms
            if {$last_sign != 0 && ![info exists touch]} {
                set touch $time
            }
        } else {
            if {$last_sign != 0 && $sign != $last_sign} {
                if {[info exists touch]} {
                    set at $touch
                } else {
                    set at [expr {$last_time + ($level - $last_value) * ($time - $last_time) / ($value - $last_value)}]
                }
                lappend result [list $at [expr {$sign > 0 ? "rise" : "fall"}]]
            }
            unset -nocomplain touch
            set last_sign $sign
        }
        set last_time $time
        set last_value $value
    }
    return $result
}

# Pair the edges of one state and return its rising and falling output delays
proc measure {state data period polarity} {
    set times [dict get $data time]
    set vdd [lindex [dict get $data v(vdd)] 0]
    if {$vdd <= 0} {
        error "state $state: v(vdd) is $vdd V in the first row, so the output has no threshold"
    }
    set clock [lmap p [dict get $data v(lo2_p)] n [dict get $data v(lo2_n)] {expr {$p - $n}}]
    set inputs [crossings $times $clock 0.0]
    set outputs [crossings $times [dict get $data v(out)] [expr {$vdd / 2}]]

    set directions [lsort -unique [lmap edge $inputs {lindex $edge 1}]]
    if {[llength $inputs] < 2 || [llength $directions] < 2} {
        error "state $state: [crossing_count [llength $inputs] input], at least a rising and a falling one are needed"
    }
    set first_input [lindex $inputs 0 0]
    if {[llength $outputs] > 0 && [lindex $outputs 0 0] < $first_input} {
        error "state $state: output crossing at [ps [lindex $outputs 0 0]] ps comes before the first input crossing at [ps $first_input] ps"
    }
    if {[llength $outputs] != [llength $inputs]} {
        error "state $state: [crossing_count [llength $inputs] input] but [crossing_count [llength $outputs] output]"
    }

    # Check each pair's direction
    set opposite {rise fall fall rise}
    set words {rise rising fall falling}
    set line [expr {$polarity eq "inverting" ? "an inverting line" : "a noninverting line"}]
    set number 0
    foreach input $inputs output $outputs {
        incr number
        lassign $input input_time input_direction
        lassign $output output_time output_direction
        set expected [expr {$polarity eq "inverting" ? [dict get $opposite $input_direction] : $input_direction}]
        if {$output_direction ne $expected} {
            error "state $state: output edge $number at [ps $output_time] ps is [dict get $words $output_direction]\
                but follows the [dict get $words $input_direction] input edge at [ps $input_time] ps of $line,\
                so a [dict get $words $output_direction] edge would be taken for a [dict get $words $expected] one"
        }
        set delay [expr {$output_time - $input_time}]
        if {![info exists delays($output_direction)]} {
            set delays($output_direction) $delay
        }
    }

    # Check the skew and the first output pulse
    set problems {}
    set skew [expr {$delays(rise) - $delays(fall)}]
    if {abs($skew) > $period / 4} {
        lappend problems "state $state: rising-edge delay [ps $delays(rise)] ps and falling-edge delay [ps $delays(fall)] ps\
            differ by [ps [expr {abs($skew)}]] ps, more than a quarter period ([ps [expr {$period / 4}]] ps)"
    }
    set pulse [expr {[lindex $outputs 1 0] - [lindex $outputs 0 0]}]
    set duty [expr {$pulse / $period}]
    if {$duty < 0.4 || $duty > 0.6} {
        lappend problems "state $state: first output pulse lasts [ps $pulse] ps,\
            [format %.2f [expr {100 * $duty}]]% of the [ps $period] ps period, outside 40 to 60%"
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
    return [list rise $delays(rise) fall $delays(fall)]
}

# Return the cells that a code turns on
proc code_cells {code} {
    set on {}
    for {set bit 0} {$bit < 5} {incr bit} {
        if {($code >> $bit) & 1} {
            lappend on b[expr {1 << $bit}]
        }
    }
    for {set unary 1} {$unary <= $code / 32} {incr unary} {
        lappend on u$unary
    }
    return $on
}

# Divide the range into 255 steps
proc lsb_of {delay} {
    set lsb [expr {([dict get $delay on] - [dict get $delay off]) / 255.0}]
    if {$lsb <= 0} {
        error "on state delay [ps [dict get $delay on]] ps is not above off state delay [ps [dict get $delay off]] ps,\
            so the LSB is not positive"
    }
    return $lsb
}

# Work out DNL and INL from one set of state delays
proc linearity {delay} {
    global cells carry_codes
    set lsb [lsb_of $delay]
    set off [dict get $delay off]
    set on [dict get $delay on]

    # Sum the increments
    foreach cell $cells {
        set increment($cell) [expr {[dict get $delay $cell] - $off}]
    }
    for {set code 0} {$code < 256} {incr code} {
        set sum $off
        foreach cell [code_cells $code] {
            set sum [expr {$sum + $increment($cell)}]
        }
        set summed($code) $sum
    }

    # Take the simulated delays, with code 254 summed since it is not simulated
    foreach code $carry_codes {
        set simulated($code) [dict get $delay c$code]
    }
    array set simulated [list 16 [dict get $delay b16] 32 [dict get $delay u1] 255 $on 254 $summed(254)]

    # Collect every DNL and INL value at each code, summed and simulated
    for {set code 0} {$code < 256} {incr code} {
        set inl($code) [list [expr {($summed($code) - $off) / $lsb - $code}]]
        if {[info exists simulated($code)] && $code != 254} {
            lappend inl($code) [expr {($simulated($code) - $off) / $lsb - $code}]
        }
        if {$code == 0} {
            continue
        }
        set before [expr {$code - 1}]
        set dnl($code) [list [expr {($summed($code) - $summed($before)) / $lsb - 1}]]
        if {[info exists simulated($code)] && [info exists simulated($before)]} {
            lappend dnl($code) [expr {($simulated($code) - $simulated($before)) / $lsb - 1}]
        }
    }

    # Keep the worst of each figure
    set dnl_min Inf
    set dnl_abs_max 0.0
    set inl_abs_max 0.0
    for {set code 0} {$code < 256} {incr code} {
        foreach value $inl($code) {
            set inl_abs_max [expr {max($inl_abs_max, abs($value))}]
        }
        if {$code == 0} {
            continue
        }
        foreach value $dnl($code) {
            set dnl_min [expr {min($dnl_min, $value)}]
            set dnl_abs_max [expr {max($dnl_abs_max, abs($value))}]
        }
    }

    # Name the lowest code at the least DNL, so that rounding does not pick among equal steps
    for {set code 1} {$code < 256} {incr code} {
        if {[tcl::mathfunc::min {*}$dnl($code)] <= $dnl_min + 1e-9} {
            set dnl_min_code $code
            break
        }
    }

    return [dict create lsb $lsb range [expr {$on - $off}] dnl_min $dnl_min dnl_min_code $dnl_min_code \
        dnl_abs_max $dnl_abs_max inl_abs_max $inl_abs_max \
        code255_error [expr {($summed(255) - $on) / $lsb}] summed_255 $summed(255) increments [array get increment]]
}

# Format one figure line
proc figure {name value} {
    set text [format %.6f $value]
    if {[regexp {^-0\.?0*$} $text]} {
        set text [string range $text 1 end]
    }
    return "$name = $text"
}

# Check every state and print the bench's figures
proc main {arguments} {
    global benches cells

    array set options [read_options $arguments]
    set period [expr {double($options(-period))}]
    set problems {}
    foreach state $benches($options(-bench)) {
        if {[catch {measure $state [read_state $options(-dir) $state] $period $options(-polarity)} result]} {
            lappend problems {*}[split $result \n]
            continue
        }
        set rise [dict get $result rise]
        set fall [dict get $result fall]
        dict set master $state [dict get $result $options(-master)]
        dict set average $state [expr {($rise + $fall) / 2}]
    }
    if {[llength $problems]} {
        stop [join $problems "\ndelay_post: "]
    }

    # Report the end points
    set lines {}
    if {$options(-bench) eq "endpoints"} {
        foreach prefix {"" average_} delay [list $master $average] {
            set range [expr {[dict get $delay on] - [dict get $delay off]}]
            lappend lines [figure ${prefix}tuning_range_ps [expr {$range * 1e12}]]
            lappend lines [figure ${prefix}lsb_mean_ps [expr {$range / 255 * 1e12}]]
        }
        puts [join $lines \n]
        return
    }

    # Check code 255 on the master edge
    if {[catch {
        set master_figures [linearity $master]
        set average_figures [linearity $average]
    } reason]} {
        stop $reason
    }
    set error_lsb [dict get $master_figures code255_error]
    if {abs($error_lsb) > 1} {
        stop "summed code 255 delay [ps [dict get $master_figures summed_255]] ps is [format %.4f $error_lsb] LSB from the\
            simulated on state [ps [dict get $master on]] ps, more than 1 LSB"
    }

    # Report the code sweep
    foreach prefix {"" average_} result [list $master_figures $average_figures] {
        lappend lines [figure ${prefix}dnl_min_lsb [dict get $result dnl_min]]
        lappend lines "${prefix}dnl_min_code = [dict get $result dnl_min_code]"
        lappend lines [figure ${prefix}dnl_abs_max_lsb [dict get $result dnl_abs_max]]
        lappend lines [figure ${prefix}inl_abs_max_lsb [dict get $result inl_abs_max]]
        lappend lines [figure ${prefix}code255_error_lsb [dict get $result code255_error]]
        lappend lines [figure ${prefix}lsb_mean_ps [expr {[dict get $result lsb] * 1e12}]]
        lappend lines [figure ${prefix}tuning_range_ps [expr {[dict get $result range] * 1e12}]]
    }
    lappend lines [figure off_delay_ps [expr {[dict get $master off] * 1e12}]]
    lappend lines [figure on_delay_ps [expr {[dict get $master on] * 1e12}]]
    set increments [dict get $master_figures increments]
    foreach cell $cells {
        lappend lines [figure increment_${cell}_ps [expr {[dict get $increments $cell] * 1e12}]]
    }
    puts [join $lines \n]
}

# Report a crash as a failure of its own
if {[catch {main $argv} reason]} {
    stop "internal error: $reason"
}
