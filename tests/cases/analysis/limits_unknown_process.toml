# Corners, one with a process name that is not tt, ss or ff

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_cold"
process = "slow"
vdd = 1.2
temp = -40
