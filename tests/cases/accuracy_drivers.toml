# the drivers bench, for a configuration to include
[[bench]]
name = "drivers"
command = "python3 -m opxtalk.benches.drivers"
