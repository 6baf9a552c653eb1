# ---------------------------------------------------------------------------
# crossed.toml  two crossings and three benches for the table tests
# ---------------------------------------------------------------------------

kind = "models"
kit  = "asap7"

[[corner]]
name    = "x1"
process = "ss"
vdd     = 0.665
temp    = -40
params  = {res_scale = 1.15, cap_scale = 1.15, wire_scale = 1.0}

[[corner]]
name    = "x2"
process = "ss"
vdd     = 0.665
temp    = 105
params  = {res_scale = 0.85, cap_scale = 0.85, wire_scale = 1.0}

[[bench]]
name = "ctle"
deck = "benches/ctle.sp"

[[bench]]
name = "dfe_loop"
deck = "benches/dfe_loop.sp"

[[bench]]
name = "dfe_loop_tap"
deck = "build/crossed/dfe_loop_tap.sp"

[[bench]]
name = "channel"
deck = "benches/channel.sp"
