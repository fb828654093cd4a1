"""Symbolic solution of the two combiners of "A 30-GHz CMOS SOI Outphasing Power Amplifier With Current Mode Combining for High Backoff Efficiency and Constant Envelope Operation", Sections II and III."""

from functools import lru_cache

import numpy as np
import sympy as sp

THETA = sp.Symbol("theta", real=True)
V = sp.Symbol("V", positive=True)
R_L = sp.Symbol("R_L", positive=True)
X_C = sp.Symbol("X_C", positive=True)
Z_0 = sp.Symbol("Z_0", positive=True)
R_LP = sp.Symbol("R'_L", positive=True)  # Z0^2 / RL
GAMMA = sp.Symbol("gamma", nonnegative=True)
ALPHA = sp.Symbol("alpha", nonnegative=True)

SYMBOLS = (THETA, V, R_L, X_C, Z_0, R_LP, GAMMA, ALPHA)


def _rectangular(expression):
    expression = sp.expand_complex(sp.expand(expression))
    return sp.trigsimp(sp.re(expression)) + sp.I * sp.trigsimp(sp.im(expression))


def _class_b(v, admittance):
    conductance, susceptance = sp.re(admittance), sp.im(admittance)
    p_rf = v ** 2 / 2 * conductance
    p_dc = 2 / sp.pi * v ** 2 * sp.sqrt(conductance ** 2 + susceptance ** 2)
    return p_rf, p_dc


# CURRENT MODE

@lru_cache(maxsize=None)
def current_mode():
    """Eqs. 8 to 12 solved from the node equations of eq. 7 and the load's KCL."""
    v_out, i_lead, i_lag = sp.symbols("V_out I_1 I_2")
    v_lead = V * sp.exp(sp.I * THETA)
    v_lag = V * sp.exp(-sp.I * THETA)
    equations = [
        sp.Eq(v_out - v_lead, -sp.I * X_C * i_lead),
        sp.Eq(v_out - v_lag, sp.I * X_C * i_lag),
        sp.Eq(i_lead + i_lag, v_out / R_L),
    ]
    solution = sp.solve(equations, [v_out, i_lead, i_lag], dict=True)[0]

    y_lead = _rectangular(solution[i_lead] / v_lead)
    y_lag = _rectangular(solution[i_lag] / v_lag)
    p_rf, p_dc = _class_b(V, y_lead)
    return {
        "v_out": _rectangular(solution[v_out]),
        "i_lead": _rectangular(solution[i_lead]),
        "i_lag": _rectangular(solution[i_lag]),
        "y_lead": y_lead,
        "y_lag": y_lag,
        "p_rf": p_rf,
        "p_dc": p_dc,
        "eta": p_rf / p_dc,
    }


# VOLTAGE MODE

@lru_cache(maxsize=None)
def voltage_mode(tracking=False):
    """Eqs. 1 to 6 from two quarter-wave lines into RL, each branch shunted by -/+ j B_C and j omega C_out.

    With tracking=False the shunts are the fixed B_C = gamma / R'L and omega C_out = alpha / R'L.
    With tracking=True they scale with B0(theta), as eqs. 5 and 6 are printed.
    """
    v_lead = V * sp.exp(sp.I * THETA)
    v_lag = V * sp.exp(-sp.I * THETA)
    i_lead, i_lag, out_lead, out_lag, v_load = sp.symbols("I_1 I_2 I_o1 I_o2 V_L")

    # quarter-wave line, ABCD = [[0, j Z0], [j / Z0, 0]]
    equations = [
        sp.Eq(v_lead, sp.I * Z_0 * out_lead),
        sp.Eq(i_lead, sp.I * v_load / Z_0),
        sp.Eq(v_lag, sp.I * Z_0 * out_lag),
        sp.Eq(i_lag, sp.I * v_load / Z_0),
        sp.Eq(v_load, R_L * (out_lead + out_lag)),
    ]
    solution = sp.solve(equations, [i_lead, i_lag, out_lead, out_lag, v_load], dict=True)[0]
    y_lead = _rectangular((solution[i_lead] / v_lead).subs(R_L, Z_0 ** 2 / R_LP))
    y_lag = _rectangular((solution[i_lag] / v_lag).subs(R_L, Z_0 ** 2 / R_LP))
    g0, b0 = sp.re(y_lead), -sp.im(y_lead)

    # The leading branch sees -j B0, so its compensation is capacitive.
    unit = b0 if tracking else 1 / R_LP
    b_c, b_out = GAMMA * unit, ALPHA * unit
    y_lead = y_lead + sp.I * (b_c + b_out)
    y_lag = y_lag + sp.I * (-b_c + b_out)

    p_rf_lead, p_dc_lead = _class_b(V, y_lead)
    p_rf_lag, p_dc_lag = _class_b(V, y_lag)
    return {
        "g0": g0,
        "b0": b0,
        "y_lead": y_lead,
        "y_lag": y_lag,
        "p_rf": p_rf_lead,
        "p_dc": p_dc_lead,
        "eta": (p_rf_lead + p_rf_lag) / (p_dc_lead + p_dc_lag),
    }


# EQUATIONS AS PRINTED

@lru_cache(maxsize=None)
def printed():
    """The paper's equations as printed, in the same symbols. Eq. 10 keeps its Xc^2 / RL."""
    g0 = 2 * sp.cos(THETA) ** 2 / R_LP
    b0 = sp.sin(2 * THETA) / R_LP
    s = sp.sin(THETA)
    return {
        "1": g0 - sp.I * b0,
        "2a": V ** 2 / 2 * g0,
        "2b": 2 / sp.pi * V ** 2 * sp.sqrt(g0 ** 2 + b0 ** 2),
        "3": sp.pi / 4 * g0 / sp.sqrt(g0 ** 2 + b0 ** 2),
        "5": sp.pi / 4 * g0 / sp.sqrt(g0 ** 2 + b0 ** 2 * (1 - GAMMA) ** 2),
        "6": sp.pi / 2 / (sp.sqrt(1 + b0 ** 2 / g0 ** 2 * (1 - GAMMA - ALPHA) ** 2)
                          + sp.sqrt(1 + b0 ** 2 / g0 ** 2 * (1 - GAMMA + ALPHA) ** 2)),
        "8": 2 * V * R_L / X_C * s,
        "9": V * s / X_C - sp.I * V * (sp.cos(THETA) / X_C - 2 * R_L * s / X_C ** 2),
        "10": 2 * s ** 2 * X_C ** 2 / R_L - sp.I * (1 / X_C - sp.sin(2 * THETA) * X_C ** 2 / R_L),
        "11a": V ** 2 * s ** 2 * R_L / X_C ** 2,
        "11b": 2 / sp.pi * V ** 2 * R_L / X_C ** 2 * sp.sqrt((2 * s ** 2) ** 2 + (X_C / R_L - sp.sin(2 * THETA)) ** 2),
        "12": sp.pi / 2 * s ** 2 / sp.sqrt(4 * s ** 4 + (sp.sin(2 * THETA) - X_C / R_L) ** 2),
    }


def counterparts():
    """Each printed equation with its derived counterpart: (number, printed, derived, with gamma and alpha)."""
    current, fixed, tracking = current_mode(), voltage_mode(False), voltage_mode(True)
    eq = printed()
    zero = {GAMMA: 0, ALPHA: 0}
    return [
        ("1", eq["1"], fixed["y_lead"].subs(zero), False),
        ("2a", eq["2a"], fixed["p_rf"].subs(zero), False),
        ("2b", eq["2b"], fixed["p_dc"].subs(zero), False),
        ("3", eq["3"], fixed["eta"].subs(zero), False),
        ("5", eq["5"].subs(ALPHA, 0), fixed["eta"].subs(ALPHA, 0), True),
        ("5", eq["5"].subs(ALPHA, 0), tracking["eta"].subs(ALPHA, 0), True),
        ("6", eq["6"], fixed["eta"], True),
        ("6", eq["6"], tracking["eta"], True),
        ("8", eq["8"], current["v_out"], False),
        ("9", eq["9"], current["i_lead"], False),
        ("10", eq["10"], current["y_lead"], False),
        ("11a", eq["11a"], current["p_rf"], False),
        ("11b", eq["11b"], current["p_dc"], False),
        ("12", eq["12"], current["eta"], False),
    ]


def evaluate(expression, **values):
    """Numerical value of a derived or printed expression; keys are theta, v, rl, xc, z0, rl_prime, gamma, alpha."""
    names = ("theta", "v", "rl", "xc", "z0", "rl_prime", "gamma", "alpha")
    function = sp.lambdify(SYMBOLS, expression, "numpy")
    arguments = [np.asarray(values.get(name, 1.0), dtype=float) for name in names]
    return function(*arguments)
