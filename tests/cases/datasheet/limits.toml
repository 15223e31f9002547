kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.5
temp = 27
params = {vdd_dig = 1.2}

[[corner]]
name = "slow"
process = "ss"
vdd = 0.475
temp = 0
res = "wcs"
params = {vdd_dig = 1.08}

[[corner]]
name = "fast"
process = "ff"
vdd = 0.525
temp = 70
res = "bcs"
params = {vdd_dig = 1.32}

[[spec]]
name = "gain"
figure = "openloop.dc_gain_db"
min = 70
unit = "dB"
about = "open-loop DC gain"

[[spec]]
name = "power"
figure = "supply.awake_nw"
max = 400
unit = "nW"
about = "supply power while awake"

[[spec]]
name = "error"
figure = "hold.error_mv"
min = -25
max = 25
unit = "mV"
about = "held error"
samples = 30
statistic = "3sigma"
at = {vin = [0.30, 0.38]}
