# Shared parts of the schematic generators

set header "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    puts "$::generator: wrote [file tail $path]"
}

proc label {x y net flip} {
    global label_count
    incr label_count
    return "C {lab_pin.sym} $x $y 0 $flip {name=l$label_count sig_type=std_logic lab=$net}"
}

# One MOS device with its four terminals labelled
proc mos {type x y name w l drain gate source {fingers 1}} {
    set body [expr {$type eq "nmos" ? "vss" : "vdd"}]
    set top [expr {$type eq "nmos" ? $drain : $source}]
    set bottom [expr {$type eq "nmos" ? $source : $drain}]
    return [list "C {sg13g2_pr/sg13_lv_$type.sym} $x $y 0 0 {name=$name l=[format %gu $l] w=[format %gu $w] ng=$fingers m=1 model=sg13_lv_$type spiceprefix=X}" \
        [label [expr {$x - 20}] $y $gate 0] [label [expr {$x + 20}] [expr {$y - 30}] $top 1] \
        [label [expr {$x + 20}] $y $body 1] [label [expr {$x + 20}] [expr {$y + 30}] $bottom 1]]
}

# A gate of the primitives' circuits, devices named after the gate, with
# wn, ratio, l and optionally fingers from the dictionary sizes
proc logic {kind name inputs output sizes x} {
    set fingers 1
    dict with sizes {}
    set wp [expr {$wn * $ratio}]
    lassign $inputs a b
    set lines {}
    switch $kind {
        inv {
            lappend lines {*}[mos pmos $x -100 MP$name $wp $l $output $a vdd $fingers] \
                {*}[mos nmos $x 100 MN$name $wn $l $output $a vss $fingers]
        }
        nand2 {
            lappend lines {*}[mos pmos $x -100 MPA$name $wp $l $output $a vdd] \
                {*}[mos pmos [expr {$x + 100}] -100 MPB$name $wp $l $output $b vdd] \
                {*}[mos nmos $x 100 MNA$name $wn $l $output $a ${name}_n] \
                {*}[mos nmos [expr {$x + 100}] 100 MNB$name $wn $l ${name}_n $b vss]
        }
        nor2 {
            lappend lines {*}[mos pmos $x -100 MPA$name $wp $l $output $a ${name}_p] \
                {*}[mos pmos [expr {$x + 100}] -100 MPB$name $wp $l ${name}_p $b vdd] \
                {*}[mos nmos $x 100 MNA$name $wn $l $output $a vss] \
                {*}[mos nmos [expr {$x + 100}] 100 MNB$name $wn $l $output $b vss]
        }
        latch {
            # Clocked input and feedback inverters, so that no device fights a write
            lassign $inputs d en
            set enb ${name}_enb
            set x1 ${name}_x
            lappend lines {*}[mos pmos $x -100 MP0$name $wp $l $enb $en vdd] \
                {*}[mos nmos $x 100 MN0$name $wn $l $enb $en vss] \
                {*}[mos pmos [expr {$x + 100}] -100 MP1$name $wp $l ${name}_p1 $d vdd] \
                {*}[mos pmos [expr {$x + 200}] -100 MP2$name $wp $l $x1 $enb ${name}_p1] \
                {*}[mos nmos [expr {$x + 200}] 100 MN2$name $wn $l $x1 $en ${name}_n1] \
                {*}[mos nmos [expr {$x + 100}] 100 MN1$name $wn $l ${name}_n1 $d vss] \
                {*}[mos pmos [expr {$x + 300}] -100 MP3$name $wp $l $output $x1 vdd] \
                {*}[mos nmos [expr {$x + 300}] 100 MN3$name $wn $l $output $x1 vss] \
                {*}[mos pmos [expr {$x + 400}] -100 MP4$name $wp $l ${name}_p2 $output vdd] \
                {*}[mos pmos [expr {$x + 500}] -100 MP5$name $wp $l $x1 $en ${name}_p2] \
                {*}[mos nmos [expr {$x + 500}] 100 MN5$name $wn $l $x1 $enb ${name}_n2] \
                {*}[mos nmos [expr {$x + 400}] 100 MN4$name $wn $l ${name}_n2 $output vss]
        }
        tg {
            # Transmission gate from a to the output, on while on is high
            lassign $inputs a on on_b
            lappend lines {*}[mos pmos $x -100 MP$name $wp $l $output $on_b $a $fingers] \
                {*}[mos nmos $x 100 MN$name $wn $l $output $on $a $fingers]
        }
        default {
            error "$::generator: unknown gate $kind"
        }
    }
    return $lines
}

# Pins of a cell schematic, inputs first
proc pins {inputs outputs} {
    set lines {}
    set k 0
    foreach pin $inputs {
        incr k
        lappend lines "C {ipin.sym} -400 [expr {-300 + 20 * $k}] 0 0 {name=p$k lab=$pin}"
    }
    foreach pin $outputs {
        incr k
        lappend lines "C {opin.sym} -300 [expr {-300 + 20 * $k}] 0 0 {name=p$k lab=$pin}"
    }
    incr k
    lappend lines "C {iopin.sym} -200 -300 0 0 {name=p$k lab=vdd}"
    incr k
    lappend lines "C {iopin.sym} -200 -260 0 0 {name=p$k lab=vss}"
    return $lines
}

# Symbol: inputs on the left, outputs on the right, supplies on top
proc symbol {inputs outputs} {
    set rows [expr {max([llength $inputs], [llength $outputs])}]
    set half [expr {10 * ($rows + 1)}]
    set lines [list "v {xschem version=3.4.5 file_version=1.2}" "G {}" \
        "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}" \
        "V {}" "S {}" "E {}" \
        "B 4 -60 -$half 60 $half {}" \
        "L 4 -20 -$half -20 [expr {-$half - 20}] {}" "L 4 20 -$half 20 [expr {-$half - 20}] {}" \
        "B 5 -22.5 [expr {-$half - 22.5}] -17.5 [expr {-$half - 17.5}] {name=vdd dir=inout}" \
        "B 5 17.5 [expr {-$half - 22.5}] 22.5 [expr {-$half - 17.5}] {name=vss dir=inout}" \
        "T {vdd} -27 [expr {-$half + 3}] 0 0 0.15 0.15 {}" "T {vss} 13 [expr {-$half + 3}] 0 0 0.15 0.15 {}"]
    set y [expr {-$half + 20}]
    foreach pin $inputs {
        lappend lines "L 4 -80 $y -60 $y {}" \
            "B 5 -82.5 [expr {$y - 2.5}] -77.5 [expr {$y + 2.5}] {name=$pin dir=in}" \
            "T {$pin} -57 [expr {$y - 5}] 0 0 0.12 0.12 {}"
        incr y 20
    }
    set y [expr {-$half + 20}]
    foreach pin $outputs {
        lappend lines "L 4 60 $y 80 $y {}" \
            "B 5 77.5 [expr {$y - 2.5}] 82.5 [expr {$y + 2.5}] {name=$pin dir=out}" \
            "T {$pin} 57 [expr {$y - 5}] 0 1 0.12 0.12 {}"
        incr y 20
    }
    lappend lines "T {@symname} -55 [expr {$half + 5}] 0 0 0.2 0.2 {}" \
        "T {@name} 62 [expr {-$half - 20}] 0 0 0.2 0.2 {}"
    return "[join $lines \n]\n"
}

proc write_cell {name title inputs outputs body} {
    global header note root
    set lines [list $header "T {$name: $title} -400 -430 0 0 0.4 0.4 {}" "T {$note} -400 -380 0 0 0.25 0.25 {}"]
    lappend lines {*}[pins $inputs $outputs] {*}$body
    write_file [file join $root cells $name.sch] "[join $lines \n]\n"
    write_file [file join $root cells $name.sym] [symbol $inputs $outputs]
}

