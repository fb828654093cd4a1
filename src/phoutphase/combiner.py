"""Outphasing combiner equations of "A 30-GHz CMOS SOI Outphasing Power Amplifier With Current Mode Combining for High Backoff Efficiency and Constant Envelope Operation", Sections II and III."""

import numpy as np


# ARGUMENT CHECKS

def _real(name, value):
    try:
        array = np.asarray(value)
    except ValueError:
        array = np.asarray(None)
    if array.dtype.kind == "c":
        raise ValueError(f"{name} must be real, not {value!r}")
    if array.dtype.kind not in "iuf":
        raise ValueError(f"{name} must be a number or an array of numbers, not {value!r}")
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be finite, not {value!r}")
    return array


def _positive(name, value):
    array = _real(name, value)
    if np.any(array <= 0):
        raise ValueError(f"{name} must be positive, not {array.min():g}")
    return array


def _not_negative(name, value):
    array = _real(name, value)
    if np.any(array < 0):
        raise ValueError(f"{name} must not be negative, not {array.min():g}")
    return array


def _common(**arrays):
    # Scalars go with any shape. Arrays must match exactly, because numpy's broadcasting
    # of (n,) against (n, 1) would silently turn a sweep into a grid.
    shaped = {name: array for name, array in arrays.items() if array.ndim > 0}
    shapes = {array.shape for array in shaped.values()}
    if len(shapes) > 1:
        described = ", ".join(f"{name} {array.shape}" for name, array in shaped.items())
        raise ValueError(f"arguments differ in shape: {described}")
    shape = shapes.pop() if shapes else ()
    return [np.broadcast_to(array, shape) for array in arrays.values()]


def _out(array):
    return array[()] if array.ndim == 0 else array


# VOLTAGE-MODE (CHIREIX) COMBINER

def voltage_mode_admittance(theta, rl_prime):
    """G0 and B0 of eq. 1 for branch voltages V e^(+/-j theta), with rl_prime = Z0^2 / RL.

    The leading branch sees G0 - j B0 and the lagging one G0 + j B0.
    """
    theta, rl_prime = _common(theta=_real("theta", theta), rl_prime=_positive("rl_prime", rl_prime))
    g0 = 2 * np.cos(theta) ** 2 / rl_prime
    b0 = np.sin(2 * theta) / rl_prime
    return _out(g0), _out(b0)


def voltage_mode_power(theta, v, rl_prime, gamma=0.0):
    """Per-branch RF and DC power of eqs. 2a, 2b and 4, v being the branch's peak amplitude.

    The compensating susceptance is the fixed B_C = gamma / rl_prime.
    """
    theta, v, rl_prime, gamma = _common(theta=_real("theta", theta), v=_not_negative("v", v),
                                        rl_prime=_positive("rl_prime", rl_prime),
                                        gamma=_not_negative("gamma", gamma))
    g0 = 2 * np.cos(theta) ** 2 / rl_prime
    b0 = np.sin(2 * theta) / rl_prime
    p_rf = 0.5 * v ** 2 * g0
    p_dc = 2 / np.pi * v ** 2 * np.hypot(g0, b0 - gamma / rl_prime)
    return _out(p_rf), _out(p_dc)


def voltage_mode_efficiency(theta, gamma=0.0, alpha=0.0):
    """Drain efficiency of the pair, eqs. 3, 5 and 6, with fixed B_C = gamma / R'L and omega C_out = alpha / R'L.

    Eqs. 5 and 6 as printed hold only if both susceptances scale with B0(theta); fixed parts give
    (B0 R'L - gamma -/+ alpha) where the paper has B0 R'L (1 - gamma -/+ alpha).
    """
    theta, gamma, alpha = _common(theta=_real("theta", theta), gamma=_not_negative("gamma", gamma),
                                  alpha=_not_negative("alpha", alpha))
    conductance = 2 * np.cos(theta) ** 2
    susceptance = np.sin(2 * theta)
    total = np.hypot(conductance, susceptance - gamma - alpha) + np.hypot(conductance, susceptance - gamma + alpha)

    # With neither gamma nor alpha both branches see nothing at theta = 90 deg, where the limit is 0.
    eta = np.divide(np.pi / 2 * conductance, total, out=np.zeros_like(total), where=total > 0)
    return _out(eta)


def chireix_capacitance(gamma, rl_prime, frequency):
    """Capacitor of the fixed compensation B_C = gamma / rl_prime."""
    gamma, rl_prime, frequency = _common(gamma=_not_negative("gamma", gamma), rl_prime=_positive("rl_prime", rl_prime),
                                         frequency=_positive("frequency", frequency))
    return _out(gamma / (2 * np.pi * frequency * rl_prime))


# CURRENT-MODE (SERIES) COMBINER

def _current_mode_arguments(theta, rl, xc, v=None):
    named = {"theta": _real("theta", theta)}
    if v is not None:
        named["v"] = _not_negative("v", v)
    named["rl"] = _positive("rl", rl)
    named["xc"] = _positive("xc", xc)
    return _common(**named)


def current_mode_vout(theta, v, rl, xc):
    """Output phasor of eq. 8, in phase with the sum of the two branch voltages."""
    theta, v, rl, xc = _current_mode_arguments(theta, rl, xc, v)
    return _out(2 * v * rl / xc * np.sin(theta) + 0j)


def current_mode_currents(theta, v, rl, xc):
    """Branch current phasors of eq. 9, the leading branch through +j Xc and the lagging one through -j Xc."""
    theta, v, rl, xc = _current_mode_arguments(theta, rl, xc, v)
    real = v * np.sin(theta) / xc
    imaginary = v * (np.cos(theta) / xc - 2 * rl * np.sin(theta) / xc ** 2)
    return _out(real - 1j * imaginary), _out(real + 1j * imaginary)


def current_mode_admittance(theta, rl, xc):
    """Branch admittances I_k / V_k of eq. 10, with RL / Xc^2 where the printed equation has Xc^2 / RL."""
    theta, rl, xc = _current_mode_arguments(theta, rl, xc)
    conductance = 2 * np.sin(theta) ** 2 * rl / xc ** 2
    susceptance = 1 / xc - np.sin(2 * theta) * rl / xc ** 2
    return _out(conductance - 1j * susceptance), _out(conductance + 1j * susceptance)


def current_mode_power(theta, v, rl, xc):
    """RF and DC power of one branch, eqs. 11a and 11b. The pair delivers and draws twice these."""
    theta, v, rl, xc = _current_mode_arguments(theta, rl, xc, v)
    scale = v ** 2 * rl / xc ** 2
    p_rf = scale * np.sin(theta) ** 2
    p_dc = 2 / np.pi * scale * np.hypot(2 * np.sin(theta) ** 2, xc / rl - np.sin(2 * theta))
    return _out(p_rf), _out(p_dc)


def current_mode_efficiency(theta, rl, xc):
    """Drain efficiency of eq. 12, the same for either branch and for the pair."""
    theta, rl, xc = _current_mode_arguments(theta, rl, xc)
    eta = np.pi / 2 * np.sin(theta) ** 2 / np.hypot(2 * np.sin(theta) ** 2, np.sin(2 * theta) - xc / rl)
    return _out(eta)


def compensated_efficiency(theta, theta_c):
    """Drain efficiency of eq. 12 when each branch carries a shunt that cancels its eq. 10 susceptance at theta_c.

    The shunts add +/- (1/Xc - sin(2 theta_c) RL/Xc^2), so each branch sees (RL/Xc^2) (2 sin^2 theta
    -/+ j (sin 2 theta - sin 2 theta_c)), and RL and Xc drop out of the efficiency. theta_c = 90 deg gives
    (pi/4) sin(theta), no better than one class-B stage in back-off; a theta_c with sin(2 theta_c) = Xc/RL needs
    no shunt and gives eq. 12 itself. Derived here from eq. 10.
    """
    theta, theta_c = _common(theta=_real("theta", theta), theta_c=_real("theta_c", theta_c))
    eta = np.pi / 2 * np.sin(theta) ** 2 / np.hypot(2 * np.sin(theta) ** 2, np.sin(2 * theta) - np.sin(2 * theta_c))
    return _out(eta)


def current_mode_peak_angles(rl, xc):
    """The two angles of eq. 8 where sin(2 theta) = Xc / RL and eq. 12 reaches pi / 4.

    The lower one lies at 10 log10(sin^2 theta) dB from full power, the upper one near full power.
    """
    rl, xc = _common(rl=_positive("rl", rl), xc=_positive("xc", xc))
    ratio = xc / rl
    if np.any(ratio > 1):
        raise ValueError(f"xc / rl = {ratio.max():g} is above 1, so no angle gives sin(2 theta) = xc / rl")
    low = np.arcsin(ratio) / 2
    return _out(low), _out(np.pi / 2 - low)


def series_elements(xc, frequency):
    """Inductor and capacitor of reactance xc at frequency, for the leading and lagging paths."""
    xc, frequency = _common(xc=_positive("xc", xc), frequency=_positive("frequency", frequency))
    omega = 2 * np.pi * frequency
    return _out(xc / omega), _out(1 / (omega * xc))
