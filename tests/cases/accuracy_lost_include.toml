# a configuration that includes a file that is not there
include = ["signoff/opxtalk.limits.toml", "tests/cases/accuracy_none.toml"]

[[bench]]
name = "kitref"
command = "python3 -m opxtalk.benches.kitref"
