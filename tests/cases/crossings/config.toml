# Corners and one row for the crossings page's tests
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

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -40
params = {rscale = 0.8, cscale = 0.8, cwire = 1.5e-16}

[[spec]]
name = "range_high"
figure = "ring.f_high_ghz"
min = 6.0
unit = "GHz"
