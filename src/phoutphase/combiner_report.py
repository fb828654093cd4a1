"""Write the combiner numbers into doc/combiner.md."""

import re
import sys
from pathlib import Path

import numpy as np

from . import combiner, derive

COMMAND = "phoutphase combiner-report doc/combiner.md"

FREQUENCY = 30e9
Z0 = 50.0
RL = 50.0
RL_PRIME = Z0 ** 2 / RL
GAMMA = 0.4
C_OUT = 20e-15
INDUCTOR = 215e-12
CAPACITOR = 130e-15

# points at which printed and derived equations are held together
THETA_DEG = (5, 30, 45, 60, 80, 90)
RATIOS = (0.4, 0.8, 1.2)
ALPHA = 0.19


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def _percent(value):
    return f"{100 * value:.1f} %"


# EQUATIONS

def relative_difference(printed, derived, with_shunts):
    theta = np.radians(np.repeat(THETA_DEG, len(RATIOS)))
    xc = RL * np.tile(RATIOS, len(THETA_DEG))
    values = dict(theta=theta, v=1.2, rl=RL, xc=xc, z0=Z0, rl_prime=RL_PRIME,
                  gamma=GAMMA if with_shunts else 0.0, alpha=ALPHA if with_shunts else 0.0)
    with np.errstate(divide="ignore", invalid="ignore"):
        first = np.broadcast_to(derive.evaluate(printed, **values), theta.shape)
        second = np.broadcast_to(derive.evaluate(derived, **values), theta.shape)
    return float(np.max(np.abs(first - second)) / np.max(np.abs(second)))


def equations_block():
    rows = []
    for pair, (number, printed, derived, with_shunts) in enumerate(derive.counterparts()):
        difference = relative_difference(printed, derived, with_shunts)
        if number in ("5", "6"):
            reading = "tracking B0(theta)" if pair % 2 else "fixed"
            against = f"eq. 4 with {reading} shunts"
        else:
            against = "quarter-wave lines into RL" if number in ("1", "2a", "2b", "3") else "node equations of eq. 7"
        verdict = "agrees" if difference < 1e-9 else "differs"
        rows.append((f"eq. {number}", against, verdict, f"{difference:.2g}"))
    return _table(("printed", "derived from", "result", "largest relative difference"), rows)


# MARKS

def marks_block():
    theta = np.linspace(0, np.pi / 2, 90001)
    peak = float(np.max(combiner.voltage_mode_efficiency(theta, gamma=1.0)))
    at = np.degrees(theta[np.argmax(combiner.voltage_mode_efficiency(theta, gamma=1.0))])
    chireix = combiner.chireix_capacitance(GAMMA, RL_PRIME, FREQUENCY)
    omega = 2 * np.pi * FREQUENCY
    inductive = omega * INDUCTOR
    capacitive = 1 / (omega * CAPACITOR)
    resonance = 1 / (2 * np.pi * np.sqrt(INDUCTOR * CAPACITOR))
    rows = [
        ("class-B peak efficiency, B0 = 0 (eq. 3)", _percent(combiner.voltage_mode_efficiency(0.0)), "78 %"),
        ("peak of eq. 5 at gamma = 1", f"{_percent(peak)} at theta = {at:.1f} deg", "78 %"),
        ("Chireix capacitor, B_C = gamma / R'L", f"{chireix * 1e15:.2f} fF", "42 fF"),
        ("reactance of 215 pH at 30 GHz", f"{inductive:.2f} ohm", ""),
        ("reactance of 130 fF at 30 GHz", f"{capacitive:.2f} ohm", ""),
        ("their difference", f"{100 * (capacitive / inductive - 1):.2f} %", "equal"),
        ("their resonance", f"{resonance / 1e9:.2f} GHz", "30 GHz"),
        ("X0 = Xc / gamma for 215 pH", f"{inductive / GAMMA:.0f} ohm", ""),
    ]
    return _table(("quantity", "computed", "paper"), rows)


# VOLTAGE MODE AT 6 DB BACK-OFF

def printed_eq6(theta, gamma, alpha):
    ratio = np.tan(theta)
    return np.pi / 2 / (np.sqrt(1 + ratio ** 2 * (1 - gamma - alpha) ** 2)
                        + np.sqrt(1 + ratio ** 2 * (1 - gamma + alpha) ** 2))


def voltage_mode_block():
    omega = 2 * np.pi * FREQUENCY
    theta = np.arccos(np.sqrt(10 ** (-6 / 10)))
    chireix = combiner.chireix_capacitance(GAMMA, RL_PRIME, FREQUENCY)
    per_b0 = omega * C_OUT * RL_PRIME
    per_capacitor = C_OUT / chireix
    rows = []
    for name, alpha in (("alpha B0 = omega C_out, B0 = 1/R'L", per_b0),
                        ("alpha = C_out / C_C, Fig. 5 caption", per_capacitor)):
        rows.append((name, "fixed (code)", f"{alpha:.3f}",
                     _percent(combiner.voltage_mode_efficiency(theta, GAMMA, alpha))))
        rows.append((name, "tracking B0 (eq. 6 as printed)", f"{alpha:.3f}", _percent(printed_eq6(theta, GAMMA, alpha))))
    rows.append(("no C_out", "fixed (code)", "0", _percent(combiner.voltage_mode_efficiency(theta, GAMMA))))
    rows.append(("no C_out", "tracking B0 (eq. 6 as printed)", "0", _percent(printed_eq6(theta, GAMMA, 0.0))))
    efficiency = _table(("alpha reading", "B_C and C_out", "alpha", "eta at 6 dB back-off"), rows)

    sweep = np.linspace(0, np.pi / 2, 90001)[:-1]
    g0, b0 = combiner.voltage_mode_admittance(sweep, RL_PRIME)
    fixed = 1 / (g0 - 1j * (b0 - GAMMA / RL_PRIME))
    tracking = 1 / (g0 - 1j * b0 * (1 - GAMMA))
    range_rows = []
    for name, impedance in (("fixed (code)", fixed), ("tracking B0 (eq. 5 as printed)", tracking)):
        greatest = np.argmax(impedance.real)
        range_rows.append((name, f"{impedance.real[0]:.0f} ohm",
                           f"{impedance.real[greatest]:.0f} ohm at {np.degrees(sweep[greatest]):.1f} deg"))
    impedance = _table(("B_C", "Re Z at theta = 0", "greatest Re Z"), range_rows)
    return (f"At theta = {np.degrees(theta):.2f} deg (6.0 dB below theta = 0), gamma = {GAMMA}, "
            f"C_out = {C_OUT * 1e15:.0f} fF, R'L = {RL_PRIME:.0f} ohm, {FREQUENCY / 1e9:.0f} GHz. "
            f"The paper gives 56 %.\n\n{efficiency}\n\n"
            f"Real part of the leading branch's impedance for theta from 0 to 90 deg, gamma = {GAMMA}, "
            f"R'L = {RL_PRIME:.0f} ohm. "
            f"The paper gives 25 to 500 ohm.\n\n{impedance}")


# CURRENT MODE PEAK

def current_mode_block():
    low, high = combiner.current_mode_peak_angles(RL, GAMMA * RL)
    rows = []
    for name, theta in (("back-off peak", low), ("full-power peak", high)):
        backoff = 10 * np.log10(np.sin(theta) ** 2)
        rows.append((name, f"{np.degrees(theta):.2f} deg", f"{90 - np.degrees(theta):.2f} deg",
                     f"{backoff:.2f} dB", _percent(combiner.current_mode_efficiency(theta, RL, GAMMA * RL))))
    return (f"Xc / RL = {GAMMA}. The paper gives the peak at 14 dB back-off and 80 deg.\n\n"
            + _table(("peak", "theta (eq. 8)", "90 deg - theta", "output from full power", "eta"), rows))


# DOCUMENT

BLOCKS = {
    "equations": equations_block,
    "marks": marks_block,
    "voltage-mode": voltage_mode_block,
    "current-mode": current_mode_block,
}


def render(text):
    for name, make in BLOCKS.items():
        pattern = re.compile(rf"(<!-- begin {name}, made by `{re.escape(COMMAND)}` -->\n).*?(<!-- end {name} -->)",
                             re.DOTALL)
        if not pattern.search(text):
            raise ValueError(f"no block '{name}' marked with <!-- begin {name}, made by `{COMMAND}` --> "
                             f"and <!-- end {name} -->")
        text = pattern.sub(lambda match: match.group(1) + make() + "\n" + match.group(2), text)
    return text


HELP = "write the combiner tables into doc/combiner.md"


def add_arguments(parser):
    parser.add_argument("doc", type=Path, help="the Markdown file with the marked blocks (doc/combiner.md)")


def run(args):
    try:
        text = args.doc.read_text()
        args.doc.write_text(render(text))
    except (OSError, ValueError) as error:
        print(f"phoutphase combiner-report: {args.doc}: {error}", file=sys.stderr)
        return 1
    return 0
