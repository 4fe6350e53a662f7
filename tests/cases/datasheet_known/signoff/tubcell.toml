include = "signoff/tubcell.limits.toml"

[[cell]]
name = "tia_core"
layout = "build/gds/tia_core.gds"
parasitics = "c"

[[bench]]
name = "noise"
deck = "benches/noise.spice"

[[bench]]
name = "offset"
deck = "benches/offset.spice"

[[bench]]
name = "supply"
deck = "benches/supply.spice"

[[bench]]
name = "function"
deck = "benches/function.spice"

[[bench]]
name = "model"
command = "python3 -m tubcell.model_bench"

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
