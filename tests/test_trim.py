import pytest

from icefall.post import PostError
from icefall.trim import corner_conditions, header_at

HEADER = """* fast_hot
.lib models.lib mos_ff
.temp 70
.param vdd=1.32
"""


def test_corner_conditions_read_the_header():
    assert corner_conditions(HEADER) == (70.0, 1.32)


def test_header_at_moves_temperature_and_supply_only():
    moved = header_at(HEADER, 27, 1.2)
    assert corner_conditions(moved) == (27.0, 1.2)
    assert ".lib models.lib mos_ff" in moved
    assert corner_conditions(header_at(HEADER, 70, 1.2)) == (70.0, 1.2)


@pytest.mark.parametrize("header", [
    ".param vdd=1.32\n",
    ".temp 70\n",
    ".temp hot\n.param vdd=1.32\n",
    ".temp 70\n.param vdd=high\n",
])
def test_missing_or_garbled_conditions_fail(header):
    with pytest.raises(PostError):
        corner_conditions(header)
