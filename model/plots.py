#!/usr/bin/env python3
"""Datasheet plots of frequency against trim code, temperature and supply. The PNG files that it
writes are generated, do not edit them."""

import csv
import os
import subprocess
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from meas.drift import TARGET_HZ, best_code, error_pct  # noqa: E402
from meas.waveform import MeasurementError  # noqa: E402
from model.records import rows  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
NOMINAL = (1.2, 27.0)
SIZE = (6, 4)
DPI = 100


def numbers(path, header):
    if not os.path.isfile(path):
        raise MeasurementError(f"{path} does not exist")
    parsed = rows(path, header)
    if not parsed:
        raise MeasurementError(f"{path} holds no point")
    return parsed


def model(records, corner):
    rows = numbers(os.path.join(records, f"model_{corner}.csv"),
                   ("code", "vdd", "temp", "frequency_hz", "duty_pct"))
    return {(int(code), round(vdd, 2), temp): frequency for code, vdd, temp, frequency, _ in rows}


def at(frequency, code=None, vdd=None, temp=None):
    """Sorted (variable, frequency) pairs along the one argument left as None."""
    index = [code, vdd, temp].index(None)
    points = [(key[index], value) for key, value in frequency.items()
              if all(fixed is None or key[n] == fixed for n, fixed in enumerate((code, vdd, temp)))]
    if not points:
        raise MeasurementError(f"no model point at code {code}, {vdd} V, {temp} C")
    return sorted(points)


def best(frequency):
    errors = {code: error_pct(value) for code, value in at(frequency, vdd=NOMINAL[0], temp=NOMINAL[1])}
    return best_code(errors)


def figure(title, xlabel):
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(xlabel)
    axes.set_ylabel("frequency (kHz)")
    axes.axhline(TARGET_HZ / 1e3, color="black", linestyle="--", linewidth=0.8, label="32.768 kHz")
    axes.grid(True, linewidth=0.3)
    return fig, axes


def save(fig, axes, note, path):
    low, high = axes.get_ylim()
    axes.set_ylim(low, high + 0.3 * (high - low))
    axes.legend(fontsize=8, loc="upper right", ncol=2)
    lines = textwrap.fill(note, 120)
    fig.text(0.01, 0.01, lines, fontsize=6, color="dimgray")
    fig.tight_layout(rect=(0, 0.025 * (lines.count("\n") + 1) + 0.01, 1, 1))
    fig.savefig(path)
    plt.close(fig)


def revision():
    """Short revision of the checkout, marked when it has uncommitted changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise MeasurementError(f"no revision to name in the plots: {error}")
    return f"{head} with uncommitted changes" if changes else head


def off_calibration(records):
    """The model's error at the compared points away from each corner's own supply and temperature."""
    path = os.path.join(records, "compared.csv")
    try:
        with open(path) as handle:
            points = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}")
    parts = []
    for corner in CORNERS:
        try:
            errors = [float(point["error_pct"]) for point in points if point["corner"] == corner
                      and float(point["vdd"]) == 1.2 and float(point["temp"]) in (0.0, 70.0)]
        except (KeyError, ValueError):
            raise MeasurementError(f"{path} has a line that does not parse")
        if len(errors) != 2:
            raise MeasurementError(f"{path} holds {len(errors)} points off the calibration point of {corner}")
        parts.append(f"{corner} {errors[0]:+.3f} and {errors[1]:+.3f} %")
    return ", ".join(parts)


def main(records, allcodes, out):
    frequencies = {corner: model(records, corner) for corner in CORNERS}
    codes = {corner: best(frequencies[corner]) for corner in CORNERS}
    source = (f"model, coefficients of corners {', '.join(CORNERS)} from make model-records, "
              f"plotted at revision {revision()}")
    os.makedirs(out, exist_ok=True)

    # frequency against code
    fig, axes = figure("Frequency against trim code, 1.2 V, 27 C", "trim code")
    for corner in CORNERS:
        x, y = zip(*at(frequencies[corner], vdd=NOMINAL[0], temp=NOMINAL[1]))
        axes.plot(x, [value / 1e3 for value in y], color=COLOURS[corner], marker=".", label=f"{corner}, model")
    if os.path.exists(allcodes):
        rows = numbers(allcodes, ("code", "frequency_hz", "td_s"))
        axes.plot([row[0] for row in rows], [row[1] / 1e3 for row in rows], linestyle="none", marker="x",
                  color="black", label="tt, transistors")
        note = f"{source}; transistors at tt from {allcodes}; generated by model/plots.py"
    else:
        note = f"{source}; no transistor points, {allcodes} not found; generated by model/plots.py"
    save(fig, axes, note, os.path.join(out, "frequency_code.png"))

    # best code held against temperature, then supply
    note = (f"{source}; each corner's best code at 1.2 V, 27 C held; model minus transistors at code 13, "
            f"1.2 V, 0 and 70 C, off the calibration point: {off_calibration(records)}; generated by model/plots.py")
    fig, axes = figure("Frequency against temperature, 1.2 V", "temperature (C)")
    for corner in CORNERS:
        x, y = zip(*at(frequencies[corner], code=codes[corner], vdd=NOMINAL[0]))
        axes.plot(x, [value / 1e3 for value in y], color=COLOURS[corner], marker=".",
                  label=f"{corner}, code {codes[corner]}")
    save(fig, axes, note, os.path.join(out, "frequency_temperature.png"))

    fig, axes = figure("Frequency against supply, 27 C", "supply (V)")
    for corner in CORNERS:
        x, y = zip(*at(frequencies[corner], code=codes[corner], temp=NOMINAL[1]))
        axes.plot(x, [value / 1e3 for value in y], color=COLOURS[corner], marker=".",
                  label=f"{corner}, code {codes[corner]}")
    save(fig, axes, note, os.path.join(out, "frequency_supply.png"))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.stderr.write("usage: model/plots.py RECORDS_FOLDER ALLCODES_CSV OUT_FOLDER\n")
        sys.exit(2)
    try:
        main(*sys.argv[1:])
    except (MeasurementError, OSError) as error:
        sys.stderr.write(f"plots failed: {error}\n")
        sys.exit(1)
