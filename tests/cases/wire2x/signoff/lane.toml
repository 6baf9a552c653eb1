# ---------------------------------------------------------------------------
# lane.toml  benches and project rows for the wire-load table tests
# ---------------------------------------------------------------------------

include = "signoff/limits.toml"

[[bench]]
name = "ctle"
deck = "benches/ctle.sp"

[[bench]]
name = "lane"
command = "python3 benches/lane.py"

[[bench]]
name = "channel"
deck = "benches/channel.sp"

[[bench]]
name = "logic"
command = "python3 benches/logic.py"

[[spec]]
name   = "eye_centre"
figure = "lane.eye_centre_ui"
max    = 0.1
unit   = "UI"

[[spec]]
name   = "err_ratio"
figure = "lane.err_ratio"
min    = 0.2
max    = 0.8
