# sky130 kit data and netlist preparation

import re

import pytest

from padmodels import netlist
from padmodels.errors import KitError
from padmodels.kits import load

PAD = "sky130_fd_io__top_gpiov2"


@pytest.fixture(scope="module")
def kit():
    return load("sky130")


@pytest.fixture(scope="module")
def prepared(kit, tmp_path_factory):
    out = tmp_path_factory.mktemp("netlist") / "sky130_fd_io.prepared.spice"
    print(f"preparing {kit.path('netlist').name}")
    return kit.prepare(out)


def instances(path, model):
    """(width, length) of every instance of a model subcircuit."""
    found = []
    for _, line in netlist.logical_lines(path):
        words = line.split()
        if words and words[0][0] in "Xx" and model in words:
            sizes = dict(re.findall(r"\b([wl])=([-+\d.eE]+)", line))
            found.append((float(sizes.get("w", "nan")), float(sizes.get("l", "nan"))))
    return found


def test_models_lack_the_esd_bin(kit):
    bins = netlist.model_bins(kit.path("models"), netlist.SKY130_ESD)
    print(f"{netlist.SKY130_ESD} bins: {bins}")
    assert bins
    assert not any(lmin <= 0.6e-6 <= lmax and wmin <= 5.4e-6 <= wmax for lmin, lmax, wmin, wmax in bins)


def test_prepared_netlist_swaps_the_input_clamps(kit, prepared):
    before = instances(kit.path("netlist"), netlist.SKY130_ESD)
    after = instances(prepared, netlist.SKY130_ESD)
    print(f"{netlist.SKY130_ESD}: {len(before)} instances in the kit netlist, {len(after)} prepared")
    assert (5.4, 0.6) not in after
    assert len(before) - len(after) == netlist.SKY130_SWAPS == 2
    swapped = instances(prepared, netlist.SKY130_NFET).count((5.4, 0.6))
    assert swapped - instances(kit.path("netlist"), netlist.SKY130_NFET).count((5.4, 0.6)) == 2
    head = prepared.read_text()[:2000]
    assert head.startswith("* Prepared copy of the sky130_fd_io netlist.")
    assert f"* {netlist.SKY130_ESD} instances swapped: 2" in head


def test_roles_cover_every_port(kit):
    ports = netlist.ports(kit.path("netlist"), PAD)
    pad = kit.pad(PAD)
    print(f"{PAD}: {len(ports)} ports")
    assert set(pad.roles) == set(ports)
    roles = {port: pad.roles[port] for port in ports}
    assert roles["PAD"] == "pad" and roles["OUT"] == "data" and roles["OE_N"] == "enable"
    assert {port for port, role in roles.items() if role == "supply"} == {
        "VCCD", "VCCHIB", "VDDIO", "VDDIO_Q", "VDDA", "VSWITCH", "VSSD", "VSSIO", "VSSIO_Q", "VSSA"}
    for port in ports:
        if roles[port] != "supply":
            assert port in pad.levels, f"{port} has no related supplies"
        if roles[port] == "static":
            assert kit.level(port) in (0, 1)
        if roles[port] != "supply":
            assert kit.data["roles"][port]["document"]


def test_missing_netlist_names_the_file(kit, tmp_path):
    missing = tmp_path / "absent.spice"
    with pytest.raises(KitError, match=re.escape(str(missing))):
        netlist.prepare_sky130(missing, kit.path("models"), tmp_path / "out.spice")


def test_smoke_at_tt(tmp_path):
    from padmodels.studies.smoke import sky130_smoke

    found = sky130_smoke(tmp_path, "tt")
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert 0 < found[name] < 50e-9, f"{name} is {found[name]}"
    assert found["load_seconds"] > 0 and found["point_seconds"] > 0
