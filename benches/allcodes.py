#!/usr/bin/env python3
"""Every trim code of the whole circuit at 1.2 V and 27 C."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.getcwd())

from benches.trim import NOMINAL_CODE, frequency  # noqa: E402
from meas import drift  # noqa: E402
from meas.waveform import MeasurementError  # noqa: E402

CODES = range(32)
TEMP = 27
VDD = 1.2
WORKERS = 4


def main():
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(zip(CODES, pool.map(lambda code: frequency(f"code{code}", code, TEMP, VDD), CODES)))

    with open(os.path.join(os.environ["SIGNOFF_DIR"], "allcodes.csv"), "w") as handle:
        handle.write("code,frequency_hz,td_s\n")
        for code, (hertz, delay) in results.items():
            handle.write(f"{code},{hertz:.3f},{delay:.6e}\n")

    hertz = {code: value for code, (value, _) in results.items()}
    codes = sorted(hertz)
    monotonic = all(hertz[high] < hertz[low] for low, high in zip(codes, codes[1:]))
    errors = {code: drift.error_pct(value) for code, value in hertz.items()}
    best = drift.best_code(errors)
    nominal = hertz[NOMINAL_CODE]
    print(f"monotonic = {int(monotonic)}")
    print(f"span_up_pct = {100 * (hertz[codes[0]] / nominal - 1):.4f}")
    print(f"span_down_pct = {100 * (1 - hertz[codes[-1]] / nominal):.4f}")
    print(f"best_code = {best}")
    print(f"best_error_pct = {errors[best]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError) as error:
        sys.stderr.write(f"all-codes bench failed: {error}\n")
        sys.exit(1)
