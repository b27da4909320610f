import cmath
import math
import os
import sys
from pathlib import Path

from data_file import DataError, finite_numbers, lines_of

CARRIER_HZ = 60e9
COLUMNS = ("time", "control", "input", "output")
GAIN_COLUMNS = ("frequency", "gain_real", "gain_imag")
TARGETS = (8, 4)
PHASE_LIMIT_DEG = 6.0
GAIN_LIMIT_DB = 1.0


def data_name(target):
    return f"transition_0_{target}.dat"


def gain_name(target):
    return f"transition_0_{target}_gain.dat"


def read(path):
    """The time, control, input and output columns of a data file."""
    lines = lines_of(path, COLUMNS)
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        values = finite_numbers(line, len(COLUMNS))
        if values is None:
            raise DataError(f"data file {path}: line {number} is not {len(COLUMNS)} finite numbers: {line.strip()!r}")
        rows.append(values)
    return [list(column) for column in zip(*rows)] if rows else [[] for _ in COLUMNS]


def read_gain(path):
    """The complex AC gain at the carrier of the target state."""
    lines = lines_of(path, GAIN_COLUMNS)
    if len(lines) != 2:
        raise DataError(f"data file {path} holds {len(lines) - 1} points, not the one AC point at the carrier")
    values = finite_numbers(lines[1], len(GAIN_COLUMNS))
    if values is None or not math.isclose(values[0], CARRIER_HZ, rel_tol=1e-9):
        raise DataError(f"data file {path}: line 2 is not {CARRIER_HZ / 1e9:g} GHz and two finite numbers: {lines[1].strip()!r}")
    gain = complex(values[1], values[2])
    if gain == 0:
        raise DataError(f"data file {path}: the AC gain of the target state is zero")
    return gain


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
    """The end time and carrier amplitude of every window of one period, one sample apart."""
    omega = 2 * math.pi * CARRIER_HZ
    spacing = (times[-1] - times[0]) / (len(times) - 1)
    sums = [0j]
    for time, value in zip(times, values):
        sums.append(sums[-1] + value * cmath.exp(-1j * omega * time))
    return [(times[start] + samples * spacing, 2 / samples * (sums[start + samples] - sums[start]))
            for start in range(len(times) - samples + 1)]


def midpoint(times, control, path="data"):
    """Time at which the unit control step crosses one half."""
    if not (control[0] < 0.5 < control[-1]):
        raise DataError(f"{path}: the control column does not step from 0 to 1")
    for index in range(1, len(times)):
        if control[index] >= 0.5:
            fraction = (0.5 - control[index - 1]) / (control[index] - control[index - 1])
            return times[index - 1] + fraction * (times[index] - times[index - 1])


def deviation(amplitude, final):
    """Phase in degrees and gain in dB of an amplitude against the final value; None for no carrier."""
    ratio = amplitude / final
    if ratio == 0:
        return None
    return math.degrees(cmath.phase(ratio)), 20 * math.log10(abs(ratio))


def within(amplitude, final):
    found = deviation(amplitude, final)
    return found is not None and abs(found[0]) <= PHASE_LIMIT_DEG and abs(found[1]) <= GAIN_LIMIT_DB


def final_value(times, inputs, gain, samples, path="data"):
    """The output carrier of the settled target state, its AC gain times the carrier of the input."""
    whole = len(times) // samples * samples
    if whole == 0:
        raise DataError(f"{path} holds less than one carrier period")
    drive = carrier(times[:whole], inputs[:whole])
    if drive == 0:
        raise DataError(f"{path}: the input has no carrier")
    return gain * drive


def last_outside(windows, reference):
    """End time of the last window outside the limits of reference, or None if there is none."""
    for end_time, amplitude in reversed(windows):
        if not within(amplitude, reference):
            return end_time
    return None


def settle_time(windows, final, step_time, path="data"):
    """Time from the control step to the end of the last window outside the limits of the final value."""
    if not windows:
        raise DataError(f"{path} holds no whole carrier period")
    end_time, end = windows[-1]
    found = deviation(end, final)
    if found is None:
        raise DataError(f"{path}: the output has no carrier at the end of the run")
    phase, gain = found
    if abs(phase) > PHASE_LIMIT_DEG or abs(gain) > GAIN_LIMIT_DB:
        raise DataError(f"{path}: the output is still {phase:+.2f} deg and {gain:+.3f} dB from the final value of the AC point "
                        f"at the end of the run at {1e9 * end_time:.3f} ns, beyond {PHASE_LIMIT_DEG:g} deg or "
                        f"{GAIN_LIMIT_DB:g} dB; run the bench longer")
    against_final = last_outside(windows, final)
    if against_final is None:
        raise DataError(f"{path}: the output never leaves {PHASE_LIMIT_DEG:g} deg and {GAIN_LIMIT_DB:g} dB of its final value")
    # The AC point is small-signal and sees the slow nodes at their steady state, which the run does
    # not reach, so the time is also read against the end of the run and the later one is taken.
    settled = max(against_final, last_outside(windows, end) or against_final) - step_time
    if settled <= 0:
        raise DataError(f"{path}: the output reaches its final value before the control step")
    return settled


def step(folder, target):
    """Settle time in ns and the phase and gain of the output at the end of the run against its final value."""
    path = Path(folder) / data_name(target)
    gain = read_gain(Path(folder) / gain_name(target))
    times, control, inputs, output = read(path)
    samples = samples_per_period(times, path)
    windows = periods(times, output, samples)
    final = final_value(times, inputs, gain, samples, path)
    settled = settle_time(windows, final, midpoint(times, control, path), path)
    return 1e9 * settled, *deviation(windows[-1][1], final)


def main():
    folder = os.environ.get("SIGNOFF_DIR", "")
    try:
        if not folder:
            raise DataError("SIGNOFF_DIR is not set, so the bench run's folder is unknown")
        steps = {target: step(folder, target) for target in TARGETS}
    except DataError as error:
        print(f"transition_post: {error}", file=sys.stderr)
        return 1
    for target, (settled, phase, gain) in steps.items():
        print(f"settle_0_to_{target}_ns = {settled:.4f}")
        print(f"end_0_to_{target}_deg = {phase:.4f}")
        print(f"end_0_to_{target}_db = {gain:.4f}")
    print(f"settle_ns = {max(settled for settled, _, _ in steps.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
