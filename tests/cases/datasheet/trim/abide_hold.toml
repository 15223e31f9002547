include = "corners.toml"

[[spec]]
name = "trim_dac_power"
figure = "supply.trim_nw"
max = 5
unit = "nW"

[[spec]]
name = "trimmed_held_error_typ"
figure = "trim.error_mv"
min = -5
max = 5
unit = "mV"
samples = 30
statistic = "3sigma"
corners = ["tt"]
reason = "searched at the typical corner's conditions"

[[spec]]
name = "trimmed_held_error_corners"
figure = "trim.error_mv"
min = -8
max = 8
unit = "mV"
samples = 30
statistic = "3sigma"
corners = ["slow", "fast"]
reason = "read at the extremes' own conditions"

[[spec]]
name = "trim_code_margin"
figure = "trim.code_abs"
max = 29
samples = 30

[[spec]]
name = "model_trim_against_transistors"
figure = "model.trimmed_error_difference_mv"
min = -1
max = 1
unit = "mV"
corners = ["tt"]
reason = "held to the transistors at the typical corner"
