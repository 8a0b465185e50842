# limits of a test configuration for tests/test_datasheet_table.py
[[spec]]
name   = "gain"
figure = "pulse.gain_mv_fc"
min    = 60
max    = 140
unit   = "mV/fC"
about  = "Charge gain"

[[spec]]
name    = "enc_stretch"
figure  = "noise.enc_e"
max     = 150
unit    = "e-"
about   = "ENC, stretch"
stretch = true
