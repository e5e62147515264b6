# Run folders of runners that share a build folder

import os
import threading
from pathlib import Path

import pytest

from padmodels import spice
from padmodels.errors import PadModelsError


def deck_and_point(level):
    point = spice.Point(f"level={level}", f"let level = {level}\nprint level", ("level",), analysis="op")
    return spice.Deck("levels", "* levels\nR1 a 0 1k\n"), [point]


def test_two_runners_on_one_build_folder_use_folders_of_their_own(tmp_path, fake):
    build = tmp_path / "build"
    first, second = spice.Runner(build, jobs=2), spice.Runner(build, jobs=2)
    print(f"  run folders {first.runs.name} and {second.runs.name}")
    assert first.runs != second.runs
    assert first.runs.parent == second.runs.parent == build / "runs"

    # Run a deck of the same name on both at once
    results, errors = {}, []

    def run(runner, level):
        try:
            results[level] = runner.run(*deck_and_point(level))
        except Exception as error:
            errors.append(error)

    threads = [threading.Thread(target=run, args=(runner, level)) for runner, level in ((first, 1.5), (second, 2.5))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert not errors
    assert results == {1.5: {"level=1.5": {"level": 1.5}}, 2.5: {"level=2.5": {"level": 2.5}}}

    # Check that each session ran in its own runner's folder and left its log there
    places = sorted(Path(line.split()[4]) for line in fake.read_text().split("\n") if line.startswith("session "))
    print(f"  sessions ran in {[str(place.relative_to(build)) for place in places]}")
    assert places == sorted([first.runs / "worker-0", second.runs / "worker-0"])
    assert "level = 1.5" in (first.runs / "worker-0" / "levels.out").read_text()
    assert "level = 2.5" in (second.runs / "worker-0" / "levels.out").read_text()


def test_runner_makes_no_run_folder_before_it_runs(tmp_path, fake):
    spice.Runner(tmp_path / "build", jobs=1)
    assert not (tmp_path / "build" / "runs").exists()


@pytest.mark.parametrize("jobs", [0, -1, 1.5, "2", True])
def test_runner_refuses_a_worker_count_below_one_or_not_whole(tmp_path, jobs):
    with pytest.raises(PadModelsError) as refused:
        spice.Runner(tmp_path / "build", jobs=jobs)
    print(f"  {refused.value}")
    assert "at least 1" in str(refused.value) and repr(jobs) in str(refused.value)


@pytest.mark.parametrize("jobs, expected", [(1, 1), (2, 2), (None, os.cpu_count())])
def test_runner_takes_a_worker_count_of_one_or_more(tmp_path, fake, jobs, expected):
    assert spice.Runner(tmp_path / "build", jobs=jobs).jobs == expected
