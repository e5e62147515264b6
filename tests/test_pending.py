# Rules of the pending list

import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from padmodels.checks import pending

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "pending"
LIST = "signoff/pending"
CONFIG = "signoff/sg13g2_io.toml"
REPORT = "build/signoff/sg13g2_io/report.json"


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A copy of the committed list beside the test configuration and a made-up report."""
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / LIST, tmp_path / LIST)
    shutil.copy(CASES / "sg13g2_io.toml", tmp_path / CONFIG)
    shutil.copy(ROOT / "signoff" / "sg13g2_io.limits.toml", tmp_path / "signoff")
    (tmp_path / REPORT).parent.mkdir(parents=True)
    shutil.copy(CASES / "report.json", tmp_path / REPORT)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def run(capsys, *options):
    code = pending.main(["--pending", LIST, "--config", CONFIG, "--report", REPORT, *options])
    printed = capsys.readouterr()
    return code, printed.out, printed.err


def line_of(key):
    for number, line in enumerate(Path(LIST).read_text().splitlines(), 1):
        if line.split() and line.split()[0] == key:
            return number
    raise AssertionError(f"{key} is not in the list")


def replace_row(key, row):
    number = line_of(key)
    lines = Path(LIST).read_text().splitlines()
    lines[number - 1] = row
    Path(LIST).write_text("\n".join(lines) + "\n")
    return number


def add_row(row):
    text = Path(LIST).read_text()
    Path(LIST).write_text(text + row + "\n")
    return len(text.splitlines()) + 1


def drop_row(key):
    number = line_of(key)
    lines = Path(LIST).read_text().splitlines()
    del lines[number - 1]
    Path(LIST).write_text("\n".join(lines) + "\n")


def expect_fault(capsys, number, words, *options):
    code, out, err = run(capsys, *options)
    print(err, end="")
    assert code == 1
    assert re.search(rf"^{re.escape(LIST)}:{number}: .*{words}", err, re.M), err
    assert re.search(r"^pending: \d+ rows, [1-9]\d* faults$", out, re.M), out


def write_report(data):
    Path(REPORT).write_text(json.dumps(data))


def add_bench(name):
    config = Path(CONFIG)
    config.write_text(config.read_text() + f'\n[[bench]]\nname = "{name}"\ncommand = "true"\n')


def add_spec(name, figure):
    config = Path(CONFIG)
    config.write_text(config.read_text() + f'\n[[spec]]\nname = "{name}"\nfigure = "{figure}"\nmax = 1\n')


def drop_direct_benches():
    config = Path(CONFIG)
    blocks = re.split(r"\n(?=\[)", config.read_text())
    kept = [block for block in blocks if not re.match(r'\[\[bench\]\]\nname = "direct_runs', block)]
    config.write_text("\n".join(kept))
    assert not any(bench.startswith("direct_runs") for bench in pending.read_config(CONFIG, ".").benches)


PARTS = {
    "padmodels:arc:three_state_enable": "not built: enable-to-pad turn-on arcs are not measured yet",
    "padmodels:arc:three_state_disable": "not built: enable-to-pad turn-off arcs (driver current to 10%) are not measured yet",
    "padmodels:arc:receive": "not built: pad-to-p2c receive arcs are not measured yet",
}

DIRECT_ROWS = {
    "padmodels:analysis:direct_runs":
        "not built: fresh transistor runs of the arcs and capacitances that signoff does not simulate wait for "
        "padmodels:arc:three_state_enable, padmodels:arc:three_state_disable and padmodels:arc:receive",
    "padmodels:analysis:c2p_capacitance_bound":
        "not built: signoff compares the c2p capacitance within a factor of 1.35 only, and the project's 5% bound on "
        "it joins the direct-runs bench once padmodels:arc:three_state_enable, padmodels:arc:three_state_disable and "
        "padmodels:arc:receive are built",
}


def add_parts():
    for key, reason in PARTS.items():
        add_row(f"{key}   {reason}")


def add_direct_row(key="padmodels:analysis:direct_runs", reason=None):
    return add_row(f"{key}   {reason or DIRECT_ROWS[key]}")


@pytest.fixture
def unbuilt(project):
    """The copy as it stood before the direct runs were built: their part rows and no direct_runs bench."""
    drop_direct_benches()
    add_parts()
    return project


# The committed list

def test_committed_config_holds_the_timed_paths_gate():
    text = (ROOT / CONFIG).read_text()
    assert '\nname = "timed_paths"\n' in text
    assert not any(line.split()[0] in RING_ROWS for line in (ROOT / LIST).read_text().splitlines()
                   if line.strip() and not line.startswith("#"))


def test_committed_list_passes(project, capsys):
    print("  committed list against the made-up report")
    code, out, err = run(capsys)
    print(out, end="")
    assert (code, err) == (0, "")
    rows = sum(1 for line in Path(LIST).read_text().splitlines() if line.strip() and not line.startswith("#"))
    assert f"pending: {rows} rows, 0 faults" in out
    for kind in pending.KINDS:
        assert re.search(rf"^pending: +\d+ {kind}$", out, re.M)


def test_committed_list_passes_without_report(project, capsys):
    print("  committed list, kinds and gates only")
    Path(REPORT).unlink()
    code, out, err = run(capsys, "--no-report")
    assert (code, err) == (0, "")


def test_every_committed_row_has_a_kind():
    print("  kind of every committed row")
    faults = []
    rows = pending.read_rows(ROOT / LIST, faults)
    assert faults == []
    assert rows and all(row.kind in pending.KINDS for row in rows)


# Rows that do not parse

@pytest.mark.parametrize("row, words", [
    ("padmodels:analysis:ibis_iv", "a key alone"),
    ("padmodels:analysis:ibis_iv   IBIS I-V is not built", "does not start with"),
    ("padmodels:analysis:ibis_iv   not built:", "no reason"),
    ("padmodels:analysis:ibis_iv   not built:    ", "no reason"),
    ("padmodels:analysis:ibis_iv   Not built: IBIS I-V", "unknown kind 'Not built'"),
    ("padmodels:analysis:ibis_iv   notbuilt: IBIS I-V", "unknown kind 'notbuilt'"),
    ("ibis_iv   not built: IBIS I-V", "no key"),
])
def test_unparsable_row_fails(project, capsys, row, words):
    print(f"  planted {row!r}")
    number = replace_row("padmodels:analysis:ibis_iv", row)
    expect_fault(capsys, number, words)


def test_unknown_kind_fails(project, capsys):
    print("  planted kind 'pending'")
    number = add_row("padmodels:analysis:noise   pending: the noise figure is not measured")
    expect_fault(capsys, number, "unknown kind 'pending'")


def test_repeated_key_fails(project, capsys):
    print("  planted a second padmodels:format:ibis row")
    first = line_of("padmodels:format:ibis")
    number = add_row("padmodels:format:ibis   not built: no IBIS file is written yet")
    expect_fault(capsys, number, f"repeated from line {first}")


def test_every_fault_is_printed(project, capsys):
    print("  planted three faults")
    first = replace_row("padmodels:ci:sky130_release_run", "padmodels:ci:sky130_release_run   nothing")
    add_row(f"padmodels:arc:receive   {PARTS['padmodels:arc:receive']}")
    second = add_row("padmodels:analysis:kit_comparison   unmet: the median is 31%")
    third = add_row("padmodels:arc:receive   not built: repeated")
    code, out, err = run(capsys)
    print(err, end="")
    assert code == 1
    assert [int(found) for found in re.findall(rf"^{re.escape(LIST)}:(\d+):", err, re.M)] == [first, third, second]
    assert "pending: " in out and ", 3 faults" in out


# Accuracy gates

@pytest.mark.parametrize("key", [
    "padmodels:analysis:kit_comparison",
    "padmodels:analysis:kit_comparison_per_pad",
    "padmodels:analysis:direct_runs",
    "padmodels:analysis:c2p_capacitance_bound",
    "padmodels:analysis:timed_paths",
    "sg13g2_io:spec:kit_median",
    "sg13g2_io:spec:kit_worst_median",
    "sg13g2_io:spec:kit_*",
    "sg13g2_io:spec:direct_*",
    "sg13g2_io:spec",
])
def test_unmet_accuracy_row_fails(project, capsys, key):
    print(f"  planted {key} as unmet")
    if key in Path(LIST).read_text().split():
        drop_row(key)
    number = add_row(f"{key}   unmet: the worst median is 31%, over its 25%")
    expect_fault(capsys, number, "cannot stand as unmet")


def test_unmet_row_of_other_spec_passes(project, capsys):
    print("  unmet spec row whose figure is no accuracy gate's")
    config = Path(CONFIG)
    config.write_text(config.read_text() + '\n[[spec]]\nname = "ring_area"\nfigure = "sg13g2_IOPadOut4mA.area_um2"\n'
                                           'max = 1e5\n')
    add_row("sg13g2_io:spec:ring_area   unmet: the ring is 4% over its area")
    code, out, err = run(capsys)
    assert (code, err) == (0, "")


@pytest.mark.parametrize("name", ["direct_inout30ma_arcs", "direct_out4ma_capacitance"])
def test_unmet_direct_spec_row_fails(project, capsys, name):
    print(f"  planted sg13g2_io:spec:{name} as unmet, taken by its figure")
    number = add_row(f"sg13g2_io:spec:{name}   unmet: the worst bound ratio is 1.3, over its 1")
    expect_fault(capsys, number, r"accuracy gate \(direct_runs\) cannot stand as unmet")


@pytest.mark.parametrize("figure", ["direct_runsx.bound_ratio", "my_direct_runs.bound_ratio"])
def test_unmet_spec_row_of_similar_bench_passes(project, capsys, figure):
    print(f"  unmet spec row on {figure}")
    add_spec("ring_bound", figure)
    add_row("sg13g2_io:spec:ring_bound   unmet: the worst bound ratio is 1.3, over its 1")
    code, out, err = run(capsys)
    print(err, end="")
    assert (code, err) == (0, "")


# Gates and stand-ins by the rows that a key holds open, whatever its spelling

@pytest.mark.parametrize("key, specs", [
    ("sg13g2_io:spec:kit_worst_median", {"kit_worst_median"}),
    ("padmodels:kit:worst_median", {"kit_worst_median"}),
    ("padmodels:worst_median:kit", {"kit_worst_median"}),
    ("padmodels:KIT:Worst-Median", {"kit_worst_median"}),
    ("padmodels:analysis:kit_worst_median", {"kit_worst_median"}),
    ("padmodels:kit_comparison:worst_median_pct", {"kit_worst_median"}),
    ("padmodels:kit:median", {"kit_median", "kit_worst_median"}),
    ("padmodels:truth_table:triout4ma", {"truth_table_triout4ma"}),
    ("padmodels:triout4ma:logic_mismatches", {"truth_table_triout4ma"}),
    ("padmodels:direct:inout30ma_arcs", {"direct_inout30ma_arcs"}),
    ("sg13g2_io:bench:direct_runs_out4ma", {"direct_out4ma_capacitance"}),
    ("padmodels:truth_table:triout4ma_ac", set()),
    ("padmodels:arc:sg13g2_IOPadInOut30mA/typ/pad-p2c/combinational/cell_rise", set()),
    ("padmodels:analysis:spec", set()),
])
def test_spec_rows_held_open(key, specs):
    print(f"  {key} holds open {sorted(specs) or 'no spec row'}")
    config = pending.read_config(CASES / "sg13g2_io.toml", ROOT)
    assert pending.held_open(key, config)[0] == specs


@pytest.mark.parametrize("key", [
    "padmodels:kit:worst_median",
    "padmodels:worst_median:kit",
    "padmodels:KIT:Worst-Median",
    "padmodels:analysis:kit_worst_median",
    "padmodels:kit_comparison:worst_median_pct",
    "padmodels:kit:median",
    "padmodels:direct:inout30ma_arcs",
    "padmodels:inout30ma:bound_ratio",
    "sg13g2_io:bench:direct_runs_out4ma",
])
def test_gate_in_another_spelling_fails(project, capsys, key):
    print(f"  planted {key} as unmet")
    number = add_row(f"{key}   unmet: the worst median is 31%, over its 25%")
    expect_fault(capsys, number, "cannot stand as unmet")


@pytest.mark.parametrize("key", [
    "sg13g2_io:spec:truth_table_triout4ma",
    "sg13g2_io:spec:truth_table_*",
    "padmodels:truth_table:triout4ma",
    "padmodels:analysis:truth_table_inout30ma",
    "padmodels:triout4ma:logic_mismatches",
    "padmodels:truth_table_triout4ma:logic_mismatches",
])
def test_unmet_truth_table_stand_in_fails(project, capsys, key):
    print(f"  planted {key} as unmet")
    number = add_row(f"{key}   unmet: one DC state of the pad reads the wrong level")
    expect_fault(capsys, number, r"holds open the spec row truth_table_\w+, which stands in for sg13g2_io:logic:")


@pytest.mark.parametrize("key", ["padmodels:truth_table:triout4ma_ac", "padmodels:analysis:truth_table_sky130"])
def test_key_past_every_row_naming_no_gate_stays_unmet(project, capsys, key):
    print(f"  planted {key}, which holds open no row and names no gate, as unmet")
    add_row(f"{key}   unmet: one DC state of the pad reads the wrong level")
    code, out, err = run(capsys)
    print(err, end="")
    assert (code, err) == (0, "")


@pytest.mark.parametrize("key, gate", [
    ("padmodels:kit:worst_median_per_corner", "kit_comparison"),
    ("padmodels:kit:median_error", "kit_comparison"),
    ("padmodels:kit:sky130", "kit_comparison"),
    ("padmodels:check:sky130_kit_comparison", "kit_comparison"),
    ("padmodels:analysis:timed_path", "timed_paths"),
    ("padmodels:TimedPaths:slow", "timed_paths"),
    ("padmodels:ring:path_delay", "timed_paths"),
    ("padmodels:analysis:unseen_points", "direct_runs"),
    ("padmodels:analysis:direct_capacitance", "direct_runs"),
    ("padmodels:ibis:playback_5pf", "ibis_playback"),
    ("padmodels:ibis:I-V", "ibis_iv"),
    ("padmodels:ibis:IVCurve", "ibis_iv"),
])
def test_key_past_every_row_naming_a_gate_fails(project, capsys, key, gate):
    print(f"  planted {key}, which holds open no row but names {gate}, as unmet")
    config = pending.read_config(CASES / "sg13g2_io.toml", ROOT)
    assert gate in [found.name for found in pending.gates_of(key, config)]
    number = add_row(f"{key}   unmet: the worst median is 31%, over its 25%")
    expect_fault(capsys, number, rf"accuracy gate \({gate}\) cannot stand as unmet")


@pytest.mark.parametrize("key", [
    "padmodels:tool:signoff_capacitance",
    "padmodels:arc:sg13g2_IOPadInOut30mA/slow/pad/p2c/cell_rise",
    "padmodels:analysis:ivory",
    "padmodels:design:pathology",
    "padmodels:discovery:sky130_screen_corners",
    "padmodels:format:ibis",
])
def test_words_that_only_look_like_a_gate_name_none(key):
    print(f"  {key} names no gate")
    config = pending.read_config(CASES / "sg13g2_io.toml", ROOT)
    assert pending.gates_of(key, config) == []


@pytest.mark.parametrize("key", [
    "padmodels:kit:median_error",
    "padmodels:analysis:timed_path",
    "padmodels:analysis:unseen_points",
])
def test_issue_spellings_of_a_gate_fail_the_check_script(project, capsys, key):
    print(f"  {key} as unmet, judged without a report")
    number = add_row(f"{key}   unmet: the figure is 31%, over its 25%")
    expect_fault(capsys, number, "cannot stand as unmet", "--no-report")


@pytest.mark.parametrize("key", [
    "sg13g2_io:spec:kit_median",
    "padmodels:kit:median_error",
    "padmodels:analysis:timed_paths",
    "padmodels:analysis:unseen_points",
    "padmodels:analysis:ibis_iv",
])
def test_tool_row_keyed_on_a_gate_fails(project, capsys, key):
    print(f"  {key} as a tool row whose stand-in passes")
    if key in Path(LIST).read_text().split():
        drop_row(key)
    number = add_row(f"{key}   tool: signoff reads the tables roughly (stand-in: direct_out4ma_capacitance)")
    expect_fault(capsys, number, "cannot stand as a tool row")


def test_tool_row_naming_a_gate_only_as_stand_in_passes(project, capsys):
    print("  a tool row keyed on signoff's own check, with a gate as its stand-in")
    add_row("padmodels:tool:signoff_slews   tool: signoff reads slews roughly (stand-in: kit_median)")
    code, out, err = run(capsys)
    print(err, end="")
    assert (code, err) == (0, "")


@pytest.mark.parametrize("key", ["padmodels:analysis:ibis_playback", "padmodels:analysis:ibis_iv"])
def test_ibis_gates_wait_for_the_ibis_format(project, capsys, key):
    print(f"  {key} once padmodels:format:ibis is no row")
    drop_row("padmodels:format:ibis")
    expect_fault(capsys, line_of(key), "waits for padmodels:format:ibis, which is no 'not built:' row")


def test_unmet_truth_table_that_stands_in_for_nothing_passes(project, capsys):
    print("  unmet truth table once no tool row names it")
    drop_row("sg13g2_io:logic:sg13g2_IOPadTriOut4mA/*/liberty/pad")
    add_row("sg13g2_io:spec:truth_table_triout4ma   unmet: one DC state of the pad reads the wrong level")
    code, out, err = run(capsys, "--no-report")
    print(err, end="")
    assert (code, err) == (0, "")


def test_not_built_gate_in_another_spelling_fails(project, capsys):
    print("  planted padmodels:kit:worst_median as not built")
    number = add_row("padmodels:kit:worst_median   not built: the comparison bench is not written")
    expect_fault(capsys, number, "kit_comparison waits for no unbuilt part")


def test_not_built_kit_comparison_fails(project, capsys):
    print("  planted the kit comparison as not built")
    number = add_row("padmodels:analysis:kit_comparison_per_pad   not built: waits for padmodels:arc:receive")
    expect_fault(capsys, number, "kit_comparison waits for no unbuilt part")


def test_not_built_kit_spec_row_fails(project, capsys):
    print("  planted sg13g2_io:spec:kit_median as not built")
    number = add_row("sg13g2_io:spec:kit_median   not built: the comparison bench is not written")
    expect_fault(capsys, number, "kit_comparison waits for no unbuilt part")


@pytest.mark.parametrize("key", list(DIRECT_ROWS))
def test_unbuilt_direct_runs_pass(unbuilt, capsys, key):
    print(f"  {key} waiting for its three parts, with no direct_runs bench")
    add_direct_row(key)
    code, out, err = run(capsys)
    print(err, end="")
    assert (code, err) == (0, "")


@pytest.mark.parametrize("dropped", [
    ("padmodels:arc:receive",),
    ("padmodels:arc:three_state_enable", "padmodels:arc:three_state_disable", "padmodels:arc:receive"),
])
@pytest.mark.parametrize("key", list(DIRECT_ROWS))
def test_direct_runs_without_their_part_fail(unbuilt, capsys, key, dropped):
    print(f"  dropped {', '.join(dropped)} under {key}")
    add_direct_row(key)
    for part in dropped:
        drop_row(part)
    expect_fault(capsys, line_of(key), f"waits for {dropped[-1]}, which is no 'not built:' row")


def test_direct_runs_waiting_for_a_built_part_fail(unbuilt, capsys):
    print("  padmodels:arc:receive planted as a tool row")
    number = add_direct_row()
    replace_row("padmodels:arc:receive", "padmodels:arc:receive   tool: signoff runs no receive arc (stand-in: kit_median)")
    expect_fault(capsys, number, "padmodels:arc:receive, which is no 'not built:'")


def test_direct_runs_naming_no_part_fail(unbuilt, capsys):
    print("  direct runs that name none of their parts")
    number = add_direct_row(reason="not built: waits for the three-state and receive arcs")
    expect_fault(capsys, number, "names none of the parts")


RING_ROWS = {
    "padmodels:design:pad_ring": "not built: the small pad-ring design that Yosys maps and that the timed paths run "
                                 "is not written yet",
    "padmodels:analysis:timed_paths": "not built: OpenSTA path delay against an ngspice run of the same path waits "
                                      "for padmodels:design:pad_ring",
}


@pytest.fixture
def ring_unbuilt(project):
    """The copy as it stood before the pad ring was built: its part and gate rows and no timed_paths bench."""
    for key, reason in RING_ROWS.items():
        add_row(f"{key}   {reason}")
    return project


def test_unbuilt_timed_paths_pass(ring_unbuilt, capsys):
    print("  timed paths waiting for the pad ring, with no timed_paths bench")
    code, out, err = run(capsys)
    print(err, end="")
    assert (code, err) == (0, "")


def test_part_key_must_stand_alone(ring_unbuilt, capsys):
    print("  a longer key does not name the part")
    number = replace_row("padmodels:analysis:timed_paths",
                         "padmodels:analysis:timed_paths   not built: waits for padmodels:design:pad_ring_large")
    expect_fault(capsys, number, "names none of the parts")


def test_not_built_timed_paths_with_bench_fails(ring_unbuilt, capsys):
    print("  timed_paths bench added to the configuration")
    config = Path(CONFIG)
    config.write_text(config.read_text() + '\n[[bench]]\nname = "timed_paths"\ncommand = "true"\n'
                                           'cell = "sg13g2_IOPadOut4mA"\n')
    expect_fault(capsys, line_of("padmodels:analysis:timed_paths"), "holds the bench timed_paths")


def test_bench_in_included_file_counts(unbuilt, capsys):
    print("  direct_runs bench in an included file")
    number = add_direct_row()
    Path("signoff/benches.toml").write_text('[[bench]]\nname = "direct_runs"\ncommand = "true"\n')
    config = Path(CONFIG)
    config.write_text(config.read_text().replace('include = "signoff/sg13g2_io.limits.toml"',
                                                 'include = ["signoff/sg13g2_io.limits.toml", "signoff/benches.toml"]'))
    expect_fault(capsys, number, "holds the bench direct_runs$")


# Benches per cell

def test_not_built_direct_runs_with_cell_bench_fails(unbuilt, capsys):
    print("  direct_runs_out4ma bench beside an unbuilt direct_runs row")
    number = add_direct_row()
    add_bench("direct_runs_out4ma")
    expect_fault(capsys, number, "holds the bench direct_runs_out4ma$")


def test_not_built_direct_runs_names_every_cell_bench(project, capsys):
    print("  unbuilt direct_runs row beside the four benches of the test configuration")
    add_parts()
    number = add_direct_row()
    code, out, err = run(capsys)
    print(err, end="")
    assert code == 1
    named = re.findall(rf"^{re.escape(LIST)}:{number}: .*holds the bench (\S+)$", err, re.M)
    assert named == ["direct_runs_inout30ma", "direct_runs_out16ma", "direct_runs_out4ma", "direct_runs_triout4ma"]


@pytest.mark.parametrize("bench", ["direct_runsx", "my_direct_runs"])
def test_similar_bench_does_not_count(unbuilt, capsys, bench):
    print(f"  {bench} bench beside an unbuilt direct_runs row")
    add_direct_row()
    add_bench(bench)
    code, out, err = run(capsys)
    print(err, end="")
    assert (code, err) == (0, "")


def test_gate_builds_its_benches_per_cell():
    print("  Gate.builds on names in and just past the rule")
    gate = next(gate for gate in pending.GATES if gate.name == "direct_runs")
    assert gate.builds("direct_runs") and gate.builds("direct_runs_out4ma")
    assert not any(gate.builds(name) for name in ("direct_runsx", "my_direct_runs", "direct_run", ""))


# Tool rows and their stand-ins

def test_tool_row_without_stand_in_fails(project, capsys):
    print("  tool row with no stand-in")
    number = replace_row("padmodels:tool:signoff_reference",
                         "padmodels:tool:signoff_reference   tool: the reference check compares no pad")
    expect_fault(capsys, number, "names no stand-in")
    expect_fault(capsys, number, "names no stand-in", "--no-report")


def test_stand_in_missing_from_report_fails(project, capsys):
    print("  stand-in that the report lacks")
    report = json.loads(Path(REPORT).read_text())
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"]
                                         if item["name"] != "kit_worst_median"]
    write_report(report)
    expect_fault(capsys, line_of("padmodels:tool:signoff_reference"), "kit_worst_median .* is no spec item")


def test_report_of_only_run_fails(project, capsys):
    print("  report of a run that left spec out")
    report = json.loads(Path(REPORT).read_text())
    del report["checks"]["spec"]
    write_report(report)
    expect_fault(capsys, line_of("padmodels:tool:signoff_reference"), "is no spec item")


@pytest.mark.parametrize("statuses", [("fail",), ("n/a",), ("pass", "fail"), ("fail", "pass")])
def test_failed_stand_in_fails(project, capsys, statuses):
    print(f"  stand-in items {', '.join(statuses)}")
    report = json.loads(Path(REPORT).read_text())
    items = [item for item in report["checks"]["spec"]["items"] if item["name"] != "kit_worst_median"]
    items += [{"name": "kit_worst_median", "status": status, "text": "31.0 (at most 25) at slow"} for status in statuses]
    report["checks"]["spec"]["items"] = items
    write_report(report)
    expect_fault(capsys, line_of("padmodels:tool:signoff_reference"), "not pass")


def test_every_stand_in_is_judged(project, capsys):
    print("  second stand-in that failed")
    number = add_row("padmodels:tool:direct_capacitance   tool: signoff compares pin capacitance within 1.35 "
                     "(stand-in: kit_worst_median, stand-in: kit_median)")
    report = json.loads(Path(REPORT).read_text())
    report["checks"]["spec"]["items"][0]["status"] = "fail"
    write_report(report)
    expect_fault(capsys, number, "stand-in kit_median .* is fail")


# Inputs that cannot be read

def test_missing_report_fails(project, capsys):
    print("  no report.json")
    Path(REPORT).unlink()
    code, out, err = run(capsys)
    print(err, end="")
    assert code == 1
    assert f"{REPORT}: cannot be read" in err
    assert "is no spec item" in err


@pytest.mark.parametrize("text", [
    "", "{", "[]", "null", '{"checks": []}', '{"verdict": "PASS"}',
    '{"checks": {"spec": {"status": "pass"}}}',
    '{"checks": {"spec": {"items": {"kit_worst_median": "pass"}}}}',
    '{"checks": {"spec": {"items": [{"name": "kit_worst_median"}]}}}',
    '{"checks": {"spec": {"items": ["kit_worst_median"]}}}',
])
def test_garbled_report_fails(project, capsys, text):
    print(f"  report {text!r}")
    Path(REPORT).write_text(text)
    code, out, err = run(capsys)
    print(err, end="")
    assert code == 1
    assert err.startswith(f"{REPORT}: ")


def test_garbled_report_fails_with_no_tool_row(project, capsys):
    print("  garbled report beside a list with no tool row")
    drop_row("padmodels:tool:signoff_reference")
    Path(REPORT).write_text("{")
    code, out, err = run(capsys)
    assert code == 1
    assert err.startswith(f"{REPORT}: is not JSON")


@pytest.mark.parametrize("name, text", [
    ("missing", None),
    ("garbled", "[[bench]\nname = 1\n"),
    ("nameless bench", '[[bench]]\ncommand = "true"\n'),
    ("spec without figure", '[[spec]]\nname = "kit_median"\n'),
    ("missing include", 'include = "signoff/nokit.limits.toml"\n'),
])
def test_unreadable_configuration_fails(project, capsys, name, text):
    print(f"  configuration {name}")
    if text is None:
        Path(CONFIG).unlink()
    else:
        Path(CONFIG).write_text(text)
    code, out, err = run(capsys, "--no-report")
    print(err, end="")
    assert code == 1
    assert "cannot be read" in err or "lacks" in err or "no name" in err


def test_missing_list_fails(project, capsys):
    print("  no pending list")
    Path(LIST).unlink()
    code, out, err = run(capsys)
    assert code == 1
    assert err.startswith(f"{LIST}: cannot be read")


# The calls of the check script

def check_calls():
    calls = [line.strip() for line in (ROOT / "scripts" / "check.sh").read_text().splitlines()
             if "-m padmodels.checks.pending" in line]
    assert len(calls) == 2, calls
    assert "--no-report" in calls[0] and "--report" in calls[1]
    return calls


@pytest.fixture
def script_project(project):
    (project / ".venv").symlink_to(ROOT / ".venv")
    return project


@pytest.mark.parametrize("index", [0, 1])
def test_check_script_call_passes_on_copy(script_project, index):
    call = check_calls()[index]
    print(f"  {call}")
    result = subprocess.run(["bash", "-c", call], cwd=script_project, capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr, end="")
    assert result.returncode == 0


@pytest.mark.parametrize("index", [0, 1])
def test_check_script_call_fails_on_unmet_gate(script_project, index):
    call = check_calls()[index]
    print(f"  {call} with an unmet kit comparison")
    add_row("sg13g2_io:spec:kit_worst_median   unmet: the worst per-pad median is 31%, over its 25%")
    result = subprocess.run(["bash", "-c", call], cwd=script_project, capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr, end="")
    assert result.returncode != 0
    assert "cannot stand as unmet" in result.stderr


# Tables that the refined index leaves out

LEFT_OUT_KEY = "padmodels:arc:sg13g2_IOPadInOut30mA/typ/pad-p2c/combinational/cell_rise"


def write_index(left_out):
    from padmodels.refine import Entry, Index
    record = {"ratio": 0.7, "table": "cell_rise", "index_1": 1.38, "index_2": 0.0528}
    entry = Entry("sg13g2_IOPadInOut30mA", "typ", "pad", "p2c", "combinational", "refine test", [0.12, 3.5],
                  [0.024, 0.24], [], [],
                  3, 60, dict(record), dict(record), [record] if left_out else [], 120, 60.0)
    return str(Index([entry]).write(Path("index.toml"), "refine test"))


def test_table_left_out_without_its_row_fails(project, capsys):
    print("  a left-out table with no row")
    code, out, err = run(capsys, "--index", write_index(True))
    print(err, end="")
    assert code == 1
    assert f"has no row {LEFT_OUT_KEY}" in err


def test_table_left_out_with_its_unmet_row_passes(project, capsys):
    print("  a left-out table with its unmet row")
    add_row(f"{LEFT_OUT_KEY}  unmet: interpolation misses a probe by 0.700 of the bound after 3 rounds")
    code, out, err = run(capsys, "--index", write_index(True))
    assert (code, err) == (0, "")


def test_table_left_out_as_another_kind_fails(project, capsys):
    number = add_row(f"{LEFT_OUT_KEY}  not built: receive rise table")
    expect_fault(capsys, number, "its kind is 'unmet:'", "--index", write_index(True))


def test_row_of_a_table_that_is_written_fails(project, capsys):
    print("  an unmet row for a table that refinement did not leave out")
    number = add_row(f"{LEFT_OUT_KEY}  unmet: interpolation misses a probe by 0.700 of the bound after 3 rounds")
    expect_fault(capsys, number, "does not leave out", "--index", write_index(False))


@pytest.mark.parametrize("text", ["not toml [[", "generator = 'someone'\n"])
def test_garbled_index_fails_the_list(project, capsys, text):
    Path("index.toml").write_text(text)
    code, out, err = run(capsys, "--index", "index.toml")
    print(err, end="")
    assert code == 1 and "refined index index.toml" in err


def test_missing_index_fails_the_list(project, capsys):
    code, out, err = run(capsys, "--index", "absent.toml")
    assert code == 1 and "cannot be read" in err
