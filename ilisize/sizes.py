import math
import tomllib
from pathlib import Path

from .errors import IlisizeError

SCHEMA = {
    "input_pair": {"nx": int},
    "quad": {"nx": int},
    "load": {"width": float, "length": float},
    "dac": {"bits": int, "unit_width": {"i": float, "q": float}, "unit_length": float, "segment_units": int, "switch_width": float,
            "switch_length": float, "keeper_width": float, "keeper_length": float},
    "reference": {"diode_width": float, "diode_fingers": int, "width": float, "length": float},
    "bias": {"top_width": float, "top_length": float, "middle_width": float, "middle_length": float,
             "bottom_width": float, "bottom_length": float, "base_width": float, "base_length": float},
    "sign": {"tail_width": float, "tail_fingers": int, "pair_width": float, "pair_length": float, "cascode_width": float,
             "cascode_length": float, "load_width": float, "load_length": float, "follower_nx": int,
             "pulldown_width": float, "pulldown_length": float},
    "decoupling": {"supply_count": int, "supply_side": float, "bias_side": float},
}

# npn13G2 is drawn with 1 to 10 emitters
NX_RANGE = range(1, 11)


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise IlisizeError(f"sizes file {path} can't be read: {error.strerror}") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise IlisizeError(f"sizes file {path} is not valid TOML: {error}") from None
    return check(table, str(path))


def _check_table(given, keys, name, where):
    if not isinstance(given, dict):
        raise IlisizeError(f"{where}: [{name}] is not a table")
    for key, kind in keys.items():
        if key not in given:
            raise IlisizeError(f"{where}: {name}.{key} is missing")
        value = given[key]
        if isinstance(kind, dict):
            _check_table(value, kind, f"{name}.{key}", where)
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or (kind is int and not isinstance(value, int)):
            raise IlisizeError(f"{where}: {name}.{key} = {value!r} is not {'a whole number' if kind is int else 'a number'}")
        if not math.isfinite(value) or value <= 0:
            raise IlisizeError(f"{where}: {name}.{key} = {value!r} must be positive")
    for key in given:
        if key not in keys:
            raise IlisizeError(f"{where}: {name}.{key} is not a size that the tool knows")


def check(table, where="sizes"):
    for section, keys in SCHEMA.items():
        if section not in table:
            raise IlisizeError(f"{where}: section [{section}] is missing")
        _check_table(table[section], keys, section, where)
    for section in table:
        if section not in SCHEMA:
            raise IlisizeError(f"{where}: section [{section}] is not one that the tool knows")
    for section in ("input_pair", "quad"):
        if table[section]["nx"] not in NX_RANGE:
            raise IlisizeError(f"{where}: {section}.nx = {table[section]['nx']} is outside the 1 to 10 emitters of npn13G2")
    if table["sign"]["follower_nx"] not in NX_RANGE:
        raise IlisizeError(f"{where}: sign.follower_nx is outside the 1 to 10 emitters of npn13G2")
    if not 1 <= table["dac"]["bits"] <= 10:
        raise IlisizeError(f"{where}: dac.bits = {table['dac']['bits']} is outside 1 to 10")
    segment = table["dac"]["segment_units"]
    if segment & (segment - 1) or segment >= 2 ** table["dac"]["bits"]:
        raise IlisizeError(f"{where}: dac.segment_units = {segment} is not a power of 2 under the full-scale code")
    return table


def text(table, header):
    """The sizes as TOML under the comment lines of header, in the form that load reads back."""
    def number(value):
        if isinstance(value, int):
            return str(value)
        written = f"{value:.6g}"
        return written if "." in written else f"{written}.0"

    lines = [*header, ""]
    for section, values in table.items():
        nested = {key: value for key, value in values.items() if isinstance(value, dict)}
        lines.append(f"[{section}]")
        lines += [f"{key} = {number(value)}" for key, value in values.items() if key not in nested]
        for key, nested_table in nested.items():
            lines += ["", f"[{section}.{key}]"]
            lines += [f"{name} = {number(value)}" for name, value in nested_table.items()]
        lines.append("")
    return "\n".join(lines)
