# a configuration whose only bench is kitref
include = "signoff/opxtalk.limits.toml"
name = "opxtalk"

[[bench]]
name = "kitref"
command = "python3 -m opxtalk.benches.kitref"
