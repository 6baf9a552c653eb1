# ---------------------------------------------------------------------------
# limits.toml  locked rows for the table tests
# ---------------------------------------------------------------------------

[[spec]]
name   = "ctle_peaking"
figure = "ctle.peaking_db"
min    = 6.0
unit   = "dB"

[[spec]]
name   = "dfe_loop"
figure = "dfe_loop.loop_ps"
max    = 71.4
unit   = "ps"

[[spec]]
name    = "dfe_loop_2x_wire"
figure  = "dfe_loop.loop_ps"
max     = 10
stretch = true
at      = {wire_scale = 2.0}

[[spec]]
name    = "energy"
figure  = "ctle.idd_ma"
max     = 0.1
corners = ["tt"]
reason  = "typical only"
