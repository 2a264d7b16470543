# Delay cell sizes

# Chosen in the sizing study (doc/sizing.md). Every stage of a cell carries
# the same load; b1 has one stage, the others an even number. The binary
# loads are calibrated on the extracted line at tt, on the master edge, so
# that every carry into a unary cell and the carries at codes 8 and 16 are
# long: dnl_min bounds only short steps.
array set diglap::sizes {
    delay_stage {stages 1 wn 2.0 ratio 2.05 l 0.13 fingers 2 cap_w 1.2 cap_l 0.85 switch_w 1.4 tie_w 0.3}
    b1          {stages 1 wn 2.0 ratio 2.05 l 0.13 fingers 2 cap_w 0.3 cap_l 0.49 switch_w 0.3 tie_w 0.3}
    b2          {stages 2 wn 2.0 ratio 2.05 l 0.13 fingers 2 cap_w 0.3 cap_l 0.44 switch_w 0.3 tie_w 0.3}
    b4          {stages 2 wn 2.0 ratio 2.05 l 0.13 fingers 2 cap_w 0.6 cap_l 0.47 switch_w 0.35 tie_w 0.3}
    b8          {stages 2 wn 2.0 ratio 2.05 l 0.13 fingers 2 cap_w 1.2 cap_l 0.48 switch_w 0.7 tie_w 0.3}
    b16         {stages 2 wn 2.0 ratio 2.05 l 0.13 fingers 2 cap_w 1.2 cap_l 0.82 switch_w 1.4 tie_w 0.3}
    unary       {stages 4 wn 2.0 ratio 2.05 l 0.13 fingers 2 cap_w 1.2 cap_l 0.85 switch_w 1.4 tie_w 0.3}
}

# Two unloaded inverters that restore the edge between unary cells after b1,
# where a loaded stage's slow master edge would otherwise add to the next
# cell, between the unary cells before b1 and their heavier binary
# neighbours, where cells interact at ff_hot, and at the output, so that
# the last cell sees a stage after it too
set diglap::spacer {stages 2 wn 2.0 ratio 2.05 l 0.13 fingers 2}

# The divider's clock input as the benches see it until the divider exists:
# two inverters of 2 um and 4 um after the line's output. delay_line_loaded
# draws them after the line, so that line_4g runs on them extracted too.
set diglap::stand_in {stages 2 wn 2.0 ratio 2 l 0.13 fingers 2}

# Cells of the line and their instances in line order. Unary cells next to
# each other in thermometer order sit on opposite sides of b1, the one odd
# stage, so their rise-fall residuals alternate in sign.
set diglap::line_cells {delay_stage b1 b2 b4 b8 b16 unary}
set diglap::line_instances {
    u1 unary u2 unary u3 unary u4 unary u5 unary u6 unary u7 unary
    b1 b1 b2 b2 b4 b4 b8 b8 b16 b16 sp1 spacer sp2 spacer sp3 spacer sp4 spacer sp5 spacer
}
set diglap::line_order {u1 b2 u3 b4 u5 sp5 b8 u7 sp4 b16 b1 u2 sp1 u4 sp2 u6 sp3}

# The line in one row, so that no stage output turns between rows: a turn
# would carry several fF more than any other stage output (layout/cells.tcl,
# delay_line)
set diglap::line_rows {
    {u1 b2 u3 b4 u5 sp5 b8 u7 sp4 b16 b1 u2 sp1 u4 sp2 u6 sp3}
}
