import math
from pathlib import Path


class DataError(Exception):
    pass


def lines_of(path, columns):
    """The lines of a data file, whose first line must be the header of the columns."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DataError(f"data file {path} can't be read: {error.strerror}") from None
    if not lines:
        raise DataError(f"data file {path} is empty")
    if tuple(lines[0].split()) != columns:
        raise DataError(f"data file {path} does not start with the header {' '.join(columns)}")
    return lines


def finite_numbers(line, count):
    """The numbers of a line, or None unless it holds exactly count finite ones."""
    try:
        values = [float(field) for field in line.split()]
    except ValueError:
        return None
    return values if len(values) == count and all(map(math.isfinite, values)) else None
