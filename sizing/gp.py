import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize

FEASIBILITY_TOLERANCE = 1e-7


class GPError(RuntimeError):
    pass


class Infeasible(GPError):
    def __init__(self, message, violated):
        super().__init__(message)
        self.violated = violated


class Posynomial:
    """Sum of c * prod(x_i ** a_i) with c > 0. One term is a monomial."""

    def __init__(self, terms):
        merged = {}
        for c, exponents in terms:
            if not c > 0 or not math.isfinite(c):
                raise ValueError(f"posynomial coefficient must be positive and finite, got {c}")
            key = tuple(sorted((v, float(a)) for v, a in exponents.items() if a != 0))
            merged[key] = merged.get(key, 0.0) + float(c)
        self.terms = [(c, dict(key)) for key, c in merged.items()]

    @classmethod
    def constant(cls, value):
        return cls([(float(value), {})])

    @property
    def is_monomial(self):
        return len(self.terms) == 1

    @property
    def variables(self):
        return sorted({v for _, e in self.terms for v in e})

    def __add__(self, other):
        other = as_posynomial(other)
        return Posynomial(self.terms + other.terms)

    __radd__ = __add__

    def __mul__(self, other):
        other = as_posynomial(other)
        terms = []
        for c1, e1 in self.terms:
            for c2, e2 in other.terms:
                exponents = dict(e1)
                for v, a in e2.items():
                    exponents[v] = exponents.get(v, 0.0) + a
                terms.append((c1 * c2, exponents))
        return Posynomial(terms)

    __rmul__ = __mul__

    def __truediv__(self, other):
        other = as_posynomial(other)
        if not other.is_monomial:
            raise ValueError("a posynomial can only be divided by a monomial")
        return self * other ** -1

    def __rtruediv__(self, other):
        return as_posynomial(other) / self

    def __pow__(self, power):
        if self.is_monomial:
            c, e = self.terms[0]
            return Posynomial([(c ** power, {v: a * power for v, a in e.items()})])
        if int(power) != power or power < 1:
            raise ValueError("a posynomial takes only positive integer powers")
        result = self
        for _ in range(int(power) - 1):
            result = result * self
        return result

    def __call__(self, values):
        total = 0.0
        for c, e in self.terms:
            term = c
            for v, a in e.items():
                term *= values[v] ** a
            total += term
        return total

    def __repr__(self):
        parts = []
        for c, e in self.terms:
            factors = "".join(f"*{v}^{a:g}" for v, a in e.items())
            parts.append(f"{c:.4g}{factors}")
        return " + ".join(parts)


def as_posynomial(value):
    if isinstance(value, Posynomial):
        return value
    return Posynomial.constant(value)


def variable(name):
    return Posynomial([(1.0, {name: 1.0})])


def monomial(coefficient, **exponents):
    return Posynomial([(coefficient, exponents)])


@dataclass
class Constraint:
    name: str
    function: Posynomial
    kind: str

    def value(self, values):
        return self.function(values)


def less_equal(name, lhs, rhs):
    rhs = as_posynomial(rhs)
    if not rhs.is_monomial:
        raise ValueError(f"{name}: the right-hand side of <= must be a monomial")
    return Constraint(name, as_posynomial(lhs) / rhs, "<=")


def greater_equal(name, lhs, rhs):
    return less_equal(name, rhs, lhs)


def equal(name, lhs, rhs):
    lhs = as_posynomial(lhs)
    rhs = as_posynomial(rhs)
    if not (lhs.is_monomial and rhs.is_monomial):
        raise ValueError(f"{name}: an equality must hold between monomials")
    return Constraint(name, lhs / rhs, "==")


@dataclass
class Solution:
    values: dict
    objective: float
    constraints: list

    def margins(self):
        """Ratio by which each constraint is met: 1/f - 1 for f <= 1, f - 1 for equalities."""
        rows = []
        for c in self.constraints:
            f = c.value(self.values)
            margin = 1.0 / f - 1.0 if c.kind == "<=" else f - 1.0
            rows.append((c.name, c.kind, f, margin))
        return rows


class _Convex:
    def __init__(self, posynomial, index):
        self.coefficients = np.log([c for c, _ in posynomial.terms])
        self.matrix = np.zeros((len(posynomial.terms), len(index)))
        for k, (_, e) in enumerate(posynomial.terms):
            for v, a in e.items():
                self.matrix[k, index[v]] = a

    def value(self, y):
        s = self.matrix @ y + self.coefficients
        top = s.max()
        return top + math.log(np.exp(s - top).sum())

    def gradient(self, y):
        s = self.matrix @ y + self.coefficients
        w = np.exp(s - s.max())
        return (w / w.sum()) @ self.matrix


class Problem:
    def __init__(self, objective, constraints, bounds=None):
        self.objective = as_posynomial(objective)
        self.constraints = list(constraints)
        names = set(self.objective.variables)
        for c in self.constraints:
            names.update(c.function.variables)
        self.names = sorted(names)
        self.index = {v: i for i, v in enumerate(self.names)}
        self.bounds = bounds or {}

    def _log_bounds(self):
        result = []
        for v in self.names:
            low, high = self.bounds.get(v, (1e-30, 1e30))
            result.append((math.log(low), math.log(high)))
        return result

    def solve(self, guess=None, max_iterations=500, diagnose=True):
        n = len(self.names)
        objective = _Convex(self.objective, self.index)
        inequalities = [(c, _Convex(c.function, self.index))
                        for c in self.constraints if c.kind == "<="]
        equalities = [(c, _Convex(c.function, self.index))
                      for c in self.constraints if c.kind == "=="]
        bounds = self._log_bounds()
        y0 = np.zeros(n)
        for v, (low, high) in zip(self.names, bounds):
            start = math.log(guess[v]) if guess and v in guess else 0.5 * (max(low, -10) + min(high, 10))
            y0[self.index[v]] = min(max(start, low), high)

        # equalities are affine in log form, so an inconsistent set shows up in least squares
        if equalities:
            matrix = np.array([e.matrix[0] for _, e in equalities])
            offset = np.array([e.coefficients[0] for _, e in equalities])
            solution, *_ = np.linalg.lstsq(matrix, -offset, rcond=None)
            residual = np.abs(matrix @ solution + offset)
            if residual.max() > 1e-6:
                bad = [c.name for (c, _), r in zip(equalities, residual) if r > 1e-6]
                raise Infeasible("equality constraints are inconsistent: " + ", ".join(bad), bad)
            y0 = y0 + np.linalg.lstsq(matrix, -(matrix @ y0 + offset), rcond=None)[0]
            y0 = np.clip(y0, [b[0] for b in bounds], [b[1] for b in bounds])

        eq_constraints = [dict(type="eq", fun=(lambda y, e=e: e.value(y)),
                               jac=(lambda y, e=e: e.gradient(y))) for _, e in equalities]

        # phase one: smallest common slack, then one slack a constraint to name the violated ones
        if inequalities:
            y0, worst = self._phase_one(y0, inequalities, equalities, bounds, max_iterations, False)
            eq_error = max([abs(e.value(y0)) for _, e in equalities], default=0.0)
            if (worst > FEASIBILITY_TOLERANCE or eq_error > 1e-6) and not diagnose:
                raise Infeasible(f"no feasible point (worst constraint {100 * math.expm1(worst):.3g} % over)", [])
            if worst > FEASIBILITY_TOLERANCE or eq_error > 1e-6:
                y1, _ = self._phase_one(y0, inequalities, equalities, bounds, max_iterations, True)
                violated = [(c.name, math.exp(e.value(y1)))
                            for c, e in inequalities if e.value(y1) > FEASIBILITY_TOLERANCE]
                text = ", ".join(f"{name} ({100 * (f - 1):.3g} % over)" for name, f in violated)
                if not self.phase_one.success:
                    raise GPError(f"phase one stopped ({self.phase_one.message}) with {text}")
                raise Infeasible(f"no feasible point: {text}", violated)

        constraints = [dict(type="ineq", fun=(lambda y, e=e: -e.value(y)),
                            jac=(lambda y, e=e: -e.gradient(y))) for _, e in inequalities]
        constraints += eq_constraints
        result = minimize(objective.value, y0, jac=objective.gradient, method="SLSQP",
                          constraints=constraints, bounds=bounds,
                          options=dict(maxiter=max_iterations, ftol=1e-14))
        y = result.x
        worst = max([e.value(y) for _, e in inequalities], default=-1.0)
        eq_error = max([abs(e.value(y)) for _, e in equalities], default=0.0)
        if worst > 1e-6 or eq_error > 1e-6:
            raise GPError(f"solver ended off the feasible set ({result.message})")
        if not result.success and result.status not in (8, 9):
            raise GPError(f"solver did not converge: {result.message}")
        values = {v: math.exp(y[self.index[v]]) for v in self.names}
        return Solution(values, self.objective(values), self.constraints)

    def _phase_one(self, y0, inequalities, equalities, bounds, max_iterations, each):
        n = len(y0)
        m = len(inequalities) if each else 1
        s0 = np.full(m, max(max(e.value(y0) for _, e in inequalities), 0.0) + 1.0)
        z0 = np.concatenate([y0, s0])
        unit = np.eye(m)
        rows = []
        for i, (_, e) in enumerate(inequalities):
            k = i if each else 0
            rows.append(dict(type="ineq",
                             fun=(lambda z, k=k, e=e: z[n + k] - e.value(z[:n])),
                             jac=(lambda z, k=k, e=e: np.concatenate([-e.gradient(z[:n]), unit[k]]))))
        rows += [dict(type="eq", fun=(lambda z, e=e: e.value(z[:n])),
                      jac=(lambda z, e=e: np.concatenate([e.gradient(z[:n]), np.zeros(m)])))
                 for _, e in equalities]
        weights = np.concatenate([np.zeros(n), np.ones(m)])
        slack_bounds = [(0.0, None)] * m if each else [(None, None)]
        result = minimize(lambda z: weights @ z, z0, jac=lambda z: weights, method="SLSQP",
                          constraints=rows, bounds=bounds + slack_bounds,
                          options=dict(maxiter=max_iterations, ftol=1e-12))
        self.phase_one = result
        y = result.x[:n]
        return y, max(e.value(y) for _, e in inequalities)
