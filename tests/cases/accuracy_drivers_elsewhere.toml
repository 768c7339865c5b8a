# a configuration that names the drivers bench only outside [[bench]]
include = "signoff/opxtalk.limits.toml"
name = "opxtalk"

[[bench]]
name = "kitref"
command = "python3 -m opxtalk.benches.kitref"

# [[bench]]
# name = "drivers"
# command = "python3 -m opxtalk.benches.drivers"

[library]
bench = { name = "drivers" }

[[spec]]
name = "driver_midpoints"
figure = "drivers.midpoints"
min = 1
