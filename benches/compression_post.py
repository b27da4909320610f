import math
import os
import sys
from pathlib import Path

from data_file import DataError, finite_numbers, lines_of
from transition_post import carrier, samples_per_period

COLUMNS = ("time", "input", "output")
DATA = "compression.dat"
INPUT_OHMS = 100.0
COMPRESSION_DB = 1.0
SMALL_SIGNAL_STEP_DB = 0.05
SETTLED_DB = 0.05


def read(path):
    """The time, input and output columns of each drive level, in the order of the sweep."""
    path = Path(path)
    lines = lines_of(path, COLUMNS)
    levels = []
    for number, line in enumerate(lines, start=1):
        if tuple(line.split()) == COLUMNS:
            levels.append([])
            continue
        values = finite_numbers(line, len(COLUMNS))
        if values is None:
            raise DataError(f"data file {path}: line {number} is not {len(COLUMNS)} finite numbers: {line.strip()!r}")
        levels[-1].append(values)
    for index, rows in enumerate(levels):
        if not rows:
            raise DataError(f"data file {path}: level {index + 1} holds no time points")
    return [[list(column) for column in zip(*rows)] for rows in levels]


def power_dbm(amplitude):
    return 10 * math.log10(abs(amplitude) ** 2 / (2 * INPUT_OHMS) / 1e-3)


def gain_db(input_amplitude, output_amplitude):
    return 20 * math.log10(abs(output_amplitude / input_amplitude))


def level(times, inputs, outputs, name):
    """Input power, gain, and the gains of the first and second half of the whole periods of one level."""
    samples = samples_per_period(times, name)
    halves = len(times) // samples // 2
    if halves < 1:
        raise DataError(f"{name} holds less than two carrier periods")
    end = 2 * halves * samples
    middle = halves * samples
    amplitudes = [(carrier(times[first:last], inputs[first:last]), carrier(times[first:last], outputs[first:last]))
                  for first, last in ((0, end), (0, middle), (middle, end))]
    if any(input_amplitude == 0 or output_amplitude == 0 for input_amplitude, output_amplitude in amplitudes):
        raise DataError(f"{name} has no carrier at its input or output")
    return power_dbm(amplitudes[0][0]), *(gain_db(*pair) for pair in amplitudes)


def ip1db_dbm(levels, path="data"):
    """Input power at which the gain falls 1 dB below that of the first level, interpolated in dB."""
    if len(levels) < 3:
        raise DataError(f"{path} holds {len(levels)} drive levels, too few for a compression point")
    powers = [power for power, *_ in levels]
    if any(later <= earlier for earlier, later in zip(powers, powers[1:])):
        raise DataError(f"{path}: the drive levels do not rise from one to the next")
    small_signal = levels[0][1]
    if abs(levels[1][1] - small_signal) > SMALL_SIGNAL_STEP_DB:
        raise DataError(f"{path}: the gain moves {levels[1][1] - small_signal:+.3f} dB between the two lowest levels, "
                        "so the first level is not small-signal")
    previous = None
    for index, (power, gain, first_half, second_half) in enumerate(levels):
        if abs(first_half - second_half) > SETTLED_DB:
            raise DataError(f"{path}: the gain at {power:.2f} dBm moves {second_half - first_half:+.3f} dB between "
                            "the halves of its record, so the output has not settled")
        compression = small_signal - gain
        if compression >= COMPRESSION_DB:
            last_power, last_compression = previous
            return last_power + (COMPRESSION_DB - last_compression) * (power - last_power) / (compression - last_compression)
        previous = power, compression
    raise DataError(f"{path}: the gain stays within {COMPRESSION_DB:g} dB of its small-signal value up to {powers[-1]:.2f} dBm; "
                    "extend the sweep")


def main():
    folder = os.environ.get("SIGNOFF_DIR", "")
    try:
        if not folder:
            raise DataError("SIGNOFF_DIR is not set, so the bench run's folder is unknown")
        path = Path(folder) / DATA
        levels = [level(*columns, f"{path} level {index + 1}") for index, columns in enumerate(read(path))]
        figure = ip1db_dbm(levels, path)
    except DataError as error:
        print(f"compression_post: {error}", file=sys.stderr)
        return 1
    print(f"small_signal_gain_db = {levels[0][1]:.4f}")
    print(f"ip1db_dbm = {figure:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
