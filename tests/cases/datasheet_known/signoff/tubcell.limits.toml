kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "noise"
figure = "noise.input_noise_pa"
max = 30
unit = "pA"
about = "input noise, 0.1 to 100 Hz"
at = { rs = [1000, 10000] }

[[spec]]
name = "potential_error"
figure = "offset.potential_error_mv"
min = -15
max = 15
unit = "mV"
about = "cell potential error, |mean| + 3 sigma"
samples = 30
statistic = "3sigma"

[[spec]]
name = "supply_current"
figure = "supply.idd_ua"
max = 8
unit = "uA"
about = "supply current"
corners = ["typical"]

[[spec]]
name = "supply_current_stretch"
figure = "supply.idd_ua"
max = 4
unit = "uA"
stretch = true
corners = ["typical"]

[[spec]]
name = "function_potential_typical"
figure = "function.potential_error_mv"
max = 15
unit = "mV"
about = "whole circuit, cell potential error"
corners = ["typical"]

[[spec]]
name = "function_potential"
figure = "function.potential_error_mv"
max = 15
unit = "mV"
about = "whole circuit, cell potential error"

[[spec]]
name = "model_noise_agreement"
figure = "model.noise_error_db"
max = 1.5
unit = "dB"
about = "|model against transistor noise|"
