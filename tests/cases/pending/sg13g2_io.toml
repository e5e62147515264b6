# sg13g2_io pads with the kit comparison and direct-run benches, for the tests of the pending list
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
cells = ["sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA", "sg13g2_IOPadTriOut4mA", "sg13g2_IOPadInOut30mA"]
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

# Direct runs and DC truth tables, one bench per cell
[[bench]]
name = "direct_runs_out4ma"
cell = "sg13g2_IOPadOut4mA"
command = "PYTHONPATH=src .venv/bin/python -m padmodels direct --cell sg13g2_IOPadOut4mA --capacitance c2p"

[[bench]]
name = "direct_runs_out16ma"
cell = "sg13g2_IOPadOut16mA"
command = "PYTHONPATH=src .venv/bin/python -m padmodels direct --cell sg13g2_IOPadOut16mA --capacitance c2p"

[[bench]]
name = "direct_runs_triout4ma"
cell = "sg13g2_IOPadTriOut4mA"
command = "PYTHONPATH=src .venv/bin/python -m padmodels direct --cell sg13g2_IOPadTriOut4mA --arc c2p_en:pad:three_state_disable --capacitance pad --capacitance c2p --capacitance c2p_en"

[[bench]]
name = "direct_runs_inout30ma"
cell = "sg13g2_IOPadInOut30mA"
command = "PYTHONPATH=src .venv/bin/python -m padmodels direct --cell sg13g2_IOPadInOut30mA --arc c2p_en:pad:three_state_enable --arc c2p_en:pad:three_state_disable --arc pad:p2c:combinational --capacitance pad --capacitance c2p --capacitance c2p_en"

[[bench]]
name = "truth_table_triout4ma"
cell = "sg13g2_IOPadTriOut4mA"
command = "PYTHONPATH=src .venv/bin/python -m padmodels direct --cell sg13g2_IOPadTriOut4mA --truth"

[[bench]]
name = "truth_table_inout30ma"
cell = "sg13g2_IOPadInOut30mA"
command = "PYTHONPATH=src .venv/bin/python -m padmodels direct --cell sg13g2_IOPadInOut30mA --truth"

[[spec]]
name = "direct_out4ma_capacitance"
figure = "direct_runs_out4ma.capacitance_error_pct"
max = 5
unit = "%"
about = "c2p rise and fall capacitance against the small-signal capacitance integrated over the swing, with the charge of any regenerative flip"

[[spec]]
name = "direct_out16ma_capacitance"
figure = "direct_runs_out16ma.capacitance_error_pct"
max = 5
unit = "%"
about = "c2p rise and fall capacitance against the small-signal capacitance integrated over the swing, with the charge of any regenerative flip"

[[spec]]
name = "direct_triout4ma_arcs"
figure = "direct_runs_triout4ma.bound_ratio"
max = 1
about = "worst |table - ngspice| over 5% or 2 ps of the disable arc, on and between grid points"

[[spec]]
name = "direct_triout4ma_capacitance"
figure = "direct_runs_triout4ma.capacitance_error_pct"
max = 5
unit = "%"
about = "pad (driver off), c2p and c2p_en capacitance against the small-signal capacitance integrated over the swing, with the charge of any regenerative flip"

[[spec]]
name = "truth_table_triout4ma"
figure = "truth_table_triout4ma.logic_mismatches"
max = 0
about = "DC truth-table states whose pad reading disagrees with function and three_state"

[[spec]]
name = "direct_inout30ma_arcs"
figure = "direct_runs_inout30ma.bound_ratio"
max = 1
about = "worst |table - ngspice| over 5% or 2 ps of the enable, disable and receive arcs, on and between grid points"

[[spec]]
name = "direct_inout30ma_capacitance"
figure = "direct_runs_inout30ma.capacitance_error_pct"
max = 5
unit = "%"
about = "pad (driver off), c2p and c2p_en capacitance against the small-signal capacitance integrated over the swing, with the charge of any regenerative flip"

[[spec]]
name = "truth_table_inout30ma"
figure = "truth_table_inout30ma.logic_mismatches"
max = 0
about = "DC truth-table states whose pad reading disagrees with function and three_state"
