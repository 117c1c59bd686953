import io

import numpy as np
import pytest

from sizing.fit import Fit, monomial_fit, posynomial_fit, print_errors


def grid():
    j, l, v = np.meshgrid(np.geomspace(0.05, 5.0, 9), [0.5, 1.0, 2.0, 4.0], [0.3, 0.7, 1.5, 2.0])
    return np.column_stack([j.ravel(), l.ravel(), v.ravel()])


def test_monomial_exponents_recovered_exactly():
    x = grid()
    z = 3.7 * x[:, 0] ** -0.42 * x[:, 1] ** 0.9 * x[:, 2] ** -0.15
    fit = monomial_fit(x, z)
    assert fit.coefficients[0] == pytest.approx(3.7, rel=1e-10)
    assert fit.exponents[0] == pytest.approx([-0.42, 0.9, -0.15], abs=1e-10)
    assert fit.max_error < 1e-10


def test_monomial_sign_of_exponent_matters():
    x = grid()
    rising = monomial_fit(x, x[:, 0] ** 0.5)
    falling = monomial_fit(x, x[:, 0] ** -0.5)
    assert rising.exponents[0][0] == pytest.approx(0.5, abs=1e-10)
    assert falling.exponents[0][0] == pytest.approx(-0.5, abs=1e-10)


def test_posynomial_beats_monomial_on_two_regimes():
    x = grid()
    z = 0.02 * x[:, 0] ** -0.1 + 0.3 * x[:, 0] ** 0.6 * x[:, 1] ** -0.5
    mono = monomial_fit(x, z)
    posy = posynomial_fit(x, z, 2)
    assert posy.mean_error < 0.2 * mono.mean_error
    assert posy.max_error < 0.02


def test_printed_errors():
    x = grid()
    z = 2.0 * x[:, 0] ** 0.3 * (1 + 0.1 * np.sin(7 * x[:, 0]))
    fit = monomial_fit(x, z)
    out = io.StringIO()
    print_errors({"case/region/q": fit}, out)
    text = out.getvalue()
    assert "case/region/q" in text
    assert f"{100 * fit.max_error:7.2f}%" in text
    assert f"{100 * fit.mean_error:7.2f}%" in text
    assert 0.01 < fit.max_error < 0.2


def test_bad_data_rejected():
    x = grid()
    z = np.ones(len(x))
    z[3] = 0.0
    with pytest.raises(ValueError):
        monomial_fit(x, z)


def test_round_trip():
    fit = Fit([2.0], [[0.5, -1.0, 0.0]], max_error=0.01, mean_error=0.005, points=10)
    again = Fit.from_dict(fit.to_dict())
    assert again(j=4.0, l=2.0, vds=1.0) == pytest.approx(2.0)
