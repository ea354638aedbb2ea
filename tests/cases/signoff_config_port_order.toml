include = "signoff/kite_shift.limits.toml"

[library]
cells = ["lsup_x1", "iso_lo_x1"]
layout = "build/gds/{cell}.gds"

[[cell]]
name = "lsup_x1"
ports = "A X VDD IOVDD VSS"
levels = {X = ["0.1 * vddio", "0.9 * vddio"]}

[[cell]]
name = "iso_lo_x1"
ports = "ISO_N A X VDD IOVDD VSS"
