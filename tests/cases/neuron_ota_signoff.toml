# Neuron OTA sizing template against signoff, on the cells' schematics

include = "signoff/lif_neuron.limits.toml"
name = "neuron_ota_signoff"

[library]
cells = ["miller_ota", "bias", "membrane"]
layout = ""
schematic = "build/netlist/{cell}.spice"

[[bench]]
name = "neuron_ota"
deck = "sizing/neuron_ota.sp"
