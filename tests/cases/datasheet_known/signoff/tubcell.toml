include = "signoff/tubcell.limits.toml"

[[cell]]
name = "tia_core"
layout = "build/gds/tia_core.gds"
parasitics = "c"

[[spec]]
name = "readout_mismatch"
figure = "function.readout_error_pct"
max = 0.5
unit = "%"
about = "readout error on every mismatch sample"
samples = 10

[[spec]]
name = "model_potential"
figure = "model.potential_error_mv"
max = 15
unit = "mV"
about = "cell potential error of the model"
