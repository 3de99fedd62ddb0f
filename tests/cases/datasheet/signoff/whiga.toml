include = "signoff/whiga.limits.toml"

[library]
cells = ["whiga_opamp", "whiga_opdrv", "whiga_mdac", "whiga_comparator", "whiga_ladder", "whiga_bias", "whiga_inmux"]
schematic = "spice/{cell}.spice"

[[cell]]
name = "whiga_opamp"
layout = "build/gds/whiga_opamp.gds"
