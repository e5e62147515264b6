# Discovered arcs against the kit's, data file and cost

import tomllib

import pytest

from padmodels import gpio_report, modes
from padmodels.arcs import default_arc
from padmodels.discovery import DiscoveryError
from padmodels.kits import load
from padmodels.tables import ArcTables


def kit_entry(related, pin, kind, when, sense="positive_unate", line=1):
    return {"related": related, "pin": pin, "kind": kind, "sense": sense, "when": when, "sdf_cond": None,
            "line": line}


def found_arc(related, pin, kind, state, sense="positive_unate", group=None):
    arc = {"related": related, "pin": pin, "kind": kind, "sense": sense, "state": state, "when": "w",
           "tables": {"rise": {}, "fall": {}}}
    if group is not None:
        arc["group"] = group
    return arc


KIT = [kit_entry("OUT", "PAD", "combinational", "!OE_N & DM[2] & SLOW", line=10),
       kit_entry("OUT", "PAD", "combinational", "!OE_N & DM[2] & !SLOW", line=20),
       kit_entry("PAD", "IN", "combinational", "IB_MODE_SEL", line=30),
       kit_entry("INP_DIS", "IN", "combinational", None, sense="negative_unate", line=40)]


def test_twins_and_findings():
    arcs = [found_arc("OUT", "PAD", "combinational", {"OE_N": 0, "DM[2]": 1, "SLOW": 1}),
            found_arc("OUT", "PAD", "combinational", {"OE_N": 0, "DM[2]": 1, "SLOW": 0}, sense="negative_unate"),
            found_arc("PAD", "IN", "combinational", {"DM[2]": 1}),
            found_arc("DM[0]", "IN", "combinational", {"PAD": 1})]
    rows, missing = gpio_report.compare(arcs, {}, KIT)
    notes = {index: row[2] for index, row in enumerate(rows)}
    assert [entry["line"] for entry in rows[0][1]] == [10]
    assert notes[0] == []
    assert notes[1] == ["kit sense positive_unate"]
    assert rows[2][1] == [] and any("irrelevant" in note for note in notes[2])
    assert notes[3] == ["no kit twin"]
    assert [entry["line"] for entry in missing] == [30, 40]


def test_kit_arc_without_when_matches_every_state():
    rows, missing = gpio_report.compare([found_arc("INP_DIS", "IN", "combinational", {"PAD": 1},
                                                   sense="negative_unate")], {}, KIT)
    assert [entry["line"] for entry in rows[0][1]] == [40] and rows[0][2] == []
    assert 40 not in [entry["line"] for entry in missing]


def test_held_levels_reach_the_kit_when():
    arc = found_arc("PAD", "IN", "combinational", {"DM[2]": 1})
    rows, _ = gpio_report.compare([arc], {("PAD", "IN"): {"IB_MODE_SEL": 1}}, KIT)
    assert [entry["line"] for entry in rows[0][1]] == [30]


def test_kit_arcs_of_the_tt_library():
    delays, checks = gpio_report.kit_arcs(load("sky130"), "tt")
    print(f"kit tt: {len(delays)} delay arcs, {len(checks)} checks")
    kinds = {entry["kind"] for entry in delays}
    assert {"combinational", "three_state_enable_fall", "three_state_disable_rise"} <= kinds
    assert all(entry["kind"].startswith("non_seq") for entry in checks)
    assert any(entry["related"] == "HLD_H_N" for entry in checks)


# Truth functions

def tiny_truth():
    return {"inputs": ["A", "E"], "pad 1": "A & !E", "pad Z": "E", "R 1, pad forced to 0": "0",
            "R 1, pad forced to 1": "1"}


def test_agrees():
    truth = tiny_truth()
    assert gpio_report.agrees(truth, ("A", "E"), (1, 0), 1, {("R", 0): 0, ("R", 1): 1}) == []
    assert gpio_report.agrees(truth, ("A", "E"), (0, 1), modes.Z, {}) == []
    found = gpio_report.agrees(truth, ("A", "E"), (1, 0), 0, {("R", 1): 0})
    assert len(found) == 2 and "pad reads 0" in found[0] and "forced to 1 reads 0" in found[1]


def test_table_from_functions():
    table = gpio_report.table_from_functions(tiny_truth(), "P", ("R",))
    assert table.driven == {(0, 0): 0, (0, 1): modes.Z, (1, 0): 1, (1, 1): modes.Z}
    assert table.received[((1, 1), "R", 1)] == 1


def test_table_from_garbled_functions_fails():
    truth = tiny_truth() | {"pad 1": "A & ("}
    with pytest.raises(DiscoveryError):
        gpio_report.table_from_functions(truth, "P", ("R",))
    truth = tiny_truth() | {"R 1, pad forced to 0": "B"}
    with pytest.raises(DiscoveryError, match="forced to 0"):
        gpio_report.table_from_functions(truth, "P", ("R",))


def test_functions_round_trip():
    table = gpio_report.table_from_functions(tiny_truth(), "P", ("R",))
    found = gpio_report.functions(table)
    assert found["pad 1"] == "A & !E" and found["pad Z"] == "E"
    assert gpio_report.table_from_functions({"inputs": ["A", "E"], **found}, "P", ("R",)).driven == table.driven


# Data file

def test_data_file_reads_back(tmp_path):
    arc = found_arc("OUT", "PAD", "combinational", {"OE_N": 0, "DM[2]": 1}, group=0)
    arc.update(when="!OE_N & DM[2]", sdf_cond="DM[2] == 1'b1 && OE_N == 1'b0",
               figures={"cell_rise": 1.25e-9, "cell_fall": 2e-9}, tables={"rise": {"input": "rise", "selector": None}})
    functions = {name: text for name, text in tiny_truth().items() if name != "inputs"}
    record = {"corner": "tt", "inputs": ["A", "E"], "functions": functions, "families": [{}], "arcs": [arc]}
    text = gpio_report.data_file({"tt": record, "ss": record | {"families": []}}, "a run")
    (tmp_path / "arcs.toml").write_text(text)
    data = gpio_report.committed(tmp_path / "arcs.toml")
    assert data["truth"]["corners"] == ["tt", "ss"]
    read = data["arc"][0]
    assert read["state"] == {"OE_N": 0, "DM[2]": 1}
    assert read["figures"]["cell_rise"] == pytest.approx(1.25e-9)
    assert read["sdf_cond"] == arc["sdf_cond"] and "selector" not in read["tables"]["rise"]


@pytest.mark.parametrize("text", ["", "[truth]\ninputs = [\"A\"]\n", "[[arc]]\n", "not toml ["])
def test_garbled_data_file_fails(tmp_path, text):
    (tmp_path / "arcs.toml").write_text(text)
    with pytest.raises(DiscoveryError, match="cannot be read"):
        gpio_report.committed(tmp_path / "arcs.toml")


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(DiscoveryError, match="cannot be read"):
        gpio_report.committed(tmp_path / "none.toml")


# Cost

def test_distinct_tables_count_each_group_once():
    kit = load("sky130")
    arcs = [found_arc("OUT", "PAD", "combinational", {"SLOW": 0}, group=0),
            found_arc("OUT", "PAD", "combinational", {"SLOW": 1}, group=1),
            found_arc("OUT", "PAD", "combinational", {"SLOW": 0, "DM[0]": 1}, group=0),
            found_arc("OE_N", "PAD", "three_state_enable", {}, group=0),
            found_arc("DM[0]", "IN", "combinational", {}),
            found_arc("PAD", "IN", "combinational", {}),
            found_arc("PAD", "IN", "combinational", {})]
    tables, uncovered = gpio_report.distinct_tables(kit, "tt", arcs)
    assert [(table[0], table[1], table[2], table[5]) for table in tables] == [
        ("OUT", "PAD", "combinational", 1), ("OUT", "PAD", "combinational", 1),
        ("OE_N", "PAD", "three_state_enable", 2), ("PAD", "IN", "combinational", 1),
        ("PAD", "IN", "combinational", 1)]
    assert [arc["related"] for arc in uncovered] == ["DM[0]"]


def test_cost_against_a_hand_calculation():
    # One OUT to PAD table on the kit grid: 7 slews by the 7 external loads, 36 probes
    kit = load("sky130")
    counted = gpio_report.first_pass(kit, "tt", [found_arc("OUT", "PAD", "combinational", {}, group=0)])
    loads = kit.load_index("tt").external
    seconds = {2.34521e-12: 50.5, 14.4625e-12: 86.6, 89.1871e-12: 250.7, 550e-12: 1144.5}
    expected, sessions = 0.0, 0
    for column, load_ in enumerate(loads):
        farads = load_ * 1e-12
        cost = next(value for limit, value in sorted(seconds.items()) if farads <= limit * 1.0001)
        expected += cost * 7 + cost * 6 * (1 if column else 0)
    light = sum(1 for load_ in loads if load_ * 1e-12 < 15e-12)
    sessions = -(-light * 7 // 16) + -(-(7 - light) * 7 // 4)
    expected += 11.1 * sessions
    print(f"one table: {counted['core_hours']:.2f} core-hours, hand sum {expected / 3600:.2f}")
    assert counted["points"] == 49 and counted["probes"] == 36 and counted["sessions"] == sessions
    assert counted["seconds"] == pytest.approx(expected)


def test_garbled_costs_fail():
    kit = load("sky130")
    kit.data = dict(kit.data) | {"costs": {"tt": {"load": 1.0, "drive": [[1e-12]], "receive": [1.0, 10]}}}
    with pytest.raises(DiscoveryError, match="costs.tt"):
        gpio_report.cost_run(kit, "tt")
    with pytest.raises(DiscoveryError, match="costs.nokit"):
        gpio_report.cost_run(kit, "nokit")


# Default arc of the discovered conditional arcs

def test_default_of_the_discovered_slow_split():
    data = gpio_report.committed()
    strong = [arc for arc in data["arc"] if (arc["related"], arc["pin"], arc["kind"]) == ("OUT", "PAD", "combinational")
              and arc["state"].get("DM[2]") == 1 and arc["state"].get("DM[1]") == 1 and arc["state"].get("DM[0]") == 0
              and not arc["state"].get("VTRIP_SEL")]
    assert sorted(arc["state"]["SLOW"] for arc in strong) == [0, 1]
    made = [ArcTables(arc["related"], arc["pin"], arc["kind"], arc["sense"], [0.76], [2.345],
                      {name: [[value]] for name, value in arc["figures"].items()}, when=arc["when"],
                      sdf_cond=arc["sdf_cond"]) for arc in strong]
    slow = next(arc for arc, source in zip(made, strong) if source["state"]["SLOW"] == 1)
    for order in (made, made[::-1]):
        default = default_arc(order)
        print(f"default of {[arc.when for arc in order]}: {default.tables}")
        assert default.tables == slow.tables


# Pending rows of the discovered arcs

def test_every_discovered_arc_stands_in_the_pending_list():
    from pathlib import Path
    pending = (Path(__file__).resolve().parents[1] / "signoff" / "pending").read_text()
    data = gpio_report.committed()
    faults = gpio_report.pending_faults(data, pending)
    print(f"{len(data['arc'])} discovered arcs, {len(faults)} faults")
    assert faults == []


def test_pending_faults_both_ways():
    data = {"arc": [found_arc("OUT", "PAD", "combinational", {"SLOW": 0}, group=0) | {"when": "!SLOW"},
                    found_arc("OUT", "PAD", "combinational", {"SLOW": 1}, group=0) | {"when": "SLOW"}]}
    rows = gpio_report.pending_rows(data)
    assert gpio_report.pending_faults(data, "\n".join(rows)) == []
    assert "has no row" in gpio_report.pending_faults(data, rows[0])[0]
    extra = rows + ["padmodels:sky130_arc:OUT-PAD/combinational/SLOW=2  not built: x"]
    assert "names no discovered arc" in gpio_report.pending_faults(data, "\n".join(extra))[0]
    unmet = [rows[0], rows[1].replace("not built:", "unmet:")]
    assert "is not 'not built:'" in gpio_report.pending_faults(data, "\n".join(unmet))[0]
    twice = {"arc": data["arc"] + data["arc"][:1]}
    assert "share one pending key" in gpio_report.pending_faults(twice, "")[0]


# Probe figures beside the kit's tables

def test_probe_beside_the_kit_table_reads_the_ratio():
    from padmodels.studies.sky130_netlist import WHEN, kit_arc
    kit = load("sky130")
    place = (0.76e-9, 2.345e-12)
    twin = kit_arc(kit, "tt", when=WHEN)
    kit_rise = twin.value("cell_rise", *place)
    # A probe twice the kit's rise delay and equal to its fall transition
    arc = found_arc("OUT", "PAD", "combinational", {"SLOW": 0}) | {
        "when": "!SLOW", "figures": {"cell_rise": 2 * kit_rise, "fall_transition": twin.value("fall_transition", *place)}}
    screened = {"families": [{"related": "OUT", "pin": "PAD", "place": list(place)}]}
    lines = gpio_report.kit_at_probe(kit, "tt", screened, [(arc, [kit_entry("OUT", "PAD", "combinational", WHEN)], [])])
    print("\n".join(lines))
    rows = {line.split(" | ")[1]: line.split(" | ")[-1].rstrip(" |") for line in lines if line.startswith("| `")}
    assert rows == {"cell_rise": "2.000", "fall_transition": "1.000"}


def test_probe_beside_a_missing_kit_twin_fails():
    kit = load("sky130")
    arc = found_arc("OUT", "PAD", "combinational", {"SLOW": 0}) | {"when": "!SLOW", "figures": {"cell_rise": 1e-9}}
    screened = {"families": [{"related": "OUT", "pin": "PAD", "place": [0.76e-9, 2.345e-12]}]}
    with pytest.raises(DiscoveryError, match="cannot be read"):
        gpio_report.kit_at_probe(kit, "tt", screened, [(arc, [kit_entry("OUT", "PAD", "combinational", "nokit")], [])])


# Trip moves

@pytest.mark.parametrize("order", [1, -1])
def test_trip_moves_take_the_largest_move_in_either_order(order):
    trips = [[{"M": 0, "V": 0}, [1.80, 1.20]], [{"M": 0, "V": 1}, [1.50, 1.10]],
             [{"M": 1, "V": 0}, [1.70, 1.25]], [{"M": 1, "V": 1}, [1.62, 1.00]]][::order]
    found = gpio_report.trip_moves(trips)
    # Hand calculation: V moves the rising trip by -0.30 V at M=0 and -0.08 V at M=1, the falling one by -0.10 V
    # and -0.25 V; M moves them by -0.10 and +0.12, and by +0.05 and -0.10
    assert found["V"] == pytest.approx((-0.30, -0.25))
    assert found["M"] == pytest.approx((0.12, -0.10))


def test_trip_moves_without_a_pair_are_empty():
    assert gpio_report.trip_moves([[{"M": 0}, [1.8, 1.2]]]) == {}


def test_screen_rows_name_each_undecided_flip_and_the_hold_bench():
    record = {"corner": "tt", "hold_failure": "deck hold, point hold phases: session hung past the guard",
              "families": [{"related": "OUT", "pin": "PAD",
                            "undecided": [[{"DM[1]": 1, "INP_DIS": 1}, "INP_DIS", "a\npoint hung"],
                                          [{"DM[1]": 0}, None, "failed"]]}]}
    rows = gpio_report.screen_rows(record, "r")
    assert rows[0].startswith("padmodels:sky130_screen:OUT-PAD/INP_DIS@DM[1]=1,INP_DIS=1  unmet: the flip of INP_DIS")
    assert rows[0].endswith("point hung") and "state itself" in rows[1]
    assert rows[2].startswith("padmodels:sky130_screen:hold_latch  unmet:")
    assert gpio_report.screen_rows({"corner": "tt", "families": []}, "r") == []
