# a configuration with the drivers and kitref benches
include = "signoff/opxtalk.limits.toml"
name = "opxtalk"

[[bench]]
name = "drivers"
command = "python3 -m opxtalk.benches.drivers"

[[bench]]
name = "kitref"
command = "python3 -m opxtalk.benches.kitref"
