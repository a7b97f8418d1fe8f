#!/usr/bin/env python3
"""A whole-circuit deck at the corner and sample of the run, then the measurement of what it wrote, or
the figures that the deck prints itself."""

import argparse
import os
import re
import shlex
import subprocess
import sys

sys.path.insert(0, os.getcwd())

from benches.trim import project_text, run_deck  # noqa: E402
from meas.waveform import MeasurementError  # noqa: E402


def deck_parameters(body):
    """Names set by the deck's own .param lines."""
    names = []
    for line in re.findall(r"(?m)^\.param (.*)$", body):
        names += re.findall(r"(\w+)=", line)
    return names


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--post", help="measurement module and its options, run in the run's folder")
    options = parser.parse_args()

    title, body = project_text(options.deck).split("\n", 1)
    body = body.replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    if "$ROOT" in body:
        raise MeasurementError(f"{options.deck} has an unread include")

    # parameters of the row's point, after the deck's own so that they take effect
    overrides = [f".param {name}={os.environ['SIGNOFF_' + name.upper()]}" for name in deck_parameters(body)
                 if "SIGNOFF_" + name.upper() in os.environ]
    if overrides:
        body = body.replace("\n.control", "\n" + "\n".join(overrides) + "\n.control", 1)

    temp, vdd = os.environ["SIGNOFF_TEMP"], os.environ["SIGNOFF_VDD"]
    folder, status = run_deck("run", f"{title}, {temp} C, {vdd} V", temp, vdd, body)
    if status:
        raise MeasurementError(f"ngspice failed, see {folder}/run.log")

    if options.post:
        post = ["python3", "-m"] + shlex.split(options.post)
        result = subprocess.run(post, cwd=folder, env=dict(os.environ, PYTHONPATH=os.getcwd(), SIGNOFF_DIR=folder))
        return result.returncode

    with open(os.path.join(folder, "run.log")) as log:
        figures = re.findall(r"(?m)^\w+ = \S+$", log.read())
    if not figures:
        raise MeasurementError(f"the deck printed no figure, see {folder}/run.log")
    print("\n".join(figures))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementError, KeyError, OSError) as error:
        sys.stderr.write(f"whole-circuit bench failed: {error}\n")
        sys.exit(1)
