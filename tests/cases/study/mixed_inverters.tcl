# Test case: b2 has another inverter than the rest of the line, which the study refuses
array set diglap::sizes {
    b1    {stages 1 wn 2.0 ratio 2.1 l 0.13 fingers 2 cap_w 0.3 cap_l 0.49 switch_w 0.3 tie_w 0.3}
    b2    {stages 2 wn 1.2 ratio 2.1 l 0.13 fingers 2 cap_w 0.3 cap_l 0.44 switch_w 0.3 tie_w 0.3}
    b4    {stages 2 wn 2.0 ratio 2.1 l 0.13 fingers 2 cap_w 0.6 cap_l 0.48 switch_w 0.35 tie_w 0.3}
    b8    {stages 2 wn 2.0 ratio 2.1 l 0.13 fingers 2 cap_w 1.2 cap_l 0.45 switch_w 0.7 tie_w 0.3}
    b16   {stages 2 wn 2.0 ratio 2.1 l 0.13 fingers 2 cap_w 1.2 cap_l 0.8 switch_w 1.4 tie_w 0.3}
    unary {stages 4 wn 2.0 ratio 2.1 l 0.13 fingers 2 cap_w 1.2 cap_l 0.8 switch_w 1.4 tie_w 0.3}
}
set diglap::line_order {u1 b2 u3 b4 u5 b8 u7 b16 b1 u2 sp1 u4 sp2 u6}
