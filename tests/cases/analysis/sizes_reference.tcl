# Delay cell sizes of the first layout, held fixed for the hand-analysis tests

array set diglap::sizes {
    delay_stage {stages 1 wn 1.2 ratio 2 l 0.13 fingers 1 cap_w 0.85 cap_l 0.8 switch_w 1.0 tie_w 0.3}
    unary       {stages 4 wn 1.2 ratio 2 l 0.13 fingers 1 cap_w 0.85 cap_l 0.8 switch_w 1.0 tie_w 0.3}
}
