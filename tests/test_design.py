import pytest

from sizing.design import (ZERO_OVER_UNITY, CurrentSumError, check_current_sums, current_nodes, load_share_search,
                           miller_resistance)
from sizing.gp import Infeasible, Problem, equal, greater_equal, less_equal, monomial, variable

# common-source stage: PMOS driver with gm = c sqrt(I W), NMOS sink mirrored 15:1 from a bias
# branch that the supply also carries, resistive load drawing a fixed I_L at the output's rest point
C = 10.0
GM_MIN = 5000.0
W_MAX = 100.0
I_LOAD = 150.0
I_SINK_MIN = 100.0
MIRROR = 15.0

# closed form: the driver needs I = GM_MIN^2 / (C^2 W_MAX), and the sink carries the rest
I_DRIVER = GM_MIN ** 2 / (C ** 2 * W_MAX)
I_SINK = I_DRIVER - I_LOAD
SUPPLY = I_DRIVER + I_SINK / MIRROR


def stage(i_driver, i_sink, width):
    gm = monomial(C) * (i_driver * width) ** 0.5
    return [
        greater_equal("gm", gm, GM_MIN),
        less_equal("width", width, W_MAX),
        greater_equal("sink floor", i_sink, I_SINK_MIN),
    ]


def solve_with_share(share):
    i_driver, i_sink, width = variable("i_driver"), variable("i_sink"), variable("w")
    constraints = stage(i_driver, i_sink, width) + [
        equal("load share", I_LOAD, share * i_driver),
        equal("sink share", i_sink, (1 - share) * i_driver),
    ]
    try:
        solution = Problem(i_driver + i_sink / MIRROR, constraints).solve()
    except Infeasible:
        return None
    return solution.objective, solution


def sums(values):
    return {"VOUT": ([values["i_driver"]], [values["i_sink"], I_LOAD])}


def test_grid_form_finds_closed_form():
    share, solution, count = load_share_search(solve_with_share, shares=[0.02, 0.05, 0.1, 0.2, 0.4],
                                               rounds=16)
    values = solution.values
    assert share == pytest.approx(I_LOAD / I_DRIVER, rel=1e-3)
    assert values["i_driver"] == pytest.approx(I_DRIVER, rel=1e-3)
    assert values["i_sink"] == pytest.approx(I_SINK, rel=1e-3)
    assert solution.objective == pytest.approx(SUPPLY, rel=1e-3)
    check_current_sums(sums(values))


def test_slack_form_gets_it_wrong():
    i_driver, i_sink, width = variable("i_driver"), variable("i_sink"), variable("w")
    constraints = stage(i_driver, i_sink, width) + [less_equal("slack sum", i_sink + I_LOAD, i_driver)]
    solution = Problem(i_driver + i_sink / MIRROR, constraints).solve()
    values = solution.values
    # the sink drops to its floor, so the real driver would run at 250 uA, not 2500
    assert values["i_sink"] == pytest.approx(I_SINK_MIN, rel=1e-4)
    assert values["i_driver"] == pytest.approx(I_DRIVER, rel=1e-4)
    assert solution.objective < SUPPLY * 0.95
    with pytest.raises(CurrentSumError):
        check_current_sums(sums(values))


def test_current_sum_check_limits():
    check_current_sums({"n": ([100.0], [99.2])})
    with pytest.raises(CurrentSumError):
        check_current_sums({"n": ([100.0], [98.9])})
    with pytest.raises(CurrentSumError):
        check_current_sums({"n": ([98.9], [100.0])})
    with pytest.raises(CurrentSumError):
        check_current_sums({"n": ([0.0], [0.0])})


class _Corner:
    def __init__(self, current):
        self.current = current


def test_doctored_design_solution_fails():
    corners = {"tt": _Corner(1.0), "ss_cold": _Corner(0.8), "ff_hot": _Corner(1.3)}
    values = dict(i_pair=80.0, i_cas=40.0, i_unit=0.25, i_osink=300.0, i_driver=450.0)
    values["i_sink"] = values["i_pair"] + values["i_cas"] + 31.5 * values["i_unit"]
    check_current_sums(current_nodes(values, corners))

    doctored = dict(values, i_sink=values["i_sink"] * 1.015)
    with pytest.raises(CurrentSumError, match="FA"):
        check_current_sums(current_nodes(doctored, corners))

    doctored = dict(values, i_driver=440.0)
    with pytest.raises(CurrentSumError, match="VOUT driver"):
        check_current_sums(current_nodes(doctored, corners))


def test_miller_zero_at_its_multiple_of_f_u():
    predicted = {
        "tt": dict(gm1_us=1200.0, gm2_us=5800.0, rz_for_zero_on_p2_ohm=350.0),
        "ff_hot": dict(gm1_us=1300.0, gm2_us=6100.0, rz_for_zero_on_p2_ohm=360.0),
    }
    rppd = {"tt": 1.0, "ff_hot": 0.9}
    rz = miller_resistance(predicted, rppd)
    hot = 1e6 / 6100.0 + 1e6 / (ZERO_OVER_UNITY * 1300.0)
    assert rz == pytest.approx(hot / 0.9)
    # the zero's distance from 1/gm2 against 1/(k gm1): exactly k f_u at ff_hot, lower at tt
    assert (rz * 0.9 - 1e6 / 6100.0) * ZERO_OVER_UNITY * 1300.0 == pytest.approx(1e6)
    assert (rz - 1e6 / 5800.0) * ZERO_OVER_UNITY * 1200.0 > 1e6


def test_miller_zero_above_p2_fails():
    predicted = {"tt": dict(gm1_us=1200.0, gm2_us=5800.0, rz_for_zero_on_p2_ohm=900.0)}
    with pytest.raises(SystemExit, match="above p2 at tt"):
        miller_resistance(predicted, {"tt": 1.0})
