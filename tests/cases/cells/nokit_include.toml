# A signoff configuration that names no kit itself; its include (a path from the project root, as
# signoff/idle_swing.toml writes its own) names the kit "nokit". The drawer must refuse it.
include = "tests/cases/nokit.toml"

[library]
cells = ["hv_inv_x1"]
