import re
from pathlib import Path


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
