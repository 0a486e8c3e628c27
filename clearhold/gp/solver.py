"""Geometric-program solver, barrier method in log variables"""
import math
import numpy as np

from .expr import as_posynomial


class Infeasible(Exception):
    """Phase one proved the constraints cannot all hold."""

    def __init__(self, s_star, binding, point=None):
        self.s_star, self.binding, self.point = s_star, binding, point
        names = ", ".join(f"{n} (weight {w:.2f}, needs x{math.exp(v):.3g})"
                          for n, w, v in binding)
        super().__init__(f"infeasible: phase one ends at s* = {s_star:.4g} > 0; "
                         f"binding constraints: {names}")


class _LSE:
    """log sum_k exp(A_k . y + b_k) of one posynomial."""

    def __init__(self, p, index):
        p = as_posynomial(p)
        self.A = np.zeros((len(p.terms), len(index)))
        self.b = np.zeros(len(p.terms))
        for k, t in enumerate(p.terms):
            self.b[k] = math.log(t.c)
            for v, a in t.e.items():
                if v not in index:
                    raise KeyError(f"unknown variable {v!r}")
                self.A[k, index[v]] = a

    def val(self, y):
        z = self.A @ y + self.b
        m = z.max()
        return m + math.log(np.exp(z - m).sum())

    def all(self, y):
        z = self.A @ y + self.b
        m = z.max()
        w = np.exp(z - m)
        s = w.sum()
        p = w / s
        f = m + math.log(s)
        g = self.A.T @ p
        H = (self.A.T * p) @ self.A - np.outer(g, g)
        return f, g, H


class Problem:
    """minimize f0(x) subject to f_i(x) <= 1, f0 and f_i posynomials.

    With x = exp(y) each log f is a convex log-sum-exp of affine functions of y."""

    def __init__(self, variables, objective, constraints):
        """variables: names; objective: posynomial; constraints: [(name, posynomial)]
        meaning posynomial <= 1."""
        self.names = list(variables)
        self.index = {v: i for i, v in enumerate(self.names)}
        self.obj = _LSE(objective, self.index)
        self.cnames = [n for n, _ in constraints]
        self.cons = [_LSE(p, self.index) for _, p in constraints]

    # barrier: minimise t*f0(y) - sum log(-f_i(y) + s)
    def _barrier(self, y, t, with_s, max_newton=200):
        n = len(y)
        for _ in range(max_newton):
            if with_s:
                yy, s = y[:-1], y[-1]
                g = np.zeros(n)
                H = np.zeros((n, n))
                g[-1] = t
            else:
                yy, s = y, 0.0
                f0, g0, H0 = self.obj.all(yy)
                g, H = t * g0, t * H0
            for c in self.cons:
                f, gi, Hi = c.all(yy)
                r = s - f                      # > 0 inside
                if with_s:
                    gf = np.append(gi, -1.0)
                    Hf = np.zeros((n, n))
                    Hf[:-1, :-1] = Hi
                else:
                    gf, Hf = gi, Hi
                g += gf / r
                H += Hf / r + np.outer(gf, gf) / r ** 2
            H += 1e-10 * np.eye(n)
            dy = np.linalg.solve(H, -g)
            lam2 = -g @ dy
            if lam2 / 2 <= 1e-10:
                break
            phi0 = self._phi(y, t, with_s)
            step = 1.0
            for _ in range(60):
                yn = y + step * dy
                phin = self._phi(yn, t, with_s)
                if phin is not None and phin <= phi0 - 0.25 * step * lam2:
                    break
                step *= 0.5
            else:
                break
            y = yn
            if with_s and y[-1] < -0.05:
                break                          # strictly feasible with room: enough
        return y

    def _phi(self, y, t, with_s):
        yy, s = (y[:-1], y[-1]) if with_s else (y, 0.0)
        v = t * (s if with_s else self.obj.val(yy))
        for c in self.cons:
            r = s - c.val(yy)
            if r <= 0:
                return None
            v -= math.log(r)
        return v

    def phase_one(self, y0, max_outer=40):
        """Minimise s subject to log f_i(y) <= s. An optimum s* < 0 gives a
        strictly feasible start. s* > 0 proves infeasibility, and the dual
        weights of phase one name the binding constraints."""
        s0 = max(c.val(y0) for c in self.cons) + 1.0
        y = np.append(y0, s0)
        t = 1.0
        for _ in range(max_outer):
            y = self._barrier(y, t, True)
            if y[-1] < -0.05:
                return y[:-1]
            if len(self.cons) / t < 1e-7:
                break
            t *= 8.0
        s = y[-1]
        if s < 0:
            return y[:-1]
        yy = y[:-1]
        lam = np.array([1.0 / (t * (s - c.val(yy))) for c in self.cons])
        lam /= lam.sum()
        order = np.argsort(-lam)
        binding = [(self.cnames[i], float(lam[i]), float(self.cons[i].val(yy)))
                   for i in order if lam[i] > 0.05]
        point = {v: math.exp(yy[i]) for v, i in self.index.items()}
        raise Infeasible(float(s), binding, point)

    def solve(self, x0=None, eps=1e-7, max_outer=40):
        """Returns ({var: value}, {constraint: value of its posynomial},
        {constraint: dual weight})."""
        y = np.zeros(len(self.names))
        if x0:
            for v, val in x0.items():
                y[self.index[v]] = math.log(val)
        if max(c.val(y) for c in self.cons) >= 0:
            y = self.phase_one(y)
        t = 1.0
        for _ in range(max_outer):
            y = self._barrier(y, t, False)
            if len(self.cons) / t < eps:
                break
            t *= 10.0
        x = {v: math.exp(y[i]) for v, i in self.index.items()}
        vals = {n: math.exp(c.val(y)) for n, c in zip(self.cnames, self.cons)}
        duals = {n: 1.0 / (t * -c.val(y)) for n, c in zip(self.cnames, self.cons)}
        return x, vals, duals
