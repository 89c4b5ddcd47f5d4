name = "base"
template = "base.sp"
limits = "../../../signoff/lif_neuron.limits.toml"
corners = ["tt", "ss_hot"]

[[parameter]]
name = "ib"
type = "current"
min = 0.1
max = 10
bias = true
unit = "uA"

[[parameter]]
name = "vb"
type = "voltage"
min = 0.8
max = 2.5
bias = true
unit = "V"

[[parameter]]
name = "wn"
type = "width"
min = 1
max = 50
bias = false
unit = "um"

[[parameter]]
name = "lg"
type = "length"
min = 0.5
max = 20
bias = false
unit = "um"

[[parameter]]
name = "rz"
type = "resistor"
min = 1
max = 10
bias = false
unit = "um"

[[parameter]]
name = "cc"
type = "capacitor"
min = 5
max = 25
bias = false
unit = "um"

[[figure]]
name = "gain_db"
sense = "min"
bound = 60
unit = "dB"

[[figure]]
name = "idd_ua"
sense = "max"
bound = 20
unit = "uA"
