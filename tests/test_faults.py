# Planted faults

import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

from padmodels import netlist

ROOT = Path(__file__).parent.parent
DRIVER_PATCH = ROOT / "tests" / "faults" / "driver_length_doubled.patch"
PAD = "sg13g2_IOPadOut4mA"
DRIVER_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
DRIVER_COUNT = 6

PREPARE = """\
import sys
from padmodels import netlist
print(f"  preparing with {netlist.__file__}")
netlist.prepare_sg13g2(sys.argv[1], sys.argv[2], sys.argv[3])
"""


@dataclass
class Device:
    model: str
    nets: tuple
    parameters: dict


def patch_tool():
    found = shutil.which("patch")
    if found is None:
        pytest.fail("patch is not on PATH, so the fault cannot be applied")
    return found


def source_copy(folder):
    folder.mkdir(parents=True)
    shutil.copytree(ROOT / "src", folder / "src", ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    return folder


def apply(patch, folder, dry_run=False):
    command = [patch_tool(), "-p1", "--batch", "--forward", *(["--dry-run"] if dry_run else [])]
    with open(patch) as stream:
        result = subprocess.run(command, stdin=stream, cwd=folder, capture_output=True, text=True, timeout=60)
    print(f"  patch: {result.stdout.strip()}")
    return result


def prepare(folder, kit_netlist, diodes_lib):
    """Run the preparation of the source copy in folder; returns the finished process."""
    out = folder / "prepared.spi"
    environment = dict(os.environ, PYTHONPATH=str(folder / "src"))
    result = subprocess.run([sys.executable, "-c", PREPARE, str(kit_netlist), str(diodes_lib), str(out)],
                            cwd=folder, env=environment, capture_output=True, text=True, timeout=120)
    print(result.stdout.rstrip())
    if result.returncode == 0:
        assert str(folder / "src") in result.stdout, "the preparation did not run from the source copy"
    return result, out


def subcircuits(path):
    """{name: (ports, [instance words])} of a netlist."""
    found, current = {}, None
    for _, line in netlist.logical_lines(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif head == ".ends":
            current = None
        elif current and not head.startswith("."):
            found[current][1].append(words)
    return found


def flatten(cells, name, nets=None, prefix=""):
    """{hierarchical instance name: Device} of every leaf below a subcircuit."""
    ports, lines = cells[name]
    nets = nets or {port: port for port in ports}
    found = {}
    for words in lines:
        instance = prefix + words[0]
        plain = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if words[0][0] not in "Xx":
            found[instance] = Device(words[0][0].lower(), tuple(plain), parameters)
            continue
        model, connected = plain[-1], [nets.get(net, f"{prefix}{net}") for net in plain[:-1]]
        if model in cells:
            inner = dict(zip(cells[model][0], connected))
            found.update(flatten(cells, model, inner, f"{instance}."))
        else:
            found[instance] = Device(model, tuple(connected), parameters)
    return found


def pads(path):
    cells = subcircuits(path)
    return {name: flatten(cells, name) for name in cells if name.startswith("sg13g2_IOPad")}


def micrometres(value):
    assert value.endswith("um"), f"length {value} is not in um"
    return float(value[:-2])


PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_patch_says_what_it_is(patch):
    first = patch.read_text().split("\n", 1)[0]
    print(f"  first line: {first}")
    assert "deliberate test bug" in first.lower()


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_patch_applies_cleanly(tmp_path, patch):
    folder = source_copy(tmp_path / "copy")
    result = apply(patch, folder, dry_run=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "fuzz" not in result.stdout.lower() and "offset" not in result.stdout.lower(), result.stdout


def test_patch_doubles_exactly_the_drivers_of_one_pad(kit, tmp_path):
    kit_netlist, diodes_lib = kit.path("netlist"), kit.path("models") / "diodes.lib"

    # Prepare with and without the fault
    clean_folder, faulty_folder = source_copy(tmp_path / "clean"), source_copy(tmp_path / "faulty")
    assert apply(DRIVER_PATCH, faulty_folder).returncode == 0
    prepared = {}
    for name, folder in (("clean", clean_folder), ("faulty", faulty_folder)):
        result, out = prepare(folder, kit_netlist, diodes_lib)
        assert result.returncode == 0, result.stderr
        prepared[name] = pads(out)
    clean, faulty = prepared["clean"], prepared["faulty"]
    assert PAD in clean and set(clean) == set(faulty)

    # Compare every other pad
    for name in sorted(clean):
        if name != PAD:
            assert faulty[name] == clean[name], f"the fault changed {name}"
    print(f"  {len(clean) - 1} other pads unchanged")

    # Find the drivers of the pad from the clean netlist
    drivers = {instance for instance, device in clean[PAD].items()
               if device.model in DRIVER_MODELS and "pad" in device.nets}
    print(f"  drivers of {PAD}: {', '.join(sorted(drivers))}")
    assert len(drivers) == DRIVER_COUNT

    # Check that only their length moved, and by a factor of two
    assert set(faulty[PAD]) == set(clean[PAD])
    changed = {instance for instance in clean[PAD] if faulty[PAD][instance] != clean[PAD][instance]}
    assert changed == drivers
    for instance in sorted(drivers):
        before, after = clean[PAD][instance], faulty[PAD][instance]
        assert (after.model, after.nets) == (before.model, before.nets)
        assert {key: value for key, value in after.parameters.items() if key != "l"} == \
            {key: value for key, value in before.parameters.items() if key != "l"}
        assert micrometres(after.parameters["l"]) == pytest.approx(2 * micrometres(before.parameters["l"]))


def test_patched_preparation_fails_without_the_clamp(kit, tmp_path):
    # Rename the clamp that Out4mA calls, so the fault has nothing to change
    text = kit.path("netlist").read_text(errors="replace")
    start = text.index(f".subckt {PAD} ")
    end = text.index(f".ends {PAD}", start)
    garbled = text[:start] + text[start:end].replace("sg13g2_Clamp_N2N2D", "sg13g2_Clamp_N8N8D") + text[end:]
    kit_netlist = tmp_path / "garbled.spi"
    kit_netlist.write_text(garbled)

    folder = source_copy(tmp_path / "faulty")
    assert apply(DRIVER_PATCH, folder).returncode == 0
    result, out = prepare(folder, kit_netlist, kit.path("models") / "diodes.lib")
    print(f"  {result.stderr.strip().splitlines()[-1] if result.stderr.strip() else 'no error'}")
    assert result.returncode != 0 and "sg13g2_Clamp_N2N2D" in result.stderr
    assert not out.exists()
