"""Command-line frame shared by the measurements: figures go to stdout, failures to stderr."""

import argparse
import os
import sys

from .waveform import MeasurementError


def parser(description):
    arguments = argparse.ArgumentParser(description=description)
    arguments.add_argument("--file", required=True, help="wrdata file; relative to $SIGNOFF_DIR when set")
    arguments.add_argument("--stop", type=float, required=True, help="time that the run must reach, s")
    arguments.add_argument("--vdd", type=float, default=None, help="supply, V (default $SIGNOFF_VDD)")
    return arguments


def resolve(options):
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not os.path.isabs(options.file):
        options.file = os.path.join(folder, options.file)
    if options.vdd is None:
        try:
            options.vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            raise MeasurementError("no supply given: pass --vdd or set SIGNOFF_VDD")
    return options


def run(measure, arguments, argv=None):
    try:
        options = resolve(arguments.parse_args(argv))
        figures = measure(options)
    except MeasurementError as error:
        sys.stderr.write(f"measurement failed: {error}\n")
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0
