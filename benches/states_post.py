import cmath
import math
import os
import sys
import tomllib
from pathlib import Path

from data_file import DataError, finite_numbers, lines_of

PHASE_STATES = 16
AMPLITUDE_CODES = 16
PHASE_STEP_DEG = 22.5
COLUMNS = ("state", "gain_real", "gain_imag", "supply_ma")
DATA = "states.dat"
RANGE_COLUMNS = ("state", "gain_real", "gain_imag")
RANGE_DATA = "range.dat"
BAND_COLUMNS = ("frequency", "state", "gain_real", "gain_imag")
BAND_DATA = "band.dat"
BAND_FREQUENCIES_GHZ = (57, 60, 63, 66)
LIMITS = Path("signoff/vector_modulator.limits.toml")


def _rows(path, columns):
    rows = []
    for state, line in enumerate(lines_of(path, columns)[1:]):
        values = finite_numbers(line, len(columns))
        if values is None or values[0] != state:
            raise DataError(f"data file {path}: line {state + 2} is not state {state} and {len(columns) - 1} finite numbers: "
                            f"{line.strip()!r}")
        rows.append(values[1:])
    return rows


def _gains(path, rows):
    gains = []
    for state, (real, imaginary, *_) in enumerate(rows):
        if real == 0 and imaginary == 0:
            raise DataError(f"data file {path}: state {state} has zero gain, so its phase is undefined")
        gains.append(complex(real, imaginary))
    return gains


def read(path):
    """The complex gains and supply currents in mA of the 16 phase states at the top amplitude code."""
    rows = _rows(path, COLUMNS)
    if len(rows) != PHASE_STATES:
        raise DataError(f"data file {path} holds {len(rows)} states, not the {PHASE_STATES} phase states of the top code")
    return _gains(path, rows), [row[2] for row in rows]


def read_range(path):
    """The complex gains of the states that the range bench ran, in state order.

    The bench runs whole amplitude codes from the top down and stops after the first code that
    misses a limit, so the file holds 16 to 256 states.
    """
    rows = _rows(path, RANGE_COLUMNS)
    if not rows or len(rows) % PHASE_STATES or len(rows) > PHASE_STATES * AMPLITUDE_CODES:
        raise DataError(f"data file {path} holds {len(rows)} states, not whole amplitude codes of {PHASE_STATES} up to "
                        f"{PHASE_STATES * AMPLITUDE_CODES}")
    return _gains(path, rows)


def read_band(path):
    """The complex gains of the 16 phase states at amplitude code 0, in state order, for each frequency in GHz."""
    rows = lines_of(path, BAND_COLUMNS)[1:]
    frequencies = len(BAND_FREQUENCIES_GHZ)
    if len(rows) != PHASE_STATES * frequencies:
        raise DataError(f"data file {path} holds {len(rows)} points, not {PHASE_STATES * frequencies}")
    bands = {frequency: [] for frequency in BAND_FREQUENCIES_GHZ}
    for row, line in enumerate(rows):
        state, point = divmod(row, frequencies)
        frequency = BAND_FREQUENCIES_GHZ[point]
        values = finite_numbers(line, len(BAND_COLUMNS))
        if (values is None or not math.isclose(values[0], frequency * 1e9, rel_tol=1e-9) or values[1] != state):
            raise DataError(f"data file {path}: line {row + 2} is not {frequency} GHz, state {state} and two finite numbers: "
                            f"{line.strip()!r}")
        gain = complex(values[2], values[3])
        if gain == 0:
            raise DataError(f"data file {path}: state {state} has zero gain at {frequency} GHz, so its phase is undefined")
        bands[frequency].append(gain)
    return bands


def limits(path=LIMITS):
    """The max of the phase_rms and gain_rms rows, which also bound the control range."""
    path = Path(path)
    try:
        rows = {row.get("name"): row for row in tomllib.loads(path.read_text()).get("spec", [])}
    except OSError as error:
        raise DataError(f"limits file {path} can't be read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DataError(f"limits file {path} is not valid TOML: {error}") from None
    found = []
    for name in ("phase_rms", "gain_rms"):
        value = rows.get(name, {}).get("max")
        if not isinstance(value, (int, float)):
            raise DataError(f"limits file {path} has no max for the row {name}")
        found.append(float(value))
    return tuple(found)


def by_code(gains):
    return [gains[code * PHASE_STATES:(code + 1) * PHASE_STATES] for code in range(len(gains) // PHASE_STATES)]


def wrap_deg(angle):
    return angle - 360 * math.ceil((angle - 180) / 360)


def rms(values):
    return math.sqrt(sum(value * value for value in values) / len(values))


def gains_db(gains):
    return [20 * math.log10(abs(gain)) for gain in gains]


def phase_errors_deg(gains):
    return [wrap_deg(math.degrees(cmath.phase(gain / gains[0])) - state * PHASE_STEP_DEG) for state, gain in enumerate(gains)]


def phase_rms_deg(gains):
    return rms(phase_errors_deg(gains))


def mean_gain_db(gains):
    levels = gains_db(gains)
    return sum(levels) / len(levels)


def gain_rms_db(gains):
    mean = mean_gain_db(gains)
    return rms([level - mean for level in gains_db(gains)])


def peak_gain_db(gains):
    return min(gains_db(gains))


def meets(gains, phase_limit_deg, gain_limit_db):
    return phase_rms_deg(gains) <= phase_limit_deg and gain_rms_db(gains) <= gain_limit_db


def control_range_db(codes, phase_limit_deg, gain_limit_db):
    """Mean gain of code 0 less that of the last code before the first one that misses either limit.

    The bench stops after the first code that misses, so codes may hold fewer than all 16; then
    the last one it holds must be that miss.
    """
    if len(codes) < AMPLITUDE_CODES and meets(codes[-1], phase_limit_deg, gain_limit_db):
        raise DataError(f"the bench stopped after code {len(codes) - 1}, which meets both limits, so the control range is unknown")
    last = None
    for code, gains in enumerate(codes):
        if not meets(gains, phase_limit_deg, gain_limit_db):
            break
        last = code
    if last is None:
        return 0.0
    return mean_gain_db(codes[0]) - mean_gain_db(codes[last])


def supply_ma(currents):
    """The largest current of the 16 states of the top code. No state of a lower amplitude holds more DAC
    units, code_i plus code_q, than the state of the top code at its phase, so it draws less."""
    return max(currents)


def phase_rms_max_deg(bands):
    return max(phase_rms_deg(gains) for gains in bands.values())


def states_figures(folder):
    gains, currents = read(folder / DATA)
    return [("phase_rms_deg", phase_rms_deg(gains)),
            ("gain_rms_db", gain_rms_db(gains)),
            ("peak_gain_db", peak_gain_db(gains)),
            ("supply_ma", supply_ma(currents))]


def range_figures(folder):
    codes = by_code(read_range(folder / RANGE_DATA))
    phase_limit_deg, gain_limit_db = limits()
    return [("control_range_db", control_range_db(codes, phase_limit_deg, gain_limit_db))]


def band_figures(folder):
    bands = read_band(folder / BAND_DATA)
    figures = [(f"phase_rms_{frequency}ghz_deg", phase_rms_deg(gains)) for frequency, gains in bands.items()]
    return figures + [("phase_rms_max_deg", phase_rms_max_deg(bands))]


BENCHES = {(): states_figures, ("range",): range_figures, ("band",): band_figures}


def main(arguments=()):
    folder = os.environ.get("SIGNOFF_DIR", "")
    try:
        if not folder:
            raise DataError("SIGNOFF_DIR is not set, so the bench run's folder is unknown")
        if tuple(arguments) not in BENCHES:
            raise DataError(f"unknown arguments {' '.join(arguments)!r}; give none for the states bench, range for the range bench or band for the band bench")
        figures = BENCHES[tuple(arguments)](Path(folder))
    except DataError as error:
        print(f"states_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
