# Delay cell sizes of the line fixture

# A copy of layout/sizes.tcl taken with tests/fixtures/delay_line_extracted.spice,
# so that later sizing changes leave the fixture test alone

# Chosen in the sizing study (doc/sizing.md). Every stage of a cell carries
# the same load; b1 has one stage, the others an even number. The binary
# loads are sized against the unary cell in the line at tt.
array set diglap::sizes {
    delay_stage {stages 1 wn 2.0 ratio 2.05 l 0.13 fingers 2 cap_w 1.2 cap_l 0.85 switch_w 1.4 tie_w 0.3}
    b1          {stages 1 wn 2.0 ratio 2.05 l 0.13 fingers 2 cap_w 0.3 cap_l 0.51 switch_w 0.3 tie_w 0.3}
    b2          {stages 2 wn 2.0 ratio 2.05 l 0.13 fingers 2 cap_w 0.3 cap_l 0.46 switch_w 0.3 tie_w 0.3}
    b4          {stages 2 wn 2.0 ratio 2.05 l 0.13 fingers 2 cap_w 0.6 cap_l 0.51 switch_w 0.35 tie_w 0.3}
    b8          {stages 2 wn 2.0 ratio 2.05 l 0.13 fingers 2 cap_w 1.2 cap_l 0.47 switch_w 0.7 tie_w 0.3}
    b16         {stages 2 wn 2.0 ratio 2.05 l 0.13 fingers 2 cap_w 1.2 cap_l 0.83 switch_w 1.4 tie_w 0.3}
    unary       {stages 4 wn 2.0 ratio 2.05 l 0.13 fingers 2 cap_w 1.2 cap_l 0.85 switch_w 1.4 tie_w 0.3}
}

# Two unloaded inverters that restore the edge between unary cells after b1,
# where a loaded stage's slow master edge would otherwise add to the next
# cell, and at the output, so that the last cell sees a stage after it too
set diglap::spacer {stages 2 wn 2.0 ratio 2.05 l 0.13 fingers 2}

# Cells of the line and their instances in line order. Unary cells next to
# each other in thermometer order sit on opposite sides of b1, the one odd
# stage, so their rise-fall residuals alternate in sign.
set diglap::line_cells {delay_stage b1 b2 b4 b8 b16 unary}
set diglap::line_instances {
    u1 unary u2 unary u3 unary u4 unary u5 unary u6 unary u7 unary
    b1 b1 b2 b2 b4 b4 b8 b8 b16 b16 sp1 spacer sp2 spacer sp3 spacer sp4 spacer
}
set diglap::line_order {u1 b2 u3 b4 u5 b8 u7 sp4 b16 b1 u2 sp1 u4 sp2 u6 sp3}

# The line in one row, so that no stage output turns between rows: a turn
# would carry several fF more than any other stage output (layout/cells.tcl,
# delay_line)
set diglap::line_rows {
    {u1 b2 u3 b4 u5 b8 u7 sp4 b16 b1 u2 sp1 u4 sp2 u6 sp3}
}
