import pytest

from icefall.post import PostError
from icefall.trim import TARGET_HZ, corner_conditions, header_at, successive_approximation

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


# SUCCESSIVE APPROXIMATION

def counted(cutoffs):
    """A cutoff function over the codes that counts its calls."""
    calls = []

    def cutoff_at(code):
        calls.append(code)
        return cutoffs[code]
    return cutoff_at, calls


def nearest_code(cutoffs, target=100.0):
    return min(range(len(cutoffs)), key=lambda code: abs(cutoffs[code] - target))


@pytest.mark.parametrize("start, step", [(73.0, 3.1), (80.0, 2.5), (79.3, 3.3), (60.0, 4.0), (95.5, 0.9)])
def test_search_finds_the_nearest_code_in_five_runs(start, step):
    cutoffs = [start + step * code for code in range(16)]
    cutoff_at, calls = counted(cutoffs)
    code, tried = successive_approximation(cutoff_at, target=100.0)
    assert code == nearest_code(cutoffs)
    assert len(calls) == len(set(calls)) <= 5
    assert tried[code] == cutoffs[code]


def test_search_picks_the_nearer_of_two_neighbours_in_both_orders():
    below_nearer = [90.0 + code for code in range(16)]
    below_nearer[10], below_nearer[11] = 99.6, 101.0
    above_nearer = [90.0 + code for code in range(16)]
    above_nearer[10], above_nearer[11] = 99.0, 100.4
    assert successive_approximation(counted(below_nearer)[0], target=100.0)[0] == 10
    assert successive_approximation(counted(above_nearer)[0], target=100.0)[0] == 11


def test_search_stays_in_range_at_both_ends():
    assert successive_approximation(counted([120.0 + code for code in range(16)])[0])[0] == 0
    assert successive_approximation(counted([50.0 + code for code in range(16)])[0])[0] == 15


def test_search_fails_where_the_cutoff_falls_with_the_code():
    with pytest.raises(PostError):
        successive_approximation(counted([130.0 - 2 * code for code in range(16)])[0])


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), 0.0, -5.0])
def test_search_fails_on_a_cutoff_that_is_no_frequency(bad):
    cutoffs = [80.0 + 2.5 * code for code in range(16)]
    cutoffs[8] = bad
    with pytest.raises(PostError):
        successive_approximation(counted(cutoffs)[0])


def test_search_aims_at_the_trim_target():
    # codes 4 and 5 lie 97.8 and 101.8 Hz, so 100 Hz would take code 5 and the target code 4
    cutoffs = [81.8 + 4.0 * code for code in range(16)]
    assert TARGET_HZ < 99.8
    assert successive_approximation(counted(cutoffs)[0])[0] == nearest_code(cutoffs, TARGET_HZ) == 4
    assert successive_approximation(counted(cutoffs)[0], target=100.0)[0] == 5
