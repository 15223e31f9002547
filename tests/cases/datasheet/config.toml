include = "limits.toml"

[[spec]]
name = "settle"
figure = "cycle.settle_us"
max = 120
unit = "us"
about = "enable to settled output"
at = {vin = [0.30, 0.38]}

[[spec]]
name = "leak_fast"
figure = "droop.droop_mv"
max = 20
unit = "mV"
about = "droop over 1 ms at the fast corner alone"
corners = ["fast"]
reason = "the fast corner leaks most"

[[spec]]
name = "noise"
figure = "noise.total_mv"
max = 1
unit = "mV"
about = "output noise, 3 sigma"
stretch = true
