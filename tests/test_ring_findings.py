# Review findings D3, R1 and R5 on the mapped pad ring

from pathlib import Path

import pytest

from padmodels import kits
from padmodels.checks import paths
from padmodels.studies.self_load import total_load_library

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def ring(tmp_path_factory):
    kit = kits.load("sg13g2")
    corner = kit.corner("typ")
    libraries = sorted((ROOT / "models/lib/typ").glob("*.lib")) + sorted((ROOT / "models/ring/lib/typ").glob("*.lib"))
    folder = tmp_path_factory.mktemp("ring")
    timed = paths.RingPaths(kit, corner, folder, None, libraries, kit.path_of("cells", "liberty", "typ"), None,
                            folder / "unused.spi", design_folder=ROOT / "designs/pad_ring",
                            progress=lambda line: print(line))
    timed.map()
    case = next(case for case in timed.cases if case.name == "lumped_1pf")
    found, annotation, _ = timed.time(case)
    print(f"ring timed at typ on {case.name}: {len(found)} paths, {annotation[1]} of {annotation[0]} arcs annotated")
    return kit, timed, case, found


def test_enable_paths_start_at_the_enabling_edge(ring):
    """D3: the enable paths run from the rising in_en through the three_state_enable arc only."""
    _, timed, _, found = ring
    enable = [spec for spec in timed.paths if spec.enable]
    assert enable
    for spec in enable:
        assert spec.enable == "rise"
        for edge in spec.edges:
            stages = found[("default", spec.name, edge)].stages
            print(spec.name, edge, [(stage.pin, stage.edge) for stage in stages])
            assert (stages[0].pin, stages[0].edge) == ("in_en", "rise")
            enable_pin = next(stage for stage in stages if stage.pin.endswith("/c2p_en"))
            assert enable_pin.edge == "rise"
            assert stages[-1].edge == edge
    requests = [(spec.name, start) for spec, _, start, _, _ in timed.requests() if spec.enable]
    assert requests and all(start == "-rise_from" for _, start in requests)


def test_written_three_state_enables_on_the_rising_c2p_en():
    """D3: the enabling edge of the ring's paths is the one that the written three_state gives."""
    for name in ("sg13g2_IOPadTriOut4mA", "sg13g2_IOPadInOut30mA"):
        for corner in ("typ", "slow", "fast"):
            text = (ROOT / f"models/lib/{corner}/{name}.lib").read_text()
            assert 'three_state : "!c2p_en";' in text, f"{name} at {corner}"


def test_loopback_runs_through_the_bidirectional_pad(ring):
    """R5: with sta_internal_bidirect_instance_paths_enabled the loopback runs c2p to pad to p2c."""
    _, _, _, found = ring
    for edge in ("rise", "fall"):
        pins = [stage.pin for stage in found[("default", "in_b_loopback_io30_to_out4", edge)].stages]
        print(edge, pins)
        position = pins.index("pad_io30/pad")
        assert pins[position - 1] == "pad_io30/c2p" and pins[position + 1] == "pad_io30/p2c"
        assert pins[-1] == "out4"


def test_total_load_copies_move_only_the_three_state_pads(ring, tmp_path):
    """R1: the copies indexed by total load shift TriOut4mA and InOut30mA alone, and read the enable paths
    faster by the pad's own capacitance."""
    kit, timed, case, found = ring
    copies = paths.total_libraries(kit, timed.pad_libraries, tmp_path / "total")
    for original, copy in zip(timed.pad_libraries, copies):
        changed = original.read_text() != copy.read_text()
        print(f"{original.name}: {'shifted' if changed else 'as written'}")
        assert changed == (original.stem in ("sg13g2_IOPadTriOut4mA", "sg13g2_IOPadInOut30mA"))
    beside, annotation, _ = timed.time(case, copies, label="total")
    for edge, name in (("rise", "in_en_to_tri4_high"), ("fall", "in_en_to_tri4_low")):
        written, total = found[("default", name, edge)].arrival, beside[("default", name, edge)].arrival
        print(f"{name} {edge}: {written:.5f} ns as written, {total:.5f} ns by total load")
        assert total < written
    for edge in ("rise", "fall"):
        name = "in_a_to_out16"
        assert beside[("default", name, edge)].arrival == found[("default", name, edge)].arrival


def test_total_load_copy_refuses_a_pad_without_its_capacitance():
    text = (ROOT / "models/lib/typ/sg13g2_IOPadOut16mA.lib").read_text()
    with pytest.raises(Exception):
        total_load_library(text, "sg13g2_IOPadOut16mA")
