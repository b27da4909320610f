import os
import tomllib
from pathlib import Path

from .errors import IlisizeError

KIT = "ihp-sg13g2"
LIMITS = Path("signoff/vector_modulator.limits.toml")


def root():
    value = os.environ.get("PDK_ROOT", "")
    if not value:
        raise IlisizeError("PDK_ROOT is not set; it names the folder that holds the ihp-sg13g2 kit")
    folder = Path(value) / KIT
    if not folder.is_dir():
        raise IlisizeError(f"PDK_ROOT={value} holds no {KIT} kit")
    return folder


def models():
    folder = root() / "libs.tech/ngspice/models"
    if not (folder / "cornerHBT.lib").is_file():
        raise IlisizeError(f"the kit's ngspice models are missing from {folder}")
    return folder


def spiceinit():
    path = root() / "libs.tech/ngspice/.spiceinit"
    if not path.is_file():
        raise IlisizeError(f"the kit's ngspice start-up file {path} is missing")
    return path


def corners(limits=LIMITS):
    try:
        table = tomllib.loads(Path(limits).read_text())
    except OSError as error:
        raise IlisizeError(f"limits file {limits} can't be read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise IlisizeError(f"limits file {limits} is not valid TOML: {error}") from None
    if table.get("kit") != KIT:
        raise IlisizeError(f"limits file {limits} is for kit {table.get('kit')!r}; this tool serves {KIT} only")
    found = {}
    for entry in table.get("corner", []):
        found[entry["name"]] = {"process": entry["process"], "hbt": entry.get("hbt", "typ"), "res": entry.get("res", "typ"),
                                "cap": entry.get("cap", "typ"), "vdd": entry["vdd"], "temp": entry["temp"]}
    if "tt" not in found:
        raise IlisizeError(f"limits file {limits} has no tt corner")
    return found


def header(corner, seed=None):
    """The model sections of a corner; a seed draws one mismatch sample, as the sign-off does."""
    # ngspice 45 reads the seed with atoi: it skips 0, negative seeds and 2**31 to 2**32 - 1 with only a warning and
    # runs them at seed 1, and wraps larger seeds onto smaller ones. Such a seed is refused rather than changed.
    if seed is not None and (not isinstance(seed, int) or isinstance(seed, bool) or not 1 <= seed <= 2**31 - 1):
        raise IlisizeError(f"seed {seed!r} is refused: ngspice takes only whole seeds from 1 to 2147483647")
    folder, end = models(), "_mismatch" if seed is not None else ""
    sections = {"MOSlv": f"mos_{corner['process']}{end}", "MOShv": f"mos_{corner['process']}{end}",
                "RES": f"res_{corner['res']}{end}", "CAP": f"cap_{corner['cap']}{end}", "HBT": f"hbt_{corner['hbt']}{end}"}
    lines = [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".option seed={1 if seed is None else seed}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"
