"""Monomials and posynomials over named positive variables"""
import math
import numbers


class PosynomialDenominatorError(TypeError):
    """A posynomial of more than one term was used as a denominator.

    The quotient would leave the class: the problem would not be convex in logs,
    and an infeasibility certificate would no longer hold."""


class Monomial:
    """c * prod(x_j ^ a_j), c > 0, real exponents."""

    __slots__ = ("c", "e")

    def __init__(self, c=1.0, e=None):
        if not c > 0 or not math.isfinite(c):
            raise ValueError(f"a monomial's coefficient must be positive and finite, not {c}")
        self.c = float(c)
        self.e = {k: float(v) for k, v in (e or {}).items() if v != 0}

    # value and printing
    def value(self, x):
        v = self.c
        for k, a in self.e.items():
            v *= x[k] ** a
        return v

    def __repr__(self):
        s = f"{self.c:.4g}"
        for k, a in sorted(self.e.items()):
            s += f"*{k}^{a:.3g}"
        return s

    # algebra
    def __mul__(self, o):
        if isinstance(o, numbers.Real):
            return Monomial(self.c * o, self.e)
        if isinstance(o, Monomial):
            e = dict(self.e)
            for k, a in o.e.items():
                e[k] = e.get(k, 0.0) + a
            return Monomial(self.c * o.c, e)
        if isinstance(o, Posynomial):
            return o * self
        return NotImplemented

    __rmul__ = __mul__

    def __pow__(self, p):
        if not isinstance(p, numbers.Real):
            return NotImplemented
        return Monomial(self.c ** p, {k: a * p for k, a in self.e.items()})

    def __truediv__(self, o):
        if isinstance(o, numbers.Real):
            return Monomial(self.c / o, self.e)
        if isinstance(o, Monomial):
            return self * o ** -1
        if isinstance(o, Posynomial):
            return Posynomial([self]) / o
        return NotImplemented

    def __rtruediv__(self, o):
        if isinstance(o, numbers.Real):
            return self ** -1 * o
        return NotImplemented

    def __add__(self, o):
        return Posynomial([self]) + o

    __radd__ = __add__


class Posynomial:
    """A sum of monomials."""

    __slots__ = ("terms",)

    def __init__(self, terms):
        self.terms = []
        for t in terms:
            if isinstance(t, Posynomial):
                self.terms += t.terms
            elif isinstance(t, Monomial):
                self.terms.append(t)
            elif isinstance(t, numbers.Real):
                self.terms.append(Monomial(t))
            else:
                raise TypeError(f"not a posynomial term: {t!r}")
        if not self.terms:
            raise ValueError("an empty posynomial")

    def value(self, x):
        return sum(t.value(x) for t in self.terms)

    def __repr__(self):
        return " + ".join(map(repr, self.terms))

    def __add__(self, o):
        if isinstance(o, (numbers.Real, Monomial, Posynomial)):
            if isinstance(o, numbers.Real) and not o > 0:
                raise ValueError("only positive constants can be added to a posynomial")
            return Posynomial([self, o])
        return NotImplemented

    __radd__ = __add__

    def __mul__(self, o):
        if isinstance(o, (numbers.Real, Monomial)):
            return Posynomial([t * o for t in self.terms])
        if isinstance(o, Posynomial):
            return Posynomial([a * b for a in self.terms for b in o.terms])
        return NotImplemented

    __rmul__ = __mul__

    def sole_term(self):
        """The monomial of a one-term posynomial; any other refuses to be a denominator."""
        if len(self.terms) == 1:
            return self.terms[0]
        raise PosynomialDenominatorError(
            f"cannot divide by a posynomial of {len(self.terms)} terms ({self!r}): "
            "only monomial denominators keep a geometric program convex")

    def __truediv__(self, o):
        if isinstance(o, (numbers.Real, Monomial)):
            return Posynomial([t / o for t in self.terms])
        if isinstance(o, Posynomial):
            return self / o.sole_term()
        return NotImplemented

    def __rtruediv__(self, o):
        return o / self.sole_term()

    def __pow__(self, p):
        if len(self.terms) == 1:
            return Posynomial([self.terms[0] ** p])
        if isinstance(p, int) and p >= 1:
            out = self
            for _ in range(p - 1):
                out = out * self
            return out
        raise PosynomialDenominatorError(
            "a posynomial of several terms admits only positive integer powers")


def var(name):
    """The monomial x_name."""
    return Monomial(1.0, {name: 1.0})


def as_posynomial(p):
    if isinstance(p, Posynomial):
        return p
    if isinstance(p, Monomial):
        return Posynomial([p])
    if isinstance(p, numbers.Real):
        return Posynomial([Monomial(p)])
    raise TypeError(f"not a posynomial: {p!r}")
