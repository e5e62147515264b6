# Cache entries of the extraction

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from padmodels.errors import KitError
from padmodels.extraction import RECORD, SUMMARY_KEYS, Extractor, extract, write_record
from padmodels.kits import load

from stand_ins import put_first, stand_in

PAD = "sky130_fd_io__top_gpiov2"
CASE = Path(__file__).parent / "cases" / "extraction" / "cache"
PREPARED = f"{PAD}.extracted.spice"
DIFFERENCES = [["magic warning", "a made-up warning", "", "", 1]]
SUMMARY = {name: number for number, name in enumerate(SUMMARY_KEYS)}


@pytest.fixture(scope="module")
def kit():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the sky130 kit cannot be read")
    for tool in ("klayout", "magic", "netgen"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    return load("sky130")


@pytest.fixture(scope="module")
def key(kit, tmp_path_factory):
    return Extractor(kit, tmp_path_factory.mktemp("key")).key(PAD)


@pytest.fixture
def entry(key, tmp_path):
    """A build folder whose cache entry holds the case files under their record."""
    build = tmp_path / "build"
    folder = build / "extraction" / key[:16]
    folder.mkdir(parents=True)
    shutil.copy(CASE / "prepared.spice", folder / PREPARED)
    shutil.copy(CASE / "netgen.out", folder)
    write_record(folder, PAD, key, DIFFERENCES, SUMMARY)
    return build, folder


@pytest.fixture
def marker(tmp_path, monkeypatch):
    """Stand-ins for KLayout and Magic that give the real tools' versions, so that the key is the same, and
    leave a marker and fail when an extraction starts."""
    marker = tmp_path / "extraction.ran"
    folder = tmp_path / "bin"
    for tool, flag in (("klayout", "-v"), ("magic", "--version")):
        stand_in(folder, tool, f'if [ "$1" = "{flag}" ]; then exec "{shutil.which(tool)}" {flag}; fi\n'
                               f': > "{marker}"\nexit 1')
    put_first(monkeypatch, folder)
    return marker


def run(kit, build):
    messages = []
    try:
        return extract(kit, build, PAD, messages.append), messages
    finally:
        print("\n".join(f"  {message}" for message in messages))


# Entries whose files match

def test_intact_entry_comes_from_the_cache(kit, entry, marker):
    build, folder = entry
    found, messages = run(kit, build)
    assert found.cached and not marker.exists()
    assert found.netlist == folder / PREPARED
    assert found.netlist.read_text() == (CASE / "prepared.spice").read_text()
    assert found.summary == SUMMARY and found.differences == DIFFERENCES
    assert messages == [f"extraction: {PAD} from its cache {folder}"]


def test_record_holds_every_file(entry):
    _, folder = entry
    record = json.loads((folder / RECORD).read_text())
    print(f"  recorded: {sorted(record['files'])}")
    assert sorted(record["files"]) == ["netgen.out", PREPARED]
    assert all(len(digest) == 64 for digest in record["files"].values())


# Entries whose files differ from the record

def half(path):
    path.write_text(path.read_text()[:len(path.read_text()) // 2])


def empty(path):
    path.write_text("")


def one_nanofarad(path):
    text = path.read_text()
    assert text.count("C2 OUT VSSD 0.21927f") == 1
    path.write_text(text.replace("C2 OUT VSSD 0.21927f", "C2 OUT VSSD 1n"))


def appended(path):
    path.write_text(path.read_text() + "one more line\n")


def removed(path):
    path.unlink()


@pytest.mark.parametrize("name, change", [
    (PREPARED, half), (PREPARED, empty), (PREPARED, one_nanofarad), (PREPARED, removed),
    ("netgen.out", appended), ("netgen.out", removed),
], ids=["netlist cut to half", "netlist empty", "capacitor at 1 nF", "netlist removed", "log changed",
        "log removed"])
def test_changed_entry_is_extracted_again(kit, entry, marker, name, change):
    build, folder = entry
    change(folder / name)
    print(f"  {name} changed by {change.__name__}")

    # The stand-in KLayout fails the new extraction once it has started
    with pytest.raises(KitError, match="klayout exited with 1"):
        run(kit, build)
    assert marker.exists()
    assert not (folder / PREPARED).exists() and not (folder / RECORD).exists()


def test_rebuild_says_which_file_changed(kit, entry, marker):
    build, folder = entry
    one_nanofarad(folder / PREPARED)
    messages = []
    with pytest.raises(KitError):
        extract(kit, build, PAD, messages.append)
    print("\n".join(f"  {message}" for message in messages))
    assert messages[0] == (f"extraction: the cache entry {folder} does not match its record ({PREPARED} changed or "
                           f"missing), so {PAD} is extracted again")


def test_entry_without_a_record_is_extracted_again(kit, entry, marker):
    build, folder = entry
    (folder / RECORD).unlink()
    messages = []
    with pytest.raises(KitError, match="klayout exited with 1"):
        extract(kit, build, PAD, messages.append)
    print("\n".join(f"  {message}" for message in messages))
    assert messages[0] == f"extraction: the cache entry {folder} has no record, so {PAD} is extracted again"
    assert marker.exists()


# Records that can't be read

def record_change(change):
    def edit(path):
        record = json.loads(path.read_text())
        change(record)
        path.write_text(json.dumps(record, indent=1))
    return edit


def truncated(path):
    path.write_text(path.read_text()[:len(path.read_text()) // 2])


GARBLED = [
    pytest.param(truncated, "can't be read", id="truncated"),
    pytest.param(empty, "can't be read", id="empty"),
    pytest.param(record_change(lambda record: record.pop("summary")), "has no valid summary", id="no summary"),
    pytest.param(lambda path: path.write_text("[]"), "holds no object", id="a list"),
    pytest.param(record_change(lambda record: record.pop("files")), "has no valid files", id="no digests"),
    pytest.param(record_change(lambda record: record["summary"].pop("capacitors")), "summary lacks capacitors",
                 id="summary short"),
    pytest.param(record_change(lambda record: record.update(key="0" * 64)), "with key 0000000000000000",
                 id="another key"),
    pytest.param(record_change(lambda record: record["files"].pop(PREPARED)), f"names no {PREPARED}",
                 id="netlist not recorded"),
    pytest.param(record_change(lambda record: record["files"].update({"../netgen.out": "0" * 64})),
                 "not names with digests", id="name outside the entry"),
]


@pytest.mark.parametrize("change, words", GARBLED)
def test_garbled_record_fails(kit, entry, marker, change, words):
    build, folder = entry
    change(folder / RECORD)
    with pytest.raises(KitError) as caught:
        run(kit, build)
    print(f"  {caught.value}")
    assert words in str(caught.value)
    assert caught.value.path == folder / RECORD
    assert str(folder / RECORD) in str(caught.value) and "\n" not in str(caught.value)
    assert not marker.exists() and (folder / PREPARED).is_file()


@pytest.mark.parametrize("change, words", [GARBLED[0], GARBLED[2]])
def test_command_ends_a_garbled_record_with_one_line(entry, marker, change, words):
    build, folder = entry
    change(folder / RECORD)
    done = subprocess.run([sys.executable, "-m", "padmodels.extraction", "--build", str(build)],
                          capture_output=True, text=True, timeout=300, env=os.environ.copy())
    print(f"  exit {done.returncode}: {done.stderr.strip()}")
    assert done.returncode == 1
    assert "Traceback" not in done.stderr
    assert done.stderr.count("\n") == 1 and done.stderr.startswith(f"error: {folder / RECORD}: ")
    assert words in done.stderr
    assert not marker.exists()
