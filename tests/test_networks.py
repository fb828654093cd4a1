import math

import pytest

from phoutphase import inputs, networks
from phoutphase.inputs import SizingError

OMEGA = 2 * math.pi * 10e9


# UPPER GATE
def test_upper_gate_capacitance():
    # Cgd 0.5 pF dividing 0.4 of the swing onto the gate: C2 = 0.5 (1/0.4 - 1) = 0.75 pF
    assert networks.upper_gate_capacitance_f(0.5e-12, 0.4) * 1e12 == pytest.approx(0.75, rel=1e-12)


@pytest.mark.parametrize("share", [0.0, 1.0, -0.1])
def test_upper_gate_capacitance_outside_the_share_stops(share):
    with pytest.raises(SizingError, match="between 0 and 1"):
        networks.upper_gate_capacitance_f(0.5e-12, share)


def test_bias_resistance():
    # 20 / (2 pi 10 GHz x 0.4 pF)
    assert networks.bias_resistance_ohm(0.4e-12, OMEGA, 20.0) == pytest.approx(795.775, rel=1e-5, abs=0)


# DRAIN TANKS AND SERIES CAPACITORS
def test_tank_inductance():
    # omega Cd = 43.982 mS, less and plus 1/70 S
    assert networks.tank_inductance_h(OMEGA, 0.7e-12, -1 / 70) * 1e9 == pytest.approx(0.535937, rel=1e-5)
    assert networks.tank_inductance_h(OMEGA, 0.7e-12, 1 / 70) * 1e9 == pytest.approx(0.273144, rel=1e-5)


def test_tank_inductance_stops_without_room():
    # omega Cd = 14.137 mS against 1/70 = 14.286 mS
    with pytest.raises(SizingError, match="too small to take up"):
        networks.tank_inductance_h(OMEGA, 0.225e-12, -1 / 70)
    assert networks.tank_inductance_h(OMEGA, 0.23e-12, -1 / 70) > 0


def test_series_capacitance():
    assert networks.series_capacitance_f(OMEGA, 1.0) * 1e12 == pytest.approx(15.9155, rel=1e-5)


def test_unilateral_network():
    # Lu = 1 / (omega^2 x 0.48 pF x (1 - 1/16)), Cu = 16 x 0.48 pF x 15/16 = 7.2 pF
    inductance, capacitance = networks.unilateral_network(OMEGA, 0.48e-12, 2.5e9)
    assert inductance * 1e9 == pytest.approx(0.562896, rel=1e-5)
    assert capacitance * 1e12 == pytest.approx(7.2, rel=1e-9)
    residue = OMEGA * inductance - 1 / (OMEGA * capacitance)
    assert residue == pytest.approx(1 / (OMEGA * 0.48e-12), rel=1e-9, abs=0)


def test_unilateral_resonance_at_f0_stops():
    with pytest.raises(SizingError, match="must lie below f0"):
        networks.unilateral_network(OMEGA, 0.48e-12, 10e9)


# INPUT NETWORKS
def test_trap_resistance():
    # sqrt(0.5 nH / 5 pF) = 10 ohm, over a loop Q of 2
    assert networks.trap_resistance_ohm(0.5e-9, 5e-12, 2.0) == pytest.approx(5.0, rel=1e-12)


def test_trap_capacitance():
    # 1 / ((2 pi 2.5 GHz)^2 x 0.4 nH) = 10.132 pF
    assert networks.trap_capacitance_f(0.4e-9, 2.5e9) * 1e12 == pytest.approx(10.1321, rel=1e-5)


def test_stabiliser_resistance():
    # 1 / (2 pi x 20 GHz x 1 pF x 5) = 1.5915 ohm
    assert networks.stabiliser_resistance_ohm(1e-12, 20e9, 5.0) == pytest.approx(1.59155, rel=1e-5)


def test_trap_impedance_is_inductive_at_f0():
    # Lt 0.4 nH at Q 10: 2.513 ohm; Rt 2 ohm; reactance 25.13 (1 - 1/16) = 23.56 ohm
    found = networks.trap_impedance_ohm(OMEGA, 0.4e-9, 2.0, 10.0, 2.5e9)
    assert found.real == pytest.approx(4.5133, rel=1e-4)
    assert found.imag == pytest.approx(23.562, rel=1e-4)
    assert networks.trap_impedance_ohm(2 * math.pi * 2.5e9, 0.4e-9, 2.0, 10.0, 2.5e9).imag == pytest.approx(0, abs=1e-9)


def test_input_match_by_hand():
    # A lossless arm across 200 ohm parallel 0.02 S: the node needs G - jB with B = sqrt(G/50 - G^2) = 8.660 mS,
    # so the arm takes 28.66 mS (Lt = 1 / (omega 0.02866) = 0.5553 nH), and the node, 50 + j86.60 ohm,
    # takes a series 1 / (omega 86.60) = 0.1838 pF.
    gate = 1 / complex(0.005, 0.02)
    trap_h, series_f = networks.input_match(OMEGA, gate, 0.0, 0.0, 1e12, 1.0, 50.0)
    assert trap_h * 1e9 == pytest.approx(0.55530, rel=1e-4)
    assert series_f * 1e12 == pytest.approx(0.18378, rel=1e-4)


def test_input_match_with_losses_lands_on_fifty_ohm():
    gate = complex(3.82, -24.45)
    trap_h, series_f = networks.input_match(OMEGA, gate, 2.87, 1.79, 10.0, 2.5e9, 50.0)
    node = networks.match_node_ohm(OMEGA, gate, trap_h, 2.87, 1.79, 10.0, 2.5e9)
    found = node + 1 / (1j * OMEGA * series_f)
    assert found.real == pytest.approx(50.0, abs=1e-6)
    assert found.imag == pytest.approx(0.0, abs=1e-6)
    # the inductive root: the arm lies below the gate's parallel resonance
    assert node.imag > 0


def test_input_match_below_fifty_ohm_stops():
    with pytest.raises(SizingError, match="can't match it"):
        networks.input_match(OMEGA, complex(40.0, 0.0), 0.0, 0.0, 1e12, 1.0, 50.0)


def test_input_match_with_a_lossy_trap_just_matches_or_stops():
    # the gate of 200 ohm parallel 0.02 S with Rt of 60 ohm leaves no 50 ohm node
    with pytest.raises(SizingError, match="trap's resistance alone|can't match it"):
        networks.input_match(OMEGA, 1 / complex(0.005, 0.02), 60.0, 0.0, 1e12, 1.0, 50.0)


# SUPPLY AND UPPER BIAS
def test_supply_decoupling_by_hand():
    # decap 3 x 31.84 pF = 95.52 pF; total 127.36 pF with 0.5 nH: sqrt(0.5n / 127.36p) = 1.9814 ohm, 0.6307 GHz
    decap, damping, resonance = networks.supply_decoupling(0.5e-9, 31.84e-12, 1.25e9, 3.0)
    assert decap * 1e12 == pytest.approx(95.52, rel=1e-9)
    assert damping == pytest.approx(1.98138, rel=1e-5)
    assert resonance / 1e9 == pytest.approx(0.63065, rel=1e-4)


def test_supply_decoupling_takes_the_resonance_where_it_binds():
    # a small ratio leaves the resonance to set it: 1/((2 pi 1.25 GHz)^2 0.5 nH) = 32.423 pF in all
    decap, _, resonance = networks.supply_decoupling(0.5e-9, 31.84e-12, 1.25e9, 0.001)
    assert (decap + 31.84e-12) * 1e12 == pytest.approx(32.423, rel=1e-4)
    assert resonance == pytest.approx(1.25e9, rel=1e-9)


def test_stack_bias_by_hand():
    # a made-up exponential diode, J = 1 uA/um x exp((V - 0.5) / 0.05): at 0.55 V each, J = e uA/um, so 100 uA
    # needs ceil(100 / (5 e)) = 8 fingers of 5 um, and 0.1 V over 8 x 5 x e uA = 919.6 ohm
    def curve(volts):
        return 1e-6 * math.exp((volts - 0.5) / 0.05)
    fingers, resistance = networks.stack_bias(curve, 1.2, 1.1, 100e-6, 5.0)
    assert fingers == 8
    assert resistance == pytest.approx(0.1 / (40 * math.e * 1e-6), rel=1e-9)
    # the same stack back at tt gives 1.1 V, and more at a higher supply
    assert networks.stack_bias_v(curve, 1.2, resistance, 40.0) == pytest.approx(1.1, abs=1e-6)
    assert networks.stack_bias_v(curve, 1.32, resistance, 40.0) > 1.1


@pytest.mark.parametrize("out", [1.2, 0.0, 1.3])
def test_stack_out_of_range_stops(out):
    with pytest.raises(SizingError, match="can't give"):
        networks.stack_bias(lambda volts: 1e-6, 1.2, out, 1e-4, 5.0)


def test_low_resistance_width():
    kit = inputs.kit_passives()
    # two 35 ohm um ends take a third of 4.3 ohm at 210 / 4.3 = 48.837 um, on the 5 nm grid
    assert networks.low_resistance_width_um(4.3, kit, 1.0) == pytest.approx(48.835, abs=1e-9)
    assert networks.low_resistance_width_um(3000.0, kit, 1.0) == 1.0


def test_stack_without_an_operating_point_stops():
    # a diode that carries 1 A/um at any voltage pins the node at the lowest voltage looked at
    with pytest.raises(SizingError, match="no operating point between 0.5 V and vdd"):
        networks.stack_bias_v(lambda volts: 1.0, 1.2, 679.0, 10.0)
    # just inside: the made-up exponential diode of the hand case has its root above 0.5 V
    def curve(volts):
        return 1e-6 * math.exp((volts - 0.5) / 0.05)
    assert 0.5 < networks.stack_bias_v(curve, 1.2, 919.6, 40.0) < 1.2
