# a configuration that takes the drivers bench from an included file
include = ["signoff/opxtalk.limits.toml", "tests/cases/accuracy_drivers.toml"]
name = "opxtalk"

[[bench]]
name = "kitref"
command = "python3 -m opxtalk.benches.kitref"
