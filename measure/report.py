"""Figures for signoff"""
import math
import os
import sys

from measure.extract import MeasureError
from measure.rawfile import RawFileError


class Figures:
    """Prints figures as "name = number" and keeps the names that could not be computed."""

    def __init__(self, bench):
        self.bench = bench
        self.missing = []

    def say(self, text):
        """Print a progress or failure line, which never has the form of a figure."""
        print(f"{self.bench}: {text}", flush=True)

    def put(self, name, value):
        """Print one figure, or record it as missing when the value is not finite."""
        value = float(value)
        if not math.isfinite(value):
            self.miss(name, f"its value is {value}")
            return
        print(f"{name} = {value:.6g}", flush=True)

    def miss(self, name, reason):
        """Record a figure that cannot be computed; the script then exits with status 1."""
        self.missing.append(name)
        self.say(f"no {name}: {reason}")


def run_folder(folder=None):
    """The folder that the deck wrote in: the argument, or else $SIGNOFF_DIR."""
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RawFileError("no run folder: give one or set SIGNOFF_DIR")
    if not os.path.isdir(folder):
        raise RawFileError(f"the run folder {folder} does not exist")
    return folder


def main(bench, body, folder=None):
    """Run body(figures, folder) for one bench and exit.

    The exit status is 0 when every figure was printed, and 1 when the input is missing or
    garbled or a figure could not be computed.
    """
    figures = Figures(bench)
    try:
        body(figures, run_folder(folder))
    except (RawFileError, MeasureError, KeyError) as error:
        text = error.args[0] if isinstance(error, KeyError) and error.args else error
        figures.say(f"{text}: no further figure")
        sys.exit(1)
    if figures.missing:
        figures.say(f"{len(figures.missing)} figures missing: {', '.join(figures.missing)}")
        sys.exit(1)
    sys.exit(0)
