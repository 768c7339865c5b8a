# a configuration written in Latin-1, with -40 °C in a comment
[[bench]]
name = "kitref"
