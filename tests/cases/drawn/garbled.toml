[library]
cells = ["gate1"
