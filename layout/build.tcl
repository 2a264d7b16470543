# Build delay cells and the delay line to GDS

set here [file dirname [file normalize [info script]]]

# Draw each cell named in DIGLAP_CELLS and write DIGLAP_GDS/CELL.gds. Magic
# exits with status 0 after a script error, so every error ends in exit 1.
if {[catch {
    source $here/diglap.tcl
    source $here/cells.tcl
    source $here/sizes.tcl
    source $here/instances.tcl
    source $here/control.tcl
    source $here/divider.tcl
    foreach cell $env(DIGLAP_CELLS) {
        puts "layout: building $cell"
        if {$cell in {delay_line delay_line_loaded}} {
            set sizes [array get diglap::sizes]
            lappend sizes spacer $diglap::spacer
            set rows {}
            foreach row $diglap::line_rows {
                lappend rows [lmap instance $row {dict get $diglap::line_instances $instance}]
            }
            if {[concat {*}$diglap::line_rows] ne $diglap::line_order} {
                error "the rows of sizes.tcl, [concat {*}$diglap::line_rows], are not the line order $diglap::line_order"
            }
            set tail [expr {$cell eq "delay_line_loaded" ? [list -tail $diglap::stand_in] : {}}]
            set line [diglap::delay_line $cell -rows $rows -sizes $sizes {*}$tail]
            puts "layout: delay_line [dict get $line controls] controls in [dict get $line rows] rows"
        } elseif {$cell eq "control_slice"} {
            diglap::control_slice $cell -strobe $diglap::control(strobe) -latch $diglap::control(latch) \
                -buffer $diglap::control(buffer) -driver $diglap::control(driver)
        } elseif {$cell eq "change_bit"} {
            diglap::change_bit $cell -delay $diglap::control(delay) -gate $diglap::control(gate)
        } elseif {$cell eq "line_control"} {
            # The strobe runs in the order of diglap::strobe_order only, as in cells/control.tcl
            set control [diglap::line_control $cell -sizes [array get diglap::control] \
                -gates $diglap::control_gates -sources [diglap::control_sources] -order [diglap::strobe_order]]
            puts "layout: line_control [diglap::um [dict get $control width]] um by [diglap::um [dict get $control height]] um, strobe from [lindex [dict get $control order] 0]"
        } elseif {$cell eq "lo_output"} {
            set row [diglap::output_row $cell -sizes [array get diglap::swap] -gates $diglap::swap_gates \
                -phases $diglap::phases]
            puts "layout: lo_output [diglap::um [dict get $row width]] um by [diglap::um [dict get $row height]] um"
        } elseif {[info exists diglap::sizes($cell)] || $cell eq "spacer"} {
            set arguments {}
            foreach {key value} [expr {$cell eq "spacer" ? $diglap::spacer : $diglap::sizes($cell)}] {
                lappend arguments -$key $value
            }
            diglap::delay_cell $cell {*}$arguments
        } elseif {[info exists diglap::instances($cell)]} {
            diglap::test_instance $cell
        } else {
            error "no sizes for cell $cell in sizes.tcl or instances.tcl"
        }
        load $cell
        gds write [file join $env(DIGLAP_GDS) $cell.gds]
        puts "layout: wrote $cell.gds"
    }
} message]} {
    puts stderr "layout: $message"
    exit 1
}
quit -noprompt
