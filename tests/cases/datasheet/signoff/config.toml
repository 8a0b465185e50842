# test configuration for tests/test_datasheet_table.py
include = "signoff/limits.toml"

[[spec]]
name   = "reset_decay"
figure = "pulse.tau_f_us"
min    = 5
unit   = "us"
about  = "Reset decay constant"
