import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead

from . import inputs, post

COMMAND = "phoutphase combiner-loss"
ROOT = Path(__file__).resolve().parents[2]
SPEC = ROOT / inputs.SPEC
RAW = "combiner.raw"

# VECTORS, as xschem/tb_combiner.sch writes them
SOURCES = {"lead": ("v(drain_lead)", "i(vlead)"), "lag": ("v(drain_lag)", "i(vlag)")}
LOAD = ("v(out)", "i(vload)")
VECTORS = tuple(name for pair in (*SOURCES.values(), LOAD) for name in pair)

FREQUENCY_TOLERANCE = 1e-9    # relative, of the run's frequency against f0
ANTIPHASE_TOLERANCE = 1e-6    # abs(v_lead + v_lag) over abs(v_lead)
GAIN_TOLERANCE = 1e-9         # share of the load's power by which it may exceed the input, as rounding


class CombinerLossError(ValueError):
    pass


# RUN
def read_run(path, f0_hz):
    """{vector: complex value} of the deck's single .ac point, which must lie at f0."""
    path = Path(path)
    if not path.is_file():
        raise CombinerLossError(f"{path} is missing, so ngspice wrote no result")
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
        frequency = np.asarray(raw.get_trace("frequency").get_wave())
    except Exception as found:          # spicelib raises bare exceptions on a bad file
        raise CombinerLossError(f"{path}: can't read the .ac result ({found})") from None
    if (frequency.shape != (1,) or not np.isfinite(frequency[0]) or frequency[0].imag != 0
            or abs(frequency[0].real / f0_hz - 1) > FREQUENCY_TOLERANCE):
        found = ", ".join(f"{value.real / 1e9:.12g}" for value in frequency.ravel()[:3])
        raise CombinerLossError(f"{path}: the run is not one point at f0 = {f0_hz / 1e9:g} GHz "
                                f"({frequency.size} points: {found} GHz)")

    values = {}
    for name in VECTORS:
        try:
            wave = np.asarray(raw.get_trace(name).get_wave())
        except IndexError:
            raise CombinerLossError(f"{path} holds no vector {name}") from None
        except Exception as found:      # spicelib raises bare exceptions on a bad file
            raise CombinerLossError(f"{path}: can't read vector {name} ({found})") from None
        if wave.shape != (1,) or not np.isfinite(wave[0]):
            raise CombinerLossError(f"{path}: vector {name} is not one finite value")
        values[name] = complex(wave[0])
    return values


# POWERS
@dataclass(frozen=True)
class Powers:
    lead_w: float             # fed in by the leading source
    lag_w: float
    load_w: float
    drive_v: float            # amplitude of the leading source

    @property
    def input_w(self):
        return self.lead_w + self.lag_w

    @property
    def loss_db(self):
        return 10 * math.log10(self.input_w / self.load_w)


def _real_power(voltage, current):
    return 0.5 * (voltage * current.conjugate()).real


def powers(values):
    """The power that each source feeds in and the load's, from phasors of peak amplitude."""
    lead, lag = (values[SOURCES[branch][0]] for branch in ("lead", "lag"))
    if not abs(lead) > 0 or abs(lead + lag) > ANTIPHASE_TOLERANCE * abs(lead):
        raise CombinerLossError(f"the inputs are not driven in antiphase at equal amplitude: v(drain_lead) "
                                f"{lead:.6g} V, v(drain_lag) {lag:.6g} V")

    # ngspice's i(V) flows into the source's plus pin, so the source feeds -i into the network
    fed = {branch: _real_power(values[voltage], -values[current]) for branch, (voltage, current) in SOURCES.items()}
    found = Powers(fed["lead"], fed["lag"], _real_power(*(values[name] for name in LOAD)), abs(lead))

    for what, value in (("the leading source feeds in", found.lead_w), ("the lagging source feeds in", found.lag_w),
                        ("the load takes", found.load_w)):
        if not value > 0:
            raise CombinerLossError(f"{what} {value * 1e3 + 0.0:.6g} mW, where every power must be positive")
    if found.load_w > found.input_w * (1 + GAIN_TOLERANCE):
        raise CombinerLossError(f"the load takes {found.load_w * 1e3:.9g} mW, more than the "
                                f"{found.input_w * 1e3:.9g} mW that the sources feed in")
    return found


def f0_from_spec(path=SPEC):
    try:
        return inputs.load_spec(path)["operation.f0_hz"]
    except inputs.SizingError as error:
        raise CombinerLossError(str(error)) from None


def report(folder, spec=SPEC):
    """(name, value) of every figure and the notes that go with them."""
    f0_hz = f0_from_spec(spec)
    found = powers(read_run(Path(folder) / RAW, f0_hz))
    notes = [f"both inputs driven at {found.drive_v:.6g} V in antiphase at {f0_hz / 1e9:g} GHz; the powers go "
             f"with the square of the drive and the loss does not move with it"]
    lines = [("lead_input_mw", found.lead_w * 1e3), ("lag_input_mw", found.lag_w * 1e3),
             ("input_mw", found.input_w * 1e3), ("load_mw", found.load_w * 1e3), ("loss_db", found.loss_db)]
    return lines, notes


# POST SCRIPT
HELP = "print the combiner's loss from the combiner bench's run in a folder"


def add_arguments(parser):
    post.add_folder(parser)
    parser.add_argument("--spec", type=Path, default=SPEC, help="the design intent that gives f0 (%(default)s)")


def run(args):
    return post.report_figures(COMMAND, args.folder, lambda folder: report(folder, args.spec), CombinerLossError, 6)