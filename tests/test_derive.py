import numpy as np
import pytest

from phoutphase import combiner, derive

RL = 50.0
V = 1.2
THETA = np.radians([1.0, 11.79, 30.0, 45.0, 60.0, 78.21, 90.0, 135.0])


@pytest.fixture(scope="module")
def current():
    return derive.current_mode()


@pytest.mark.parametrize("ratio", [0.4, 0.8, 1.2])
def test_current_mode_against_node_equations(current, ratio):
    xc = ratio * RL
    point = dict(theta=THETA, v=V, rl=RL, xc=xc)

    def value(name):
        return np.broadcast_to(derive.evaluate(current[name], **point), THETA.shape)

    lead, lag = combiner.current_mode_currents(THETA, V, RL, xc)
    y_lead, y_lag = combiner.current_mode_admittance(THETA, RL, xc)
    p_rf, p_dc = combiner.current_mode_power(THETA, V, RL, xc)
    assert np.allclose(combiner.current_mode_vout(THETA, V, RL, xc), value("v_out"), rtol=1e-12, atol=1e-15)
    assert np.allclose(lead, value("i_lead"), rtol=1e-12, atol=1e-15)
    assert np.allclose(lag, value("i_lag"), rtol=1e-12, atol=1e-15)
    assert np.allclose(y_lead, value("y_lead"), rtol=1e-12, atol=1e-15)
    assert np.allclose(y_lag, value("y_lag"), rtol=1e-12, atol=1e-15)
    assert np.allclose(p_rf, value("p_rf"), rtol=1e-12, atol=1e-15)
    assert np.allclose(p_dc, value("p_dc"), rtol=1e-12, atol=1e-15)
    assert np.allclose(combiner.current_mode_efficiency(THETA, RL, xc), value("eta"), rtol=1e-12, atol=1e-15)


@pytest.mark.parametrize("gamma, alpha", [(0.0, 0.0), (0.4, 0.0), (0.4, 0.19), (1.0, 0.0)])
def test_voltage_mode_against_quarter_wave_lines(gamma, alpha):
    derived = derive.voltage_mode()
    point = dict(theta=THETA, v=V, rl_prime=RL, gamma=gamma, alpha=alpha)
    g0, b0 = combiner.voltage_mode_admittance(THETA, RL)
    assert np.allclose(g0, derive.evaluate(derived["g0"], **point), atol=1e-15)
    assert np.allclose(b0, derive.evaluate(derived["b0"], **point), atol=1e-15)
    assert np.allclose(combiner.voltage_mode_efficiency(THETA, gamma, alpha),
                       derive.evaluate(derived["eta"], **point), atol=1e-15)
    if alpha == 0:
        p_rf, p_dc = combiner.voltage_mode_power(THETA, V, RL, gamma)
        assert np.allclose(p_rf, derive.evaluate(derived["p_rf"], **point), atol=1e-15)
        assert np.allclose(p_dc, derive.evaluate(derived["p_dc"], **point), atol=1e-15)


def differs(number, derived_from=None):
    for index, (name, printed, derived, shunts) in enumerate(derive.counterparts()):
        if name != number or (derived_from is not None and index % 2 != derived_from):
            continue
        point = dict(theta=THETA[:-2], v=V, rl=RL, xc=0.8 * RL, rl_prime=RL,
                     gamma=0.4 if shunts else 0.0, alpha=0.19 if shunts else 0.0)
        first = np.broadcast_to(derive.evaluate(printed, **point), THETA[:-2].shape)
        second = np.broadcast_to(derive.evaluate(derived, **point), THETA[:-2].shape)
        return not np.allclose(first, second, rtol=1e-12, atol=1e-15)
    raise KeyError(number)


@pytest.mark.parametrize("number", ["1", "2a", "2b", "3", "8", "9", "11a", "11b", "12"])
def test_printed_equation_agrees(number):
    assert not differs(number)


def test_printed_eq10_has_xc_and_rl_swapped():
    assert differs("10")
    fixed = derive.printed()["10"].subs(derive.X_C ** 2 / derive.R_L, derive.R_L / derive.X_C ** 2)
    residue = derive.evaluate(fixed - derive.current_mode()["y_lead"], theta=THETA, rl=RL, xc=0.8 * RL)
    assert np.allclose(residue, 0, atol=1e-15)


def test_printed_eq5_and_eq6_need_tracking_shunts():
    # counterparts() lists each of eqs. 5 and 6 twice: against fixed shunts, then against tracking ones.
    assert differs("5", derived_from=0) and differs("6", derived_from=0)
    assert not differs("5", derived_from=1) and not differs("6", derived_from=1)
