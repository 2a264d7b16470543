# Sizes of a three-instance line

array set diglap::sizes {
    pair   {stages 2 wn 2.0}
    single {stages 1 wn 2.0}
}
set diglap::spacer {stages 2 wn 2.0}
set diglap::line_instances {u1 pair b1 single sp1 spacer}
set diglap::line_order {u1 b1 sp1}
