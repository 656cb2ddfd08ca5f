# ----------------------------------------------------------------------------
# case.toml   rows of the datasheet tables' test case
# ----------------------------------------------------------------------------
name = "case"

[[spec]]
name   = "gain"
about  = "Open-loop gain"
figure = "ac.gain_db"
min    = 50.0
unit   = "dB"

[[spec]]
name    = "offset"
about   = "Input offset, every mismatch sample"
figure  = "dc.vos_mv"
max     = 2.0
unit    = "mV"
samples = 3

[[spec]]
name      = "balance"
about     = "Balance, 3 sigma"
figure    = "bal.bal_pct"
min       = -2.0
max       = 2.0
unit      = "%"
samples   = 30
statistic = "3sigma"

[[spec]]
name    = "ripple"
about   = "Ripple | peak to peak"
figure  = "tran.ripple_mv"
max     = 1.0
unit    = "mV"
stretch = true

[[spec]]
name   = "leak"
about  = "Leakage"
figure = "dc.leak_na"
max    = 1.0
unit   = "nA"

[[spec]]
name   = "model"
about  = "Model against transistors"
figure = "model.err_pct"
max    = 2.0
unit   = "%"
