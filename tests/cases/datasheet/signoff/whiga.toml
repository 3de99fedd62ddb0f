include = "signoff/whiga.limits.toml"

[[spec]]
name = "noise_known_answer"
figure = "noise.ktc_error_pct"
max = 2
unit = "%"
about = "known-answer sampling network against sqrt(2kT/0.6 pF), both sides, at the corner temperature"

[[spec]]
name = "noise_bound"
figure = "noise.bound_change_pct"
max = 1
unit = "%"
about = "held residue noise to 1 THz against 100 GHz"

[[spec]]
name = "slew_settle"
figure = "slew.phia_settle_ns"
max = 125
unit = "ns"
about = "phiA settled to 1 mV after the opposite 0.5 V residue, worst of both signs"

[[spec]]
name = "slew_settle_mismatch"
figure = "slew.phia_settle_ns"
max = 125
unit = "ns"
about = "phiA settled to 1 mV after the opposite 0.5 V residue, fixed-seed mismatch samples"
samples = 3
corners = ["ss_cold"]
reason = "phiA settles slowest at slow, cold"

[library]
cells = ["whiga_opamp", "whiga_opdrv", "whiga_mdac", "whiga_comparator", "whiga_ladder", "whiga_bias", "whiga_inmux"]
schematic = "spice/{cell}.spice"

[[cell]]
name = "whiga_opamp"
layout = "build/gds/whiga_opamp.gds"
