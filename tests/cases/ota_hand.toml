# Hand checks of the neuron OTA on its schematic

include = "signoff/lif_neuron.limits.toml"
name = "ota_hand"

[library]
cells = ["miller_ota", "bias"]
layout = ""
schematic = "build/netlist/{cell}.spice"

[[bench]]
name = "ota_hand"
deck = "benches/ota_hand.sp"
