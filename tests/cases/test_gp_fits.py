"""Monomial fits and the OTA program"""
import math

import pytest

from clearhold.gp import devices as D, ota
from clearhold.gp.expr import Monomial


def test_fit_recovers_a_monomial():
    rows = [dict(w=w, l=l, i=i, gm=3e-2 * w ** 0.4 * l ** -0.6 * i ** 0.55)
            for w in (1, 3, 10, 30) for l in (0.15, 0.5, 2) for i in (1e-6, 1e-5, 1e-4)]
    f = D.fit(rows, "gm")
    assert f.exps == pytest.approx((0.4, -0.6, 0.55), abs=1e-9)
    assert f.c == pytest.approx(3e-2, rel=1e-9)
    assert f.worst < 1e-9


def test_ota_constraints_are_posynomials_in_the_variables():
    """With unit fits every OTA constraint builds (no posynomial denominator)."""
    unit = D.Fit("x", 1e-3, (0.5, -0.5, 0.5), 0, 0, 1)
    fits = {g: {c: {f: unit for f in D.FIGURES} for c in D.CORNERS} for g in ota.GROUPS}
    cons = ota.constraints(fits, {c: D.CORNERS[c]["vdd"] for c in D.CORNERS})
    names = set(ota.variables())
    for name, p in cons:
        for t in getattr(p, "terms", [p]):
            assert isinstance(t, Monomial)
            assert set(t.e) <= names, name
