# Files written by the product

import os
import stat
import subprocess
from pathlib import Path

import pytest

from padmodels import output
from padmodels.output import OutputError

CASES = Path(__file__).parent / "cases"
PYTHON = Path(__file__).resolve().parents[1] / ".venv" / "bin" / "python"
LIMIT = 4096


def unwritable(tmp_path):
    """A folder that can't be written in. chmod does not stop root, so for root the folder lies below a regular
    file instead."""
    folder = tmp_path / "read-only"
    folder.mkdir()
    folder.chmod(0o555)
    try:
        (folder / "probe").touch()
    except PermissionError:
        print(f"  {folder} is read-only")
        return folder
    (folder / "probe").unlink()
    folder.chmod(0o755)
    blocker = tmp_path / "plain-file"
    blocker.write_text("")
    print(f"  chmod does not stop this user, so the folder lies below the regular file {blocker}")
    return blocker / "folder"


def leftovers(folder):
    return sorted(path.name for path in Path(folder).iterdir() if path.name.startswith("."))


# Folders

def test_writable_makes_the_folder_and_leaves_nothing(tmp_path):
    folder = tmp_path / "build" / "lib" / "typ"
    print(f"  writable({folder})")
    assert output.writable(folder) == folder
    assert folder.is_dir() and list(folder.iterdir()) == []


def test_unwritable_folder_is_named(tmp_path):
    folder = unwritable(tmp_path)
    with pytest.raises(OutputError) as failed:
        output.writable(folder)
    print(f"  {failed.value}")
    assert str(failed.value).startswith(f"can't write in {folder}: ")


# Files

def test_write_text_replaces_the_file_whole(tmp_path):
    path = tmp_path / "lib" / "typ" / "pad.lib"
    print(f"  two writes of {path}")
    assert output.write_text(path, "first\n") == path
    output.write_text(path, "second\n")
    assert path.read_text() == "second\n"
    assert leftovers(path.parent) == []


def test_written_file_takes_the_umask(tmp_path):
    path = output.write_text(tmp_path / "pad.lib", "library\n")
    mode = stat.S_IMODE(path.stat().st_mode)
    print(f"  mode {mode:o} under umask {output.UMASK:03o}")
    assert mode == 0o666 & ~output.UMASK


def test_write_text_in_unwritable_folder_names_the_file(tmp_path):
    path = unwritable(tmp_path) / "pad.lib"
    with pytest.raises(OutputError) as failed:
        output.write_text(path, "library\n")
    print(f"  {failed.value}")
    assert str(failed.value).startswith(f"can't write {path}: ")


def test_garbled_text_leaves_the_earlier_file(tmp_path):
    path = tmp_path / "pad.lib"
    path.write_text("earlier\n")
    print("  write_text with no text")
    with pytest.raises(TypeError):
        output.write_text(path, None)
    assert path.read_text() == "earlier\n"
    assert leftovers(tmp_path) == []


def test_stop_during_a_write_leaves_the_earlier_file(tmp_path, monkeypatch):
    path = tmp_path / "pad.lib"
    path.write_text("earlier\n")

    def stop(handle):
        raise KeyboardInterrupt

    print("  SIGINT while the file is synced")
    monkeypatch.setattr(os, "fsync", stop)
    with pytest.raises(KeyboardInterrupt):
        output.write_text(path, "later\n")
    assert path.read_text() == "earlier\n"
    assert leftovers(tmp_path) == []


# Writes under a file-size limit

def limited(tmp_path, kind, size=0):
    if not PYTHON.is_file():
        pytest.fail(f"{PYTHON} is missing")
    path = tmp_path / "typ" / ("sg13g2_IOPadOut4mA.lib" if kind == "liberty" else "text.lib")
    path.parent.mkdir()
    path.write_text("earlier\n")
    result = subprocess.run([str(PYTHON), str(CASES / "size_limit.py"), kind, str(path), str(LIMIT), str(size)],
                            capture_output=True, text=True, timeout=120, env=os.environ)
    print(f"  {kind} of {size or 'a library'} bytes under {LIMIT}: exit {result.returncode}")
    print(result.stdout + result.stderr, end="")
    return path, result


def test_write_up_to_the_limit_passes(tmp_path):
    path, result = limited(tmp_path, "text", LIMIT)
    assert result.returncode == 0
    assert path.stat().st_size == LIMIT
    assert leftovers(path.parent) == []


@pytest.mark.parametrize("kind, size", [("text", LIMIT + 1), ("text", 20 * LIMIT), ("liberty", 0)])
def test_write_past_the_limit_names_the_file(tmp_path, kind, size):
    path, result = limited(tmp_path, kind, size)
    assert result.returncode == 1
    assert "Traceback" not in result.stderr
    assert result.stderr.strip() == f"padmodels: can't write {path}: File too large; the earlier file is left as it was"
    assert path.read_text() == "earlier\n"
    assert leftovers(path.parent) == []


# The refined index and the refinement report under a file-size limit

def refinement_write(tmp_path, kind, entries):
    """Write entries of the committed index as the index or report over an earlier one of two entries."""
    from padmodels import refine
    if not PYTHON.is_file():
        pytest.fail(f"{PYTHON} is missing")
    committed = refine.Index.read(refine.data_path("sg13g2_index.toml"))
    path = tmp_path / "kits" / ("index.toml" if kind == "index" else "grid_refinement.md")
    earlier = refine.Index([committed.entries[key] for key in sorted(committed.entries)[:2]], "earlier run", path)
    if kind == "index":
        earlier.write(path, "earlier run")
    else:
        refine.write_report(earlier, path, {"pad": "pad"}, ["sg13g2_IOPadOut4mA"])
    text = path.read_text()
    result = subprocess.run([str(PYTHON), str(CASES / "size_limit.py"), kind, str(path), str(LIMIT),
                             str(entries)], capture_output=True, text=True, timeout=120, env=os.environ)
    print(f"  {kind} of {entries} entries over one of {len(text)} bytes, under {LIMIT}: exit {result.returncode}")
    print(result.stdout + result.stderr, end="")
    return path, text, result


@pytest.mark.parametrize("kind", ["index", "report"])
def test_refinement_write_past_the_limit_leaves_the_earlier_file_whole(tmp_path, kind):
    from padmodels import refine
    path, earlier, result = refinement_write(tmp_path, kind, 45)
    assert result.returncode == 1
    assert "Traceback" not in result.stderr
    assert result.stderr.strip() == f"padmodels: can't write {path}: File too large; the earlier file is left as it was"
    assert path.read_text() == earlier
    if kind == "index":
        assert refine.Index.read(path).counts() == {("sg13g2_IOPadIn", "fast"): 1, ("sg13g2_IOPadIn", "slow"): 1}
    assert leftovers(path.parent) == []


def test_refined_index_under_the_limit_is_written(tmp_path):
    from padmodels import refine
    path, _, result = refinement_write(tmp_path, "index", 1)
    assert result.returncode == 0
    assert path.stat().st_size < LIMIT
    assert len(refine.Index.read(path).entries) == 1
    assert leftovers(path.parent) == []
