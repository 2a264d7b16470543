# Test case: a line of two-stage unary cells in its own order, 23 stage controls
array set diglap::sizes {
    b1    {stages 1 wn 2.0 ratio 2.05 l 0.13 fingers 2 cap_w 0.3 cap_l 0.51 switch_w 0.3 tie_w 0.3}
    b2    {stages 2 wn 2.0 ratio 2.05 l 0.13 fingers 2 cap_w 0.3 cap_l 0.46 switch_w 0.3 tie_w 0.3}
    b4    {stages 2 wn 2.0 ratio 2.05 l 0.13 fingers 2 cap_w 0.6 cap_l 0.51 switch_w 0.35 tie_w 0.3}
    b8    {stages 2 wn 2.0 ratio 2.05 l 0.13 fingers 2 cap_w 1.2 cap_l 0.47 switch_w 0.7 tie_w 0.3}
    b16   {stages 2 wn 2.0 ratio 2.05 l 0.13 fingers 2 cap_w 1.2 cap_l 0.83 switch_w 1.4 tie_w 0.3}
    unary {stages 2 wn 2.0 ratio 2.05 l 0.13 fingers 2 cap_w 2.4 cap_l 0.85 switch_w 2.8 tie_w 0.3}
}
set diglap::line_instances {
    u1 unary u2 unary u3 unary u4 unary u5 unary u6 unary u7 unary
    b1 b1 b2 b2 b4 b4 b8 b8 b16 b16 sp1 spacer sp2 spacer
}
set diglap::line_order {b1 u1 b2 u2 sp1 b4 u3 b8 u4 b16 u5 u6 u7 sp2}
