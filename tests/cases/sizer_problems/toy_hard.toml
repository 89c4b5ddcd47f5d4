name = "toy_hard"
template = "../sizer_toy/toy.sp"
limits = "../../../signoff/lif_neuron.limits.toml"
corners = ["tt", "ss_hot", "ff_cold"]
[[parameter]]
name = "wn"
type = "width"
min = 1
max = 10
bias = true
[[parameter]]
name = "lg"
type = "length"
min = 0.5
max = 20
bias = false
[[figure]]
name = "idd_ua"
sense = "min"
bound = 150
