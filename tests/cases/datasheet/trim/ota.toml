include = "corners.toml"

[[spec]]
name = "phase_margin"
figure = "openloop.phase_margin_deg"
min = 45
unit = "deg"

[[spec]]
name = "trim_monotonic"
figure = "trim_sweep.step_min_mv"
min = 0
unit = "mV"

[[spec]]
name = "trim_step"
figure = "trim_sweep.step_max_mv"
max = 1.2
unit = "mV"
corners = ["tt"]
reason = "set at the typical corner"

[[spec]]
name = "trim_range_down"
figure = "trim_sweep.range_down_mv"
min = 21.5
unit = "mV"

[[spec]]
name = "trim_range_up"
figure = "trim_sweep.range_up_mv"
min = 21.5
unit = "mV"
