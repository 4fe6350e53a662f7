kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "core_bandwidth"
figure = "core_bandwidth.bandwidth_hz"
min = 500
unit = "Hz"
about = "bandwidth of tia_core alone"
