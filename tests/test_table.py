import math

import pytest

from ilisize import table
from ilisize.errors import IlisizeError


def test_rounded_codes_of_known_states():
    rows = {(row[1], row[2]): row[3:] for row in table.rounded(7)}
    assert rows[(0, 0)] == (0, 127, 0, 0)
    assert rows[(2, 0)] == (0, 90, 0, 90)
    assert rows[(4, 0)] == (0, 0, 0, 127)
    assert rows[(8, 0)] == (1, 127, 0, 0)
    assert rows[(12, 0)] == (0, 0, 1, 127)
    # 22.5 deg at 20 dB below the top: 0.1 * sin(22.5 deg) * 127 = 4.86, the least component of the plan
    assert rows[(1, 10)] == (0, round(0.1 * math.cos(math.radians(22.5)) * 127), 0, 5)


def test_state_order_and_count():
    rows = table.rounded(7)
    assert len(rows) == 256
    assert all(row[0] == 16 * row[2] + row[1] for row in rows)


def test_committed_table_is_the_rounded_one():
    assert table.read("cells/vector_modulator_states.csv") == table.rounded(7)


def test_control_form_matches_the_table(tmp_path):
    rows = table.rounded(7)
    text = table.control_text(rows).replace("\n+ ", " ")
    vectors = {line.split()[1]: [int(value) for value in line.split()[3:]] for line in text.splitlines() if line.startswith("compose")}
    assert vectors["state_code_q"] == [row[6] for row in rows]
    assert vectors["state_sign_i"] == [row[3] for row in rows]


@pytest.mark.parametrize("body, cause", [
    ("", "no header line"),
    ("state,phase_state\n", "no header line"),
    (",".join(table.COLUMNS) + "\n0,0,0,0,127\n", "not 7 whole numbers"),
    (",".join(table.COLUMNS) + "\n0,0,0,0,127,0,x\n", "not 7 whole numbers"),
    (",".join(table.COLUMNS) + "\n0,0,0,0,127,0,0\n", "has 1 states"),
])
def test_garbled_table_fails(tmp_path, body, cause):
    path = tmp_path / "states.csv"
    path.write_text(body)
    with pytest.raises(IlisizeError, match=cause):
        table.read(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(IlisizeError, match="can't be read"):
        table.read(tmp_path / "absent.csv")


def test_no_state_has_a_larger_code_than_code_zero_at_its_phase():
    # the states bench reads the supply figure at the states it runs, which always include code 0
    rows = {(row[1], row[2]): row for row in table.rounded(7)}
    for (phase_state, amplitude_code), row in rows.items():
        top = rows[(phase_state, 0)]
        assert row[4] <= top[4] and row[6] <= top[6]
