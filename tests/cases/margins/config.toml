include = "limits.toml"

[[spec]]
name = "divider_cold"
figure = "divider.count_errors"
max = 0
unit = "counts"
corners = ["ss"]
at = {temp = -40, vdd = 0.665}

[[spec]]
name = "integral_gain"
figure = "integrator.gi_per_cycle"
min = 0.0068
max = 0.0075
unit = "V/V"

[[spec]]
name = "range_stretch"
figure = "ring.f_high_ghz"
min = 7.0
unit = "GHz"
stretch = true
