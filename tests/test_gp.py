import math

import pytest

from sizing.gp import Infeasible, Problem, equal, greater_equal, less_equal, monomial, variable


def test_sum_with_unit_product():
    x, y = variable("x"), variable("y")
    problem = Problem(x + y, [greater_equal("product", x * y, 1.0)])
    solution = problem.solve()
    assert solution.values["x"] == pytest.approx(1.0, rel=1e-6)
    assert solution.values["y"] == pytest.approx(1.0, rel=1e-6)
    assert solution.objective == pytest.approx(2.0, rel=1e-8)


def test_unequal_weights():
    # minimise 4x + y with xy >= 9: x = 1.5, y = 6, cost 12
    x, y = variable("x"), variable("y")
    problem = Problem(4 * x + y, [greater_equal("product", x * y, 9.0)])
    solution = problem.solve()
    assert solution.values["x"] == pytest.approx(1.5, rel=1e-6)
    assert solution.values["y"] == pytest.approx(6.0, rel=1e-6)
    assert solution.objective == pytest.approx(12.0, rel=1e-8)


def test_box_of_largest_volume():
    # a closed box with surface area 24 holds the most as a cube of side 2
    h, w, d = variable("h"), variable("w"), variable("d")
    problem = Problem((h * w * d) ** -1,
                      [less_equal("area", 2 * (h * w + h * d + w * d), 24.0)])
    solution = problem.solve()
    for name in "hwd":
        assert solution.values[name] == pytest.approx(2.0, rel=1e-6)
    assert 1 / solution.objective == pytest.approx(8.0, rel=1e-7)


def test_box_with_floor_limit():
    # open box: floor w*d <= 1 and wall area 2h(w + d) <= 8, so w = d = 1, h = 2
    h, w, d = variable("h"), variable("w"), variable("d")
    problem = Problem((h * w * d) ** -1, [
        less_equal("walls", 2 * h * (w + d), 8.0),
        less_equal("floor", w * d, 1.0),
    ])
    solution = problem.solve()
    assert solution.values["w"] == pytest.approx(1.0, rel=1e-5)
    assert solution.values["d"] == pytest.approx(1.0, rel=1e-5)
    assert solution.values["h"] == pytest.approx(2.0, rel=1e-5)


def test_monomial_equality():
    # x = 2y and x + y minimum with xy >= 8: y = 2, x = 4
    x, y = variable("x"), variable("y")
    problem = Problem(x + y, [greater_equal("product", x * y, 8.0), equal("ratio", x, 2 * y)])
    solution = problem.solve()
    assert solution.values["x"] == pytest.approx(4.0, rel=1e-6)
    assert solution.values["y"] == pytest.approx(2.0, rel=1e-6)


def test_margins_report_binding_and_slack():
    x, y = variable("x"), variable("y")
    problem = Problem(x + y, [greater_equal("product", x * y, 1.0), less_equal("cap", x, 10.0)])
    margins = {name: margin for name, _, _, margin in problem.solve().margins()}
    assert margins["product"] == pytest.approx(0.0, abs=1e-6)
    assert margins["cap"] == pytest.approx(9.0, rel=1e-5)


def test_infeasible_raises_and_names_constraint():
    x = variable("x")
    problem = Problem(x, [greater_equal("floor", x, 2.0), less_equal("ceiling", x, 1.0)])
    with pytest.raises(Infeasible) as error:
        problem.solve()
    assert "floor" in str(error.value) or "ceiling" in str(error.value)


def test_inconsistent_equalities_raise():
    x, y = variable("x"), variable("y")
    problem = Problem(x + y, [equal("one", x, 1.0), equal("two", x, 2.0)])
    with pytest.raises(Infeasible):
        problem.solve()


def test_posynomial_rules():
    x, y = variable("x"), variable("y")
    with pytest.raises(ValueError):
        less_equal("bad", x, x + y)
    with pytest.raises(ValueError):
        equal("bad", x + y, x)
    with pytest.raises(ValueError):
        monomial(-1.0, x=1)
    p = (x + 2 * y) * monomial(3.0, x=-1)
    assert p({"x": 2.0, "y": 1.0}) == pytest.approx(6.0)
    assert math.isclose((x ** 0.5)({"x": 9.0}), 3.0)
