# ---------------------------------------------------------------------------
# lane.toml  rows for the table tests
# ---------------------------------------------------------------------------

include = "signoff/limits.toml"

[[spec]]
name   = "loop_floor"
figure = "dfe_loop.tap_step_mv"
min    = 50
unit   = "mV"
