[library]
cells = ["gate1", "gate2"]
layout = "build/layout/{cell}.gds"

[[cell]]
name = "gate2"
layout = ""
