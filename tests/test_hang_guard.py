# Sessions that reach the hang guard

import os
import time
from pathlib import Path

import pytest

from padmodels import spice
from padmodels.errors import SimulationError


GUARD = 3
POINTS = 6


def deck_and_points(hung, loading=False, seconds=120, directive=None):
    circuit = ("* levels\n" + ("* fake: hang while loading\n" if loading else "")
               + (f"* fake: {directive}\n" if directive else "") + "R1 a 0 1k\n")
    points = []
    for index in range(POINTS):
        lines = ([f"shell sleep {seconds}"] if index in hung else []) + [f"let level = {index}.5", "print level"]
        points.append(spice.Point(f"p{index}", "\n".join(lines), ("level",), analysis="op"))
    return spice.Deck("levels", circuit), points


def sessions_and_sleeps(path):
    lines = path.read_text().split("\n") if path.is_file() else []
    sessions = [line.split() for line in lines if line.startswith("session ")]
    sleeps = [line.split()[1] for line in lines if line.startswith("sleep ")]
    return sessions, sleeps


def stored(runner, deck, points):
    files = spice.files_read(deck.circuit, deck.spiceinit, dict(os.environ), runner.runs / "worker-0")
    return {point.name: runner.entry(spice.cache_key(deck, point, runner.version, files)) for point in points}


@pytest.mark.parametrize("hung, sessions", [({2}, 2), ({2, 4}, 3), ({0}, 2), ({POINTS - 1}, 1)])
def test_hung_point_fails_alone_and_the_rest_run_in_a_new_session(tmp_path, fake, hung, sessions):
    runner = spice.Runner(tmp_path / "build", jobs=1, session_points=POINTS, guard=GUARD)
    deck, points = deck_and_points(hung)

    # Run every point in one session that hangs on the chosen points
    started = time.monotonic()
    with pytest.raises(SimulationError) as failed:
        runner.run(deck, points)
    elapsed = time.monotonic() - started
    message = str(failed.value)
    print(f"  {message}")
    started_sessions, sleeps = sessions_and_sleeps(fake)
    print(f"  {len(started_sessions)} sessions, {len(sleeps)} sleeps past the {GUARD} s guard, {elapsed:.1f} s in all")

    # Check the count of sessions and that no hung point ran twice
    assert len(started_sessions) == sessions
    assert len(sleeps) == len(hung)
    assert f"{len(hung)} of {POINTS} points" in message

    # Check that each hung point is named with a kept log that ends inside it
    for index in hung:
        line = next(line for line in message.split("\n") if f"point p{index}:" in line)
        assert "hung past the guard" in line
        log = Path(line.rsplit("log ", 1)[1])
        assert log.is_file() and log.parent.parent == runner.runs
        assert log.with_suffix(".sp").is_file()
        assert "@@done" not in log.read_text().rsplit("@@point ", 1)[1]

    # Check that every other point was stored, the first session's before the next session started
    entries = stored(runner, deck, points)
    assert runner.simulated == POINTS - len(hung)
    for index, point in enumerate(points):
        assert entries[point.name].is_file() == (index not in hung)
    if sessions > 1:
        second = float(started_sessions[1][3])
        for index in range(min(hung)):
            assert entries[points[index].name].stat().st_mtime <= second


def test_hung_point_is_not_run_again(tmp_path, fake):
    runner = spice.Runner(tmp_path / "build", jobs=1, session_points=POINTS, guard=GUARD)
    deck, points = deck_and_points({3})
    with pytest.raises(SimulationError):
        runner.run(deck, points)
    started_sessions, _ = sessions_and_sleeps(fake)

    # The rest session holds only the points after the hung one
    print(f"  sessions of {[int(words[2]) for words in started_sessions]} points")
    assert [int(words[2]) for words in started_sessions] == [POINTS, POINTS - 4]


def test_session_hung_while_loading_fails_every_point_once(tmp_path, fake):
    runner = spice.Runner(tmp_path / "build", jobs=1, session_points=POINTS, guard=GUARD)
    deck, points = deck_and_points(set(), loading=True)
    with pytest.raises(SimulationError) as failed:
        runner.run(deck, points)
    message = str(failed.value)
    print(f"  {message}")
    started_sessions, sleeps = sessions_and_sleeps(fake)
    assert len(started_sessions) == 1 and sleeps == ["loading"]
    assert f"{POINTS} of {POINTS} points" in message and message.count("while loading the circuit") == POINTS
    assert runner.simulated == 0


@pytest.mark.parametrize("slow", [set(), {2}])
def test_session_within_the_guard_runs_once(tmp_path, fake, slow):
    runner = spice.Runner(tmp_path / "build", jobs=1, session_points=POINTS, guard=GUARD)

    # Sleep for a third of the guard on the slow point, which the session must survive
    deck, points = deck_and_points(slow, seconds=1)
    values = runner.run(deck, points)
    started_sessions, sleeps = sessions_and_sleeps(fake)
    print(f"  {len(started_sessions)} session, {len(sleeps)} sleeps, values {values}")
    assert len(started_sessions) == 1 and len(sleeps) == len(slow)
    assert values == {f"p{index}": {"level": index + 0.5} for index in range(POINTS)}


def test_guard_counts_from_the_last_point(tmp_path, fake):
    runner = spice.Runner(tmp_path / "build", jobs=1, session_points=POINTS, guard=GUARD)

    # Sleep a third of the guard in every point, so the session as a whole runs twice as long as the guard
    deck, points = deck_and_points(set(range(POINTS)), seconds=1)
    started = time.monotonic()
    values = runner.run(deck, points)
    elapsed = time.monotonic() - started
    started_sessions, sleeps = sessions_and_sleeps(fake)
    print(f"  {len(started_sessions)} session, {len(sleeps)} sleeps, {elapsed:.1f} s against a {GUARD} s guard")
    assert elapsed > GUARD
    assert len(started_sessions) == 1 and len(sleeps) == POINTS
    assert values == {f"p{index}": {"level": index + 0.5} for index in range(POINTS)}


def test_hang_before_a_point_marker_fails_that_point(tmp_path, fake):
    runner = spice.Runner(tmp_path / "build", jobs=1, session_points=POINTS, guard=GUARD)

    # Hang before point 3 prints its marker, as a log cut short would show it
    deck, points = deck_and_points(set(), directive="hang before point 3")
    with pytest.raises(SimulationError) as failed:
        runner.run(deck, points)
    message = str(failed.value)
    print(f"  {message}")
    started_sessions, sleeps = sessions_and_sleeps(fake)
    assert [int(words[2]) for words in started_sessions] == [POINTS, POINTS - 4]
    assert sleeps == ["before"]
    assert "1 of 6 points" in message and "point p3: session hung past the guard" in message
    entries = stored(runner, deck, points)
    assert [entries[point.name].is_file() for point in points] == [True, True, True, False, True, True]


def test_hang_at_quit_keeps_every_point(tmp_path, fake):
    runner = spice.Runner(tmp_path / "build", jobs=1, session_points=POINTS, guard=GUARD)

    # Hang after the last point has finished
    deck, points = deck_and_points(set(), directive="hang at quit")
    values = runner.run(deck, points)
    started_sessions, sleeps = sessions_and_sleeps(fake)
    print(f"  {len(started_sessions)} session, sleeps {sleeps}, {runner.simulated} points stored")
    assert len(started_sessions) == 1 and sleeps == ["quit"]
    assert values == {f"p{index}": {"level": index + 0.5} for index in range(POINTS)}
    assert runner.simulated == POINTS
