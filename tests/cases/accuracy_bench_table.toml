# a configuration whose bench is a single table, not a [[bench]] row
include = "signoff/opxtalk.limits.toml"

[bench]
name = "drivers"
command = "python3 -m opxtalk.benches.drivers"
