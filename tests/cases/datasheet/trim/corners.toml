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
params = {vdd_dig = 1.08}

[[corner]]
name = "fast"
process = "ff"
vdd = 0.525
temp = 70
params = {vdd_dig = 1.32}
