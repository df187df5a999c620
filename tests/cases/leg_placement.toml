# the dac10 leg as drawn: eight units between two dummies at each end
name = "dac10_leg"

[row]
strips = [
    "dummy", "dummy", "leg.u1", "leg.u2", "leg.u3", "leg.u4",
    "leg.u5", "leg.u6", "leg.u7", "leg.u8", "dummy", "dummy",
]
