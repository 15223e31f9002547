include = "corners.toml"

[[spec]]
name = "switch_resistance"
figure = "sampler.r_on_mohm"
max = 1.8
unit = "MOhm"
about = "switch on-resistance"
at = {vin = [0.30, 0.38]}

[[spec]]
name = "held_error"
figure = "macro_hold.error_mv"
min = -25
max = 25
unit = "mV"
about = "held error of the macro"
at = {vin = [0.30, 0.38]}
