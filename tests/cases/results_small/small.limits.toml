# Two corners and five rows for the results table test
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "a test case"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 60
unit = "dB"
about = "Open-loop gain"

[[spec]]
name = "offset_sigma"
figure = "offset.vos_mv"
samples = 50
statistic = "sigma"
max = 1.5
unit = "mV"
about = "Offset sigma"

[[spec]]
name = "thd_stretch"
figure = "thd.thd_dbc"
max = -76
unit = "dBc"
stretch = true
about = "THD, stretch"

[[spec]]
name = "supply_current"
figure = "supply.idd_ma"
max = 2.1
unit = "mA"
about = "Supply current"
corners = ["tt"]
reason = "the specification states it at typical"

[[spec]]
name = "model_settling"
figure = "model.settling_error_pct"
max = 10
unit = "%"
about = "Model against transistors"
