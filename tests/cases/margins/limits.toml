# Two corners and four rows for the margin report's tests
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {rscale = 1.0, cscale = 1.0, cwire = 1.5e-16}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125
params = {rscale = 1.2, cscale = 1.2, cwire = 1.5e-16}

[[spec]]
name = "range_high"
figure = "ring.f_high_ghz"
min = 6.0
unit = "GHz"

[[spec]]
name = "divider_count"
figure = "divider.count_errors"
max = 0
unit = "counts"

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
unit = "cases"
corners = ["tt"]
