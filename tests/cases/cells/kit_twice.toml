# A configuration that names the kit itself and again through its include (test input).
kit = "ihp-sg13g2"
include = "signoff/idle_swing.limits.toml"
