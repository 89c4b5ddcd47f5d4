# Sizing template against signoff, at the template's default point

include = "signoff/lif_neuron.limits.toml"
name = "sizer_signoff"

[library]
cells = ["miller_ota"]
layout = ""
schematic = "tests/cases/sizer_point/{cell}.spice"

[[bench]]
name = "miller_ota"
deck = "sizing/miller_ota.sp"
