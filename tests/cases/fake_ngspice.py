# Stand-in for ngspice in batch mode

import os
import re
import sys
import time
from pathlib import Path

RECORD = "FAKE_NGSPICE_RECORD"


def install(folder):
    """A folder holding an ngspice that runs this script, to be put first on PATH."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    wrapper = folder / "ngspice"

    # Replace the shell by Python, so that the runner's kill reaches the process that sleeps
    wrapper.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{Path(__file__).resolve()}" "$@"\n')
    wrapper.chmod(0o755)
    return folder


def record(line):
    path = os.environ.get(RECORD)
    if path:
        with open(path, "a") as stream:
            stream.write(line + "\n")


def say(line):
    print(line, flush=True)


def batch(deck):
    text = Path(deck).read_text()
    circuit, _, control = text.partition(".control")
    points = len(re.findall(r'^echo "@@point \d+"', control, re.M))
    record(f"session {Path(deck).stem} {points} {time.time():.6f} {Path.cwd()}")

    # Load the circuit, or hang while loading it
    say(f"Circuit: {circuit.splitlines()[0]}")
    if re.search(r"^\* fake: hang while loading", circuit, re.M):
        record("sleep loading")
        time.sleep(120)

    # Run the control block
    values, current = {}, None
    for line in control.split("\n"):
        line = line.strip()
        match = re.fullmatch(r'echo "(@@point (\d+)|@@done)"', line)
        if match:
            current = match[2] if match[2] is not None else current

            # Hang where a point starts, before its marker is printed
            if match[2] is not None and re.search(rf"^\* fake: hang before point {match[2]}$", circuit, re.M):
                record(f"sleep before {match[2]}")
                time.sleep(120)
            say(match[1])
            continue
        match = re.fullmatch(r"let (\w+) = (\S+)", line)
        if match:
            values[match[1]] = match[2]
            continue
        match = re.fullmatch(r"print (\w+)", line)
        if match:
            say(f"{match[1]} = {values[match[1]]}")
            continue
        match = re.fullmatch(r"shell sleep (\d+)", line)
        if match:
            record(f"sleep {current}")
            time.sleep(int(match[1]))

    # Hang while quitting, after the last point
    if re.search(r"^\* fake: hang at quit$", circuit, re.M):
        record("sleep quit")
        time.sleep(120)
    return 0


def main(arguments):
    if arguments == ["-v"]:
        say("******\n** ngspice-0 : stand-in for tests\n******")
        return 0
    if len(arguments) == 2 and arguments[0] == "-b":
        return batch(arguments[1])
    say(f"fake ngspice: arguments {arguments} are not handled")
    return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
