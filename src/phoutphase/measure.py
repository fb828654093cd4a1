import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

STEP_TOLERANCE = 1e-3     # relative, as wrdata prints 9 digits
CYCLE_TOLERANCE = 1e-6    # relative, steps per cycle and record length
LIMIT_TOLERANCE = 1e-9    # absolute, so that 2.0 points is not failed by rounding


class MeasureError(ValueError):
    pass


@dataclass(frozen=True)
class Waveforms:
    path: Path
    names: tuple
    data: np.ndarray        # one column a vector, time first

    def __getitem__(self, name):
        if name not in self.names:
            raise MeasureError(f"{self.path} holds no vector {name} (it has {', '.join(self.names)})")
        return self.data[:, self.names.index(name)]

    @property
    def time(self):
        return self["time"]


# READING WRDATA OUTPUT
def read_wrdata(path):
    """Read ngspice wrdata output written with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"no waveform file {path}") from None
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")

    header_number, names = lines[0]
    if names[0] != "time":
        raise MeasureError(f"{path}:{header_number}: expected a header starting with time, got {' '.join(names)!r}")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}:{header_number}: a vector name appears twice")

    rows = []
    for number, words in lines[1:]:
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns where the header has {len(names)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(words)!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path} holds {len(rows)} samples, too few for a waveform")

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        index = int(np.argmax(np.diff(data[:, 0]) <= 0)) + 1
        raise MeasureError(f"{path}: time does not increase at sample {index}")
    return Waveforms(path, tuple(names), data)


# TIME GRID
def uniform_step(time):
    time = np.asarray(time, dtype=float)
    if time.size < 2:
        raise MeasureError("fewer than two samples")
    steps = np.diff(time)
    step = (time[-1] - time[0]) / (time.size - 1)
    off = np.abs(steps - step) > STEP_TOLERANCE * step
    if np.any(off):
        index = int(np.argmax(off))
        raise MeasureError(f"step is not uniform: {steps[index]:.6g} s after sample {index}, "
                           f"against {step:.6g} s on average")
    return step


def resample(time, values, step):
    time = np.asarray(time, dtype=float)
    count = int(math.floor((time[-1] - time[0]) / step * (1 + CYCLE_TOLERANCE))) + 1
    grid = time[0] + step * np.arange(count)
    return grid, np.interp(grid, time, np.asarray(values, dtype=float))


def cycle_window(time, f0, cycles, settle=0.0):
    """Index range of the last whole cycles at f0 on a uniform grid."""
    if cycles < 1 or int(cycles) != cycles:
        raise MeasureError(f"cycle count must be a whole number of at least 1, not {cycles}")
    time = np.asarray(time, dtype=float)
    step = uniform_step(time)
    period = 1.0 / f0
    per_cycle = period / step
    if abs(per_cycle - round(per_cycle)) > CYCLE_TOLERANCE * per_cycle:
        raise MeasureError(f"a period of {period:.6g} s is {per_cycle:.6g} steps of {step:.6g} s, "
                           f"not a whole number")

    needed = settle + cycles * period
    length = time[-1] - time[0]
    if length < needed * (1 - CYCLE_TOLERANCE):
        raise MeasureError(f"waveform is {length:.6g} s long, {cycles} cycles at {f0:.6g} Hz "
                           f"after {settle:.6g} s of settling need {needed:.6g} s")

    # The window holds the first sample of each cycle and not the repeat at its end.
    count = int(round(per_cycle)) * int(cycles)
    stop = time.size - 1
    return stop - count, stop


# PHASORS AND POWER
def phasor(time, values, f0, cycles, settle=0.0, harmonic=1):
    """Peak phasor A of values = Re(A exp(j 2 pi harmonic f0 t)) over the last cycles."""
    start, stop = cycle_window(time, f0, cycles, settle)
    window = np.asarray(values, dtype=float)[start:stop]
    spectrum = np.fft.rfft(window)
    index = int(cycles) * harmonic
    if index >= spectrum.size:
        raise MeasureError(f"harmonic {harmonic} is above the Nyquist frequency of the grid")
    origin = np.asarray(time, dtype=float)[start]
    return 2 * spectrum[index] / window.size * np.exp(-2j * math.pi * harmonic * f0 * origin)


def average_power(time, voltage, current, f0, cycles, settle=0.0):
    start, stop = cycle_window(time, f0, cycles, settle)
    size = np.asarray(time).size
    voltage = np.broadcast_to(np.asarray(voltage, dtype=float), (size,))
    current = np.broadcast_to(np.asarray(current, dtype=float), (size,))
    return float(np.mean(voltage[start:stop] * current[start:stop]))


def sine_power(amplitude, resistance):
    return abs(amplitude) ** 2 / (2 * resistance)


def source_amplitude(available_dbm, resistance=50.0):
    """Open-circuit peak amplitude of a sine source of resistance R that offers available_dbm to a matched load.

    A matched load takes half the open-circuit voltage, so P = (V/2)^2 / (2 R) and V = sqrt(8 R P).
    """
    if not (math.isfinite(available_dbm) and resistance > 0):
        raise MeasureError(f"available power {available_dbm!r} dBm into {resistance!r} ohm can't be converted")
    return math.sqrt(8 * resistance * 1e-3 * 10 ** (available_dbm / 10))


def efficiency(output_power, supply_power):
    if not supply_power > 0:
        raise MeasureError(f"supply power {supply_power:.6g} W is not positive")
    return output_power / supply_power


def dbm(power):
    if not power > 0:
        raise MeasureError(f"power {power:.6g} W is not positive")
    return 10 * math.log10(power / 1e-3)


# LIMITS
def points(measured, expected):
    return 100 * (measured - expected)


def db_difference(measured, expected):
    if not (measured > 0 and expected > 0):
        raise MeasureError(f"powers {measured:.6g} W and {expected:.6g} W must both be positive")
    return 10 * math.log10(measured / expected)


def within(difference, limit):
    return abs(difference) <= limit + LIMIT_TOLERANCE


# BACK-OFF
# Two crossings mirrored about the peak can come out a few ulps apart in distance, and which one is nearer then
# depends on the host's arithmetic. Distances within this many degrees are always a tie.
SAME_ANGLE_DEG = 1e-6


def _sweep(theta, power):
    theta = np.asarray(theta, dtype=float)
    power = np.asarray(power, dtype=float)
    if theta.shape != power.shape or theta.ndim != 1 or theta.size < 2:
        raise MeasureError("a sweep needs two or more angles, each with one output power")
    if np.any(np.diff(theta) <= 0):
        raise MeasureError("sweep angles must increase")
    if np.any(power < 0):
        raise MeasureError("output power is negative")
    return theta, power


def peak(theta, power):
    """Index of the greatest output, the first one where two are equal."""
    theta, power = _sweep(theta, power)
    return int(np.argmax(power))


def _backoff_arrays(theta, power, eta, period):
    theta, power = _sweep(theta, power)
    eta = np.asarray(eta, dtype=float)
    if eta.shape != theta.shape:
        raise MeasureError("efficiency and angle counts differ")
    if period is not None and not theta[-1] - theta[0] < period:
        raise MeasureError(f"a sweep from {theta[0]:.6g} to {theta[-1]:.6g} spans more than its period {period:g}")
    top = peak(theta, power)
    if not power[top] > 0:
        raise MeasureError("output is zero over the whole sweep")
    return theta, power, eta, top


def side_crossing(theta, power, eta, backoff_db=6.0, step=-1, period=None):
    """Angle and efficiency where the output first lies backoff_db below its peak, walking from the peak one way.

    step -1 walks towards smaller angles and +1 towards greater ones. With a period the sweep is one period of a
    periodic output, so the walk goes on past an end from the other end, and the angle returned is unwrapped
    (below the first or above the last swept angle). None where the walk meets no crossing.
    """
    if step not in (-1, 1):
        raise MeasureError(f"step must be -1 or +1, not {step!r}")
    theta, power, eta, top = _backoff_arrays(theta, power, eta, period)
    size = theta.size
    target = power[top] * 10 ** (-backoff_db / 10)

    def angle(index):
        turns, wrapped = divmod(index, size)
        return theta[wrapped] + turns * (period or 0.0)

    index = top
    for _ in range(size - 1):
        near, far = index, index + step
        if period is None and not 0 <= far < size:
            return None
        if power[far % size] <= target:
            low, high = power[near % size], power[far % size]
            if high <= 0:
                fraction = (low - target) / (low - high)
            else:
                fraction = (10 * np.log10(low) - 10 * np.log10(target)) / (10 * np.log10(low / high))
            found = angle(near) + fraction * (angle(far) - angle(near))
            return float(found), float(eta[near % size] + fraction * (eta[far % size] - eta[near % size]))
        index = far
    return None


def first_crossing(peak_theta, crossings, tie_deg=0.0):
    """The crossing nearer the peak in angle. Crossings whose distances from the peak differ by tie_deg plus
    SAME_ANGLE_DEG or less count as equally near, and of those the one of lower efficiency is taken. None if there
    is none."""
    found = [crossing for crossing in crossings if crossing is not None]
    if not found:
        return None
    nearest = min(abs(crossing[0] - peak_theta) for crossing in found)
    reach = nearest + tie_deg + SAME_ANGLE_DEG
    near = [crossing for crossing in found if abs(crossing[0] - peak_theta) <= reach]
    return min(near, key=lambda crossing: (crossing[1], abs(crossing[0] - peak_theta)))


def backoff_point(theta, power, eta, backoff_db=6.0, period=None):
    """Angle and efficiency where the output first lies backoff_db below its peak.

    The output falls away from its peak, both ways where the peak lies inside the sweep, and the first crossing is
    the one reached within the smaller angle from the peak (first_crossing). With a period the walks wrap around
    (side_crossing).
    """
    theta, power, eta, top = _backoff_arrays(theta, power, eta, period)
    found = first_crossing(theta[top], [side_crossing(theta, power, eta, backoff_db, step, period)
                                        for step in (-1, 1)])
    if found is None:
        raise MeasureError(f"output does not fall {backoff_db:g} dB below its peak at {theta[top]:.6g} "
                           f"within the sweep")
    return found


# OUTPUT, SUPPLY AND PHASE
def fundamental_power(time, voltage, f0, cycles, resistance, settle=0.0):
    """Power of the fundamental of voltage across a resistance."""
    if not resistance > 0:
        raise MeasureError(f"load resistance {resistance!r} ohm is not positive")
    return sine_power(phasor(time, voltage, f0, cycles, settle), resistance)


def fundamental_flow(time, voltage, current, f0, cycles, settle=0.0):
    """Real power at f0 carried by voltage and current, 0.5 Re(V I*); harmonics are left out."""
    voltage_phasor = phasor(time, voltage, f0, cycles, settle)
    current_phasor = phasor(time, current, f0, cycles, settle)
    return float(0.5 * (voltage_phasor * np.conj(current_phasor)).real)


def supply_power(time, voltage, source_current, f0, cycles, settle=0.0):
    """Mean power delivered by a DC source, source_current being ngspice's i(v), which flows into its positive node."""
    power = -average_power(time, voltage, source_current, f0, cycles, settle)
    if not power > 0:
        raise MeasureError(f"the supply delivers {power:.6g} W, not a positive power")
    return power


def wrap_degrees(angle):
    """angle in (-180, 180] deg."""
    return float(180.0 - (180.0 - angle) % 360.0)


def phase_error(lead, lag, theta_deg):
    """Phase of lead against lag less 2 theta, in degrees within (-180, 180]."""
    if lead == 0 or lag == 0:
        raise MeasureError("a drain phasor is zero, so it has no phase")
    if not math.isfinite(theta_deg):
        raise MeasureError(f"angle {theta_deg!r} is not finite")
    return wrap_degrees(math.degrees(np.angle(lead / lag)) - 2 * theta_deg)


# TERMINAL STRESS
PAIRS = (("gs", 1, 2), ("gd", 1, 0), ("ds", 0, 2))     # indices into (drain, gate, source)


@dataclass(frozen=True)
class Stress:
    device: str
    pair: str               # gs, gd or ds
    voltage: float          # V, with its sign
    time: float             # s


def terminal_stress(time, devices, f0, cycles, settle=0.0):
    """Greatest v(g)-v(s), v(g)-v(d) and v(d)-v(s) in size of each device over the last cycles.

    devices maps a name to its (drain, gate, source) voltages, where a grounded terminal may be 0.
    """
    if not devices:
        raise MeasureError("no devices to check")
    start, stop = cycle_window(time, f0, cycles, settle)
    time = np.asarray(time, dtype=float)
    stresses = []
    for name, terminals in devices.items():
        if len(terminals) != 3:
            raise MeasureError(f"device {name} has {len(terminals)} terminals, not drain, gate and source")
        try:
            voltages = [np.broadcast_to(np.asarray(value, dtype=float), time.shape) for value in terminals]
        except (ValueError, TypeError):
            raise MeasureError(f"device {name}: a terminal voltage does not fit the time axis") from None
        for pair, plus, minus in PAIRS:
            difference = (voltages[plus] - voltages[minus])[start:stop]
            if not np.all(np.isfinite(difference)):
                raise MeasureError(f"device {name}: {pair} voltage is not finite")
            index = int(np.argmax(np.abs(difference)))
            stresses.append(Stress(name, pair, float(difference[index]), float(time[start + index])))
    return tuple(stresses)


def greatest_by_pair(tagged):
    """For each (device, pair), the stress greatest in size over (tag, stresses) items, as (tag, stress);
    the first one where two are equal."""
    found = {}
    for tag, stresses in tagged:
        for stress in stresses:
            key = (stress.device, stress.pair)
            if key not in found or abs(stress.voltage) > abs(found[key][1].voltage):
                found[key] = (tag, stress)
    return found


def worst_stress(stresses):
    """The stress greatest in size, the first one where two are equal."""
    stresses = list(stresses)
    if not stresses:
        raise MeasureError("no terminal voltages to pick from")
    return max(stresses, key=lambda stress: abs(stress.voltage))


def periodic_peaks(values, near, margin=0.0):
    """Indices of the local maxima of values that are at least near times the greatest.

    The values sample one period, so the first and the last are neighbours. A value equal to a neighbour
    still counts as a maximum. With a margin, a value must beat both neighbours and near times the greatest
    by that much.
    """
    values = [float(value) for value in values]
    if len(values) < 3:
        raise MeasureError(f"{len(values)} values are too few to find a local maximum over a period")
    if not all(math.isfinite(value) and value >= 0 for value in values):
        raise MeasureError("a value is negative or not finite")
    greatest = max(values)
    size = len(values)
    return [index for index, value in enumerate(values)
            if value - margin >= max(values[index - 1], values[(index + 1) % size], near * greatest)]
