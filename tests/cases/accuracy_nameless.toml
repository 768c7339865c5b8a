# a configuration whose second bench has no name
include = "signoff/opxtalk.limits.toml"

[[bench]]
name = "kitref"
command = "python3 -m opxtalk.benches.kitref"

[[bench]]
command = "python3 -m opxtalk.benches.drivers"
