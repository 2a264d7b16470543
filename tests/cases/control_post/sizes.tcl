# Four stage controls for the post script's tests: c1 to c4 follow t1,
# code0, t4 and t7, and the strobe runs from c4 to c1

namespace eval diglap {}

proc diglap::control_sources {} {
    return {t1 code0 t4 t7}
}

proc diglap::strobe_order {} {
    return {c4 c3 c2 c1}
}
