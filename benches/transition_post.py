import cmath
import math
import os
import sys
from pathlib import Path

from data_file import DataError, finite_numbers, lines_of

CARRIER_HZ = 60e9
COLUMNS = ("time", "control", "output")
TARGETS = (8, 4)
PHASE_LIMIT_DEG = 6.0
GAIN_LIMIT_DB = 1.0
FINAL_PERIODS = 10


def data_name(target):
    return f"transition_0_{target}.dat"


def read(path):
    """The time, control and output columns of a data file."""
    lines = lines_of(path, COLUMNS)
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        values = finite_numbers(line, len(COLUMNS))
        if values is None:
            raise DataError(f"data file {path}: line {number} is not {len(COLUMNS)} finite numbers: {line.strip()!r}")
        rows.append(values)
    return [list(column) for column in zip(*rows)] if rows else [[] for _ in COLUMNS]


def samples_per_period(times, path="data"):
    """Samples in one carrier period, which must be a whole number on a uniform grid."""
    if len(times) < 2:
        raise DataError(f"{path} holds {len(times)} time points, too few for one carrier period")
    spacing = (times[-1] - times[0]) / (len(times) - 1)
    if spacing <= 0 or any(abs(later - earlier - spacing) > 1e-3 * spacing for earlier, later in zip(times, times[1:])):
        raise DataError(f"{path} is not on a uniform rising time grid")
    samples = 1 / (CARRIER_HZ * spacing)
    if abs(samples - round(samples)) > 1e-3 or round(samples) < 8:
        raise DataError(f"{path} has {samples:.4f} samples per carrier period, not a whole number of at least 8")
    return round(samples)


def carrier(times, values):
    """Complex amplitude of the carrier over a whole number of periods, against cos(2 pi f t)."""
    omega = 2 * math.pi * CARRIER_HZ
    return 2 / len(values) * sum(value * cmath.exp(-1j * omega * time) for time, value in zip(times, values))


def periods(times, values, samples):
    """The end time and carrier amplitude of each whole period from the start of the record."""
    spacing = (times[-1] - times[0]) / (len(times) - 1)
    found = []
    for start in range(0, len(times) - samples + 1, samples):
        window = slice(start, start + samples)
        found.append((times[start] + samples * spacing, carrier(times[window], values[window])))
    return found


def midpoint(times, control, path="data"):
    """Time at which the unit control step crosses one half."""
    if not (control[0] < 0.5 < control[-1]):
        raise DataError(f"{path}: the control column does not step from 0 to 1")
    for index in range(1, len(times)):
        if control[index] >= 0.5:
            fraction = (0.5 - control[index - 1]) / (control[index] - control[index - 1])
            return times[index - 1] + fraction * (times[index] - times[index - 1])


def within(amplitude, final):
    ratio = amplitude / final
    if ratio == 0:
        return False
    return abs(math.degrees(cmath.phase(ratio))) <= PHASE_LIMIT_DEG and abs(20 * math.log10(abs(ratio))) <= GAIN_LIMIT_DB


def settle_time(windows, step_time, path="data"):
    """Time from the control step to the end of the last period outside the limits of the final value."""
    if len(windows) <= FINAL_PERIODS:
        raise DataError(f"{path} holds {len(windows)} carrier periods, not more than the {FINAL_PERIODS} that give the final value")
    final = sum(amplitude for _, amplitude in windows[-FINAL_PERIODS:]) / FINAL_PERIODS
    if final == 0:
        raise DataError(f"{path}: the output has no carrier at the end of the run")
    outside = [index for index, (_, amplitude) in enumerate(windows) if not within(amplitude, final)]
    if not outside:
        raise DataError(f"{path}: the output never leaves {PHASE_LIMIT_DEG:g} deg and {GAIN_LIMIT_DB:g} dB of its final value")
    last = outside[-1]
    if last >= len(windows) - FINAL_PERIODS:
        raise DataError(f"{path}: the output is still settling in the last {FINAL_PERIODS} carrier periods; run the bench longer")
    settled = windows[last][0] - step_time
    if settled <= 0:
        raise DataError(f"{path}: the output reaches its final value before the control step")
    return settled


def settle_ns(path):
    times, control, output = read(path)
    samples = samples_per_period(times, path)
    return 1e9 * settle_time(periods(times, output, samples), midpoint(times, control, path), path)


def main():
    folder = os.environ.get("SIGNOFF_DIR", "")
    try:
        if not folder:
            raise DataError("SIGNOFF_DIR is not set, so the bench run's folder is unknown")
        steps = {target: settle_ns(Path(folder) / data_name(target)) for target in TARGETS}
    except DataError as error:
        print(f"transition_post: {error}", file=sys.stderr)
        return 1
    for target, value in steps.items():
        print(f"settle_0_to_{target}_ns = {value:.4f}")
    print(f"settle_ns = {max(steps.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
