# Command-line types shared by the commands

import argparse
import re

COUNT = re.compile(r"[0-9]+")


def workers(text):
    """argparse type of -j: ASCII digits only, so int()'s underscores, signs, blanks and other scripts' digits are
    refused."""
    count = int(text) if COUNT.fullmatch(text) else 0
    if count < 1:
        raise argparse.ArgumentTypeError(f"-j must be a positive count of ngspice workers, not {text!r}")
    return count
