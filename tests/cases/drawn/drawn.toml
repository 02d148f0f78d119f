include = "signoff/coil_pedestal.limits.toml"

[library]
cells = ["gate1", "gate2", "gate3"]
schematic = "tests/cases/drawn/{cell}.spice"

[[cell]]
name = "gate1"
layout = "build/layout/gate1.gds"
parasitics = "c"

[[cell]]
name = "gate3"
layout = ""
