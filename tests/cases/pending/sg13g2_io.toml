# sg13g2_io pads with the kit comparison bench, for the tests of the pending list
include = "signoff/sg13g2_io.limits.toml"

[[corner]]
name = "typ"
lib = ["build/lib/typ/*.lib"]

[[corner]]
name = "slow"
lib = ["build/lib/slow/*.lib"]

[[corner]]
name = "fast"
lib = ["build/lib/fast/*.lib"]

[library]
cells = ["sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA"]
netlist = "build/netlist/sg13g2_io.prepared.spi"

# Committed samples must equal what CI has just written
[[rebuilt]]
committed = "models/lib/typ/*.lib"
built = "build/lib/typ/*.lib"

[[rebuilt]]
committed = "models/lib/slow/*.lib"
built = "build/lib/slow/*.lib"

[[rebuilt]]
committed = "models/lib/fast/*.lib"
built = "build/lib/fast/*.lib"

# Kit comparison: the written tables against the kit's shipped tables of each corner
[[bench]]
name = "kit_comparison"
command = "PYTHONPATH=src .venv/bin/python -m padmodels compare"
no_corners = "it compares the written libraries of $SIGNOFF_CORNER with the kit's tables and simulates nothing"

[[spec]]
name = "kit_median"
figure = "kit_comparison.median_pct"
max = 25
unit = "%"
about = "median error against the kit, per pad and arc class"

[[spec]]
name = "kit_worst_median"
figure = "kit_comparison.worst_median_pct"
max = 25
unit = "%"
about = "worst of the per-pad, per-class medians"
