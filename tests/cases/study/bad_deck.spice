* Test case: a deck that ngspice refuses, for the study's run wrapper
v1 a 0 1.2
x1 a b no_such_subcircuit
.control
tran 1p 10p
.endc
.end
