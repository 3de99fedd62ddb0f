kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "convert"
figure = "convert.code_error_lsb"
max = 2
unit = "LSB"
about = "16 DC inputs, largest error after a two-point endpoint fit"

[[spec]]
name = "loop_gain"
figure = "residue.teff_db"
min = 60
unit = "dB"
about = "effective loop gain with two iterations"

[[spec]]
name = "phase_margin_a"
figure = "loop.pm_a_deg"
min = 55
unit = "deg"
about = "phase margin in the phiA feedback configuration"

[[spec]]
name = "cm_phase_margin"
figure = "loop.cm_pm_deg"
min = 45
unit = "deg"
about = "phase margin of the common-mode loop"

[[spec]]
name = "pd_current"
figure = "pd.idd_na"
max = 200
unit = "nA"
about = "supply current in power-down"
corners = ["ss_cold"]

[[spec]]
name = "power"
figure = "convert.power_mw"
max = 2.0
unit = "mW"
about = "power at 250 kS/s"
corners = ["tt"]

[[spec]]
name = "sndr"
figure = "model.sndr_db"
min = 57
unit = "dB"
about = "SNDR from the model"
corners = ["ss_cold"]

[[spec]]
name = "inl"
figure = "model.inl_lsb"
max = 0.5
unit = "LSB"
about = "INL from the model"
stretch = true

[[spec]]
name = "noise"
figure = "noise.input_noise_uv"
max = 250
unit = "uV"
about = "input-referred noise, an estimate from .noise"
stretch = true

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
about = "failures of the logic bench"
corners = ["tt"]

[[spec]]
name = "setup_slack_slow"
figure = "flow.setup_slack_slow_ns"
min = 0
unit = "ns"
about = "setup slack at the slow corner"
corners = ["tt"]
