"""Phase margin, unity-gain frequency and DC gain of a loop gain that ngspice writes with wrdata.

The file holds one row per frequency: frequency in Hz, then the real and imaginary parts of the
loop gain T, or of Middlebrook's voltage and current injection ratios Tv and Ti, from which
T = (Tv Ti - 1)/(Tv + Ti + 2). Each is taken with the sign that makes it positive at DC for
negative feedback, so the closed loop is stable when the phase margin is positive.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np


class StabilityError(Exception):
    pass


def load(path, ratios=1):
    """Frequencies and the complex ratios of a wrdata file, one ratio (three columns) or two (five)."""
    path = Path(path)
    if not path.is_file():
        raise StabilityError(f"{path}: no such loop-gain file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").split("\n"), start=1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 1 + 2 * ratios:
            raise StabilityError(f"{path}:{number}: {len(words)} values, expected frequency and "
                                 f"{ratios} pair{'s' if ratios > 1 else ''} of real and imaginary")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise StabilityError(f"{path}:{number}: not a row of numbers") from None
    if len(rows) < 10:
        raise StabilityError(f"{path}: {len(rows)} rows, too few for a loop gain")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise StabilityError(f"{path}: a value that is not finite")
    if data[0, 0] <= 0 or np.any(np.diff(data[:, 0]) <= 0):
        raise StabilityError(f"{path}: frequency is not positive and rising")
    columns = [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(ratios)]
    return (data[:, 0], *columns)


def return_ratio(voltage_ratio, current_ratio):
    """Middlebrook's combination of the voltage and current injection ratios at one break."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margin(frequency, loop):
    """The smallest phase margin over every unity-gain crossing, each interpolated in log frequency,
    and the first crossing's frequency. A loop gain that comes back above unity after its crossover
    is judged at every crossing, because any of them can be the one that rings."""
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise StabilityError("loop gain is exactly zero somewhere")
    if loop[0].real <= 0 or abs(loop[0].imag) >= loop[0].real:
        raise StabilityError("loop gain at the lowest frequency is not near the positive real axis, "
                             "so the feedback there is not negative")
    level = 20 * np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if level[0] <= 0:
        raise StabilityError("loop gain is below unity at the lowest frequency")
    changes = np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]
    if not len(changes):
        raise StabilityError(f"no unity-gain crossing up to {frequency[-1]:.4g} Hz")

    crossings = []
    for k in changes:
        share = level[k] / (level[k] - level[k + 1])
        log_crossing = math.log10(frequency[k]) + share * (math.log10(frequency[k + 1]) - math.log10(frequency[k]))
        crossings.append((10 ** log_crossing, 180 + phase[k] + share * (phase[k + 1] - phase[k])))
    return {"phase_margin_deg": min(margin for _, margin in crossings),
            "unity_gain_mhz": crossings[0][0] / 1e6,
            "unity_crossings": len(crossings),
            "dc_gain_db": level[0]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quad_lo.stability")
    verbs = parser.add_subparsers(dest="verb", required=True)
    loop = verbs.add_parser("margin", help="wrdata file of frequency, real and imaginary parts of the loop gain")
    loop.add_argument("file")
    loop.add_argument("--double", action="store_true",
                      help="the file holds the voltage and the current injection ratio, not the loop gain")
    arguments = parser.parse_args(argv)

    try:
        if arguments.double:
            frequency, voltage_ratio, current_ratio = load(arguments.file, ratios=2)
            figures = margin(frequency, return_ratio(voltage_ratio, current_ratio))
        else:
            figures = margin(*load(arguments.file))
    except StabilityError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
