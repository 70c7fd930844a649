# Results table test: a core drawn and extracted, a window left as schematic, and a logic bench
include = "tests/cases/results_small/small.limits.toml"

[library]
cells = ["core", "window"]
schematic = "build/xschem/{cell}.spice"

[[cell]]
name = "core"
layout = "build/layout/core.gds"
extracted = "build/pex/core.spice"

[[bench]]
name = "ac"
deck = "tests/cases/results_small/ac.sp"

[[bench]]
name = "offset"
deck = "tests/cases/results_small/ac.sp"

[[bench]]
name = "thd"
deck = "tests/cases/results_small/window.sp"

[[bench]]
name = "supply"
command = "python3 supply.py"
cell = ["core", "window"]

[[bench]]
name = "sequencer"
command = "bash logic.sh"
no_corners = "a test case"

[[spec]]
name = "logic_bench"
figure = "sequencer.failures"
max = 0
about = "Failures of the logic bench"
corners = ["tt"]
reason = "logic has no corner"

[[bench]]
name = "screen"
command = "python3 screen.py"
cell = ["core"]

[[spec]]
name = "trip_mismatch"
figure = "screen.trip_mv"
samples = 2
min = 3
max = 6
unit = "mV"
about = "Screen trip in every sample"

[[spec]]
name = "thd_gain4"
figure = "thd.thd_dbc"
at = {gain = [1]}
max = -70
unit = "dBc"
about = "THD with GAIN high"
