# ---------------------------------------------------------------------------
# limits.toml  specification rows for the wire-load table tests
# ---------------------------------------------------------------------------

[[spec]]
name   = "ctle_peaking"
figure = "ctle.peaking_db"
min    = 6.0
unit   = "dB"

[[spec]]
name   = "eye_height"
figure = "lane.eye_mv"
min    = 60
unit   = "mV"

[[spec]]
name    = "eye_height_2x_wire"
figure  = "lane.eye_mv"
min     = 60
unit    = "mV"
stretch = true
corners = ["ss_cold"]
at      = {wire_scale = 2.0}

[[spec]]
name   = "eye_width"
figure = "lane.eye_ui"
min    = 0.35
unit   = "UI"

[[spec]]
name    = "eye_width_distorted_clock"
figure  = "lane.eye_ui"
min     = 0.9
unit    = "UI"
corners = ["ss_cold"]
at      = {clock_duty = 0.48}

[[spec]]
name    = "energy"
figure  = "lane.energy_pj"
max     = 1.5
unit    = "pJ/bit"
corners = ["tt"]

[[spec]]
name   = "prbs"
figure = "lane.errors"
max    = 0
