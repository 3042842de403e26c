include = "limits.toml"

[[bench]]
name = "sparams"
deck = "benches/sparams.sp"
post = "python3 -m gielink.sparams"

[[bench]]
name = "headroom"
deck = "benches/headroom.sp"
