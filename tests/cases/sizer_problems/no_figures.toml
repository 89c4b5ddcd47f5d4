name = "no_figures"
template = "no_figures.sp"

[[parameter]]
name = "wn"
type = "width"
min = 1
max = 10
bias = false

[[parameter]]
name = "lg"
type = "length"
min = 0.5
max = 20
bias = false

[[figure]]
name = "idd_ua"
sense = "min"
bound = 10
