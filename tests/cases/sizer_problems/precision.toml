name = "precision"
template = "precision.sp"

[[parameter]]
name = "rv"
type = "resistor"
min = 1
max = 2
bias = false

[[figure]]
name = "r_offset"
sense = "min"
bound = 1

[[figure]]
name = "r_third"
sense = "min"
bound = 0.1
