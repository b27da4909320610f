import re
from pathlib import Path

from ilisize import table

STAND_IN_TABLE = Path(__file__).resolve().parent / "cases/stand_in_states.csv"


def assert_fails_with(done, cause):
    """A post script that fails prints nothing on stdout and one line on stderr that names the cause."""
    assert done.returncode != 0
    assert done.stdout == ""
    message = done.stderr.splitlines()
    assert len(message) == 1
    assert cause in message[0]
    assert not message[0].lower().startswith("error")


def bench_at_points(deck, points, folder):
    """A copy of a transient bench in folder at another number of points a carrier period, its includes made absolute."""
    deck = Path(deck).resolve()
    text = deck.read_text()
    committed = re.search(r"^\* (\d+) points per carrier period", text, re.M)
    assert committed, f"{deck} names no points per carrier period"
    changed = re.sub(rf"\b{committed[1]}\b(?=\)?$)", str(points), text, flags=re.M)
    lines = []
    for line in changed.splitlines():
        match = re.match(r"^(\s*\.include\s+)(\S+)$", line)
        if match and not Path(match[2]).is_absolute():
            line = f"{match[1]}{(deck.parent / match[2]).resolve()}"
        lines.append(line)
    copy = Path(folder) / deck.name
    copy.write_text("\n".join(lines) + "\n")
    return copy


def bench_with_table(deck, folder, points=None):
    """A copy of a bench in folder that reads the state table of STAND_IN_TABLE, whose codes the hand calculations of
    the stand-in benches work from, and runs at another number of points a carrier period when given."""
    deck = Path(deck).resolve()
    copy = table.bench_copies(Path(folder) / "table", table.read(STAND_IN_TABLE), [deck]) / deck.name
    return copy if points is None else bench_at_points(copy, points, folder)
