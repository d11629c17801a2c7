# Unknown kit through the include
# Give the include from the project root, as signoff/idle_swing.toml does
include = "tests/cases/nokit.toml"

[library]
cells = ["hv_inv_x1"]
