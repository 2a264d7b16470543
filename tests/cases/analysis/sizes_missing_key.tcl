# Delay cell sizes without tie_w in one cell

array set diglap::sizes {
    delay_stage {stages 1 wn 1.2 ratio 2 l 0.13 fingers 1 cap_w 0.85 cap_l 0.8 switch_w 1.0 tie_w 0.3}
    b1          {stages 1 wn 1.2 ratio 2 l 0.13 fingers 1 cap_w 0.3 cap_l 0.3 switch_w 0.5}
}
