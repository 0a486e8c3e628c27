"""Geometric-program solver"""
import math

import pytest

from clearhold.gp.expr import PosynomialDenominatorError, var
from clearhold.gp.solver import Infeasible, Problem


def test_reaches_closed_form_optimum_of_a_box():
    """Largest box volume h*w*d with wall area 2(hw + hd) <= Awall and floor
    area w*d <= Aflr, aspect ratios free, against its closed form."""
    h, w, d = var("h"), var("w"), var("d")
    a_wall, a_flr = 100.0, 10.0
    prob = Problem(["h", "w", "d"], (h * w * d) ** -1,
                   [("wall", 2 * (h * w + h * d) / a_wall), ("floor", w * d / a_flr)])
    x, vals, _ = prob.solve()
    # at the optimum both constraints are tight and w = d (symmetry):
    # w = d = sqrt(Aflr), h = Awall / (4 w)
    w_opt = math.sqrt(a_flr)
    h_opt = a_wall / (4 * w_opt)
    assert x["w"] == pytest.approx(w_opt, rel=1e-4)
    assert x["d"] == pytest.approx(w_opt, rel=1e-4)
    assert x["h"] == pytest.approx(h_opt, rel=1e-4)
    assert vals["wall"] == pytest.approx(1.0, abs=1e-5)


def test_reaches_optimum_of_sum_with_product_bound():
    """minimize x + 4y subject to 1/(x y) <= 1: x = 2, y = 1/2, value 4."""
    x, y = var("x"), var("y")
    sol, _, duals = Problem(["x", "y"], x + 4 * y, [("xy", (x * y) ** -1)]).solve()
    assert sol["x"] == pytest.approx(2.0, rel=1e-5)
    assert sol["y"] == pytest.approx(0.5, rel=1e-5)
    assert duals["xy"] > 0.5          # the only constraint is active


def test_phase_one_flags_infeasible_and_names_binding():
    """x >= 2 and x <= 1 cannot both hold; y's bound is slack and not named."""
    x, y = var("x"), var("y")
    prob = Problem(["x", "y"], x + y,
                   [("x at least 2", 2 * x ** -1), ("x at most 1", x),
                    ("y at least 0.1", 0.1 * y ** -1), ("y at most 10", y / 10)])
    with pytest.raises(Infeasible) as err:
        prob.solve()
    names = [n for n, _, _ in err.value.binding]
    assert "x at least 2" in names and "x at most 1" in names
    assert not any(n.startswith("y") for n in names)
    assert err.value.s_star == pytest.approx(math.log(2) / 2, rel=1e-3)


def test_posynomial_denominator_is_refused():
    x, y = var("x"), var("y")
    with pytest.raises(PosynomialDenominatorError):
        _ = x / (x + y)
    with pytest.raises(PosynomialDenominatorError):
        _ = (x + 1) / (y + x)
    with pytest.raises(PosynomialDenominatorError):
        _ = 1.0 / (x + y)
    # a monomial denominator is fine
    p = (x + y) / (x * y)
    assert p.value({"x": 2.0, "y": 4.0}) == pytest.approx(6.0 / 8.0)


def test_negative_coefficient_is_refused():
    with pytest.raises(ValueError):
        var("x") * -1.0
