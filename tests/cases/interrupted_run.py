# Runner stopped by a signal while it simulates an RC deck

import sys
from pathlib import Path

from padmodels import spice

POINTS = 10
DECK = Path(__file__).with_name("rc_buffer.sp")


def deck_and_points():
    deck = spice.Deck("rc_buffer", DECK.read_text())

    # Give every point its own stop time, so that each has a cache entry of its own
    points = []
    for index in range(POINTS):
        stop = (300 + index) * 1e-9
        points.append(spice.Point(f"stop={index}", f"tran 1p {stop:.6g}\nmeas tran level find v(out) at=1e-9",
                                  ("level",), stop))
    return deck, points


def main(build):
    runner = spice.Runner(build, jobs=2, session_points=1)
    deck, points = deck_and_points()
    try:
        with spice.stop_on_signals(runner):
            runner.run(deck, points, progress=lambda done, total: print(f"stored {done}/{total}", flush=True))
    except (KeyboardInterrupt, spice.Stopped) as stop:
        print(f"stopped: {stop!r}, simulated {runner.simulated}", flush=True)
        return 143 if isinstance(stop, spice.Stopped) else 130
    print(f"finished, simulated {runner.simulated}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
