# Kit named here and in the include
kit = "ihp-sg13g2"
include = "signoff/idle_swing.limits.toml"
