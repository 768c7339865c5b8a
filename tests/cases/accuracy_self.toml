# a configuration that includes itself
include = "tests/cases/accuracy_self.toml"

[[bench]]
name = "kitref"
command = "python3 -m opxtalk.benches.kitref"
