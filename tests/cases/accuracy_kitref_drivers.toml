# a configuration with the kitref and drivers benches
include = "signoff/opxtalk.limits.toml"
name = "opxtalk"

[[bench]]
name = "kitref"
command = "python3 -m opxtalk.benches.kitref"

[[bench]]
name = "drivers"
command = "python3 -m opxtalk.benches.drivers"
