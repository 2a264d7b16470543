# Delay cell sizes with a unit glued to one value

array set diglap::sizes {
    delay_stage {stages 1 wn 1.2um ratio 2 l 0.13 fingers 1 cap_w 0.85 cap_l 0.8 switch_w 1.0 tie_w 0.3}
}
