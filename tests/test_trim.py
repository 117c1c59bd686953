import pytest

from tester.trim import BITS, TrimError, parse, pin_levels, search

LSB = 0.38e-3


def linear(offset, lsb=LSB):
    return lambda code: offset + (code - 31.5) * lsb


def nearest(read):
    return min(range(1 << BITS), key=lambda code: abs(read(code)))


@pytest.mark.parametrize("offset", [-11.3e-3, -3.1e-3, -0.18e-3, 0.0, 0.05e-3, 2.9e-3, 11.3e-3])
def test_search_lands_on_the_code_nearest_zero(offset):
    read = linear(offset)
    code, readings = search(read)
    assert len(readings) == BITS
    assert code == nearest(read)
    assert abs(read(code)) <= LSB / 2 + 1e-12


def test_search_keeps_the_nearer_of_two_bracketing_codes():
    below_nearer = {32: -0.1e-3, 16: -9e-3, 48: 5e-3, 40: 2e-3, 36: 1e-3, 34: 0.5e-3, 33: 0.3e-3}
    code, _ = search(below_nearer.__getitem__)
    assert code == 32

    above_nearer = {**below_nearer, 32: -0.3e-3, 33: 0.1e-3}
    code, _ = search(above_nearer.__getitem__)
    assert code == 33


def test_search_assumes_a_rising_trim():
    code, _ = search(lambda code: 2e-3 - (code - 31.5) * LSB)
    assert code in (0, 1)


def test_search_at_the_rail_ends_within_one_step():
    read = linear(11.8e-3)
    code, _ = search(read)
    assert code == 1 and abs(read(code)) <= LSB


def test_pin_levels_are_msb_first():
    assert pin_levels(0b100101, 3.3) == [3.3, 0, 0, 3.3, 0, 3.3]


LIVE = "No. of Data Rows : 1616\nreading 1.234e-04 1.50012 0.83 0.00083\n"


def test_parse_reads_the_offset():
    assert parse(LIVE) == pytest.approx(1.234e-4)


@pytest.mark.parametrize("log", [
    "",
    "reading\n",
    "reading 1.2e-4 1.5 0.83\n",
    "reading abc 1.5 0.83 0.00083\n",
    LIVE + LIVE,
    "Error: measure vos avg(TRIG) : bad syntax\n" + LIVE,
    "doAnalyses: TRAN:  Timestep too small\n" + LIVE,
    "reading 1.2e-4 2.9 0.83 0.00083\n",
    "reading 1.2e-4 1.5 0.002 0.00083\n",
    "reading 1.2e-4 1.5 0.83 0.000375\n",
])
def test_parse_refuses_bad_or_dead_logs(log):
    with pytest.raises(TrimError):
        parse(log)
