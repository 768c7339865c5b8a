include = "signoff/opxtalk.limits.toml"
[[bench]
name = "kitref"
