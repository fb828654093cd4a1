import argparse
import json
import math
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import jinja2
import numpy as np

from . import corners, measure, simulate

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "branch"
SPIRAL_LIBRARY = ROOT / "models" / "spiral.lib"
TEMPLATE = "pa_branches.cir.j2"
WAVES = "waves.txt"
AC_RAW = "gate.raw"
COMMAND = "phoutphase branch-study"

# BENCH
BRANCHES = ("lead", "lag")
MODES = ("gate", "source")
POWER_CYCLES = 5
STRESS_CYCLES = 10
SAVED_CYCLES = 12                 # written out at the end of the record
MATCH_CORNER = "tt"
MAX_WORKERS = 4
STUDY_CORNERS = ("tt", "ss_hot", "ff_cold", "ff_hot")

# SWEEPS
COARSE_DEG = (5.0, 15.0, 30.0, 45.0, 60.0, 75.0, 90.0, 105.0, 120.0, 135.0, 150.0, 165.0, 175.0)
EDGE_DEG = (0.5, 179.5)           # brackets of a peak at the first or last coarse angle
PHASE_DEG = (30.0, 60.0, 90.0, 120.0, 150.0)
RESOLUTION_DEG = 0.25             # final bracket of every refined angle
GOLDEN_STEPS = 14
BACKOFF_STEPS = 8
STRESS_PEAKS = 3                  # coarse local maxima refined, greatest first
STRESS_NEAR = 0.9                 # a local maximum this close to the greatest is refined too
BACKOFF_DB = 6.0
PERIOD_DEG = 180.0                # the output repeats as theta grows by 180 deg
SIDES = {"below": -1, "above": 1}  # walking from theta_max towards smaller or greater theta

# DRIVE SEARCHES
GAIN_RANGE_DB = 20.0
GAIN_BISECTIONS = 10
HEADROOM_DB = 1.0                 # the stress is read this far above the rated drive
RATE_STEP_DB = 2.0
RATE_BRACKET_STEPS = 8
RATE_BISECTIONS = 6

# SPECIFICATION ROWS
ROWS = ("psat", "de_peak", "de_6db", "gain", "soa")
MODEL_LIMIT_V = 1.6


class StudyError(RuntimeError):
    pass


class PointError(ValueError):
    pass


# DESIGN POINT
@dataclass(frozen=True)
class Device:
    w_um: float
    l_um: float
    ng: int


@dataclass(frozen=True)
class Bias:
    gate_lower_v: float
    gate_upper_v: float | None    # None ties the upper gate's resistor to vdd
    gate_upper_ohm: float
    gate_upper_f: float
    divider_ohm: tuple | None = None  # (top, bottom) from vdd, in place of gate_upper_v
    stack: tuple | None = None    # (rppd from vdd, w_um, ng) into two diode-connected devices, in its place
    gate_lower_by_corner: tuple = ()  # (corner, V) pairs that replace gate_lower_v at their corners
    gate_upper_by_corner: tuple = ()  # the same for gate_upper_v

    def lower_v(self, corner):
        return dict(self.gate_lower_by_corner).get(corner, self.gate_lower_v)

    def upper_v(self, corner):
        return dict(self.gate_upper_by_corner).get(corner, self.gate_upper_v)


@dataclass(frozen=True)
class Unilateral:
    l_h: float
    c_f: float


@dataclass(frozen=True)
class Combiner:
    lc_h: float
    cc_f: float
    block_f: float
    load_ohm: float


@dataclass(frozen=True)
class Match:
    series_f: float
    shunt_h: float


@dataclass(frozen=True)
class Drive:
    mode: str                     # gate or source
    level: float                  # gate amplitude in V, or available power per branch in dBm
    series_ohm: float = 0.0       # gate mode
    source_ohm: float = 0.0       # source mode from here on
    bias_ohm: float = 0.0         # from the bias straight to the gate, or
    feed_ohm: float = 0.0         # from the bias to the foot of the match's shunt inductor, which feeds the gate
    block_f: float = 0.0
    trap_ohm: float = 0.0         # Rt between the shunt inductor and the block, where the feed enters
    stabiliser_ohm: float = 0.0   # in series from the series capacitor to the gate
    match: tuple = ()             # (branch, Match) pairs
    harmonic3_ratio: float = 0.0  # third-harmonic amplitude over the fundamental's, both from one source
    harmonic3_deg: float = 0.0    # its phase against three times the fundamental's; 0 flattens the crest

    def value(self, offset_db):
        if self.mode == "gate":
            return self.level * 10 ** (offset_db / 20)
        return self.level + offset_db

    def amplitude(self, offset_db):
        if self.mode == "gate":
            return self.value(offset_db)
        return measure.source_amplitude(self.value(offset_db), self.source_ohm)

    def available_power(self, offset_db):
        """Available at f0 and, with a third harmonic, at 3 f0 as well."""
        return 1e-3 * 10 ** (self.value(offset_db) / 10) * (1 + self.harmonic3_ratio ** 2)

    def describe(self, offset_db):
        if self.mode == "gate":
            return f"{self.value(offset_db):.4f} V gate amplitude through {self.series_ohm:g} ohm"
        return f"{self.value(offset_db):.2f} dBm available per branch from {self.source_ohm:g} ohm"


@dataclass(frozen=True)
class Point:
    name: str
    source: str
    device: Device
    bias: Bias
    tank: dict                    # branch -> H
    unilateral: Unilateral
    combiner: Combiner
    inductor_q: float
    drive: Drive
    f0: float                     # Hz
    step: float                   # s
    cycles: int
    drain_trap: tuple | None = None   # (L in H, C in F), parallel, between each drain and its tank and combiner
    shunt: dict = field(default_factory=dict)    # branch -> (kind, value), "c" in F or "l" in H, drain to ground
    shunt_block_f: float = 0.0    # in series with a shunt inductor
    spirals: dict = field(default_factory=dict)  # role -> (w_um, s_um, d_um, turns), drawn through the spiral model

    def spiral(self, role):
        """The model's instance parameters of a spiral role, or None where the role stays an ideal inductor."""
        if role not in self.spirals:
            return None
        w_um, s_um, d_um, turns = self.spirals[role]
        return f"w={w_um:.10g}u s={s_um:.10g}u d={d_um:.10g}u nr_r={turns}"

    def loss(self, inductance):
        return 2 * math.pi * self.f0 * inductance / self.inductor_q

    def match(self, branch):
        return dict(self.drive.match).get(branch)


def _numbers(table, name, keys, positive=True, skip=()):
    where = f"[{name}]"
    if not isinstance(table, dict):
        raise PointError(f"no table {where}")
    unknown = sorted(set(table) - set(keys) - set(skip))
    if unknown:
        raise PointError(f"{where} has unknown key {', '.join(unknown)}")
    values = {}
    for key in keys:
        if key not in table:
            raise PointError(f"{where} has no key {key}")
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PointError(f"{where} {key} must be a number, not {value!r}")
        if positive is True or key in positive:
            if not value > 0:
                raise PointError(f"{where} {key} must be positive, not {value:g}")
        values[key] = float(value)
    return values


def _drive(table):
    if not isinstance(table, dict):
        raise PointError("no table [drive]")
    mode = table.get("mode")
    if mode not in MODES:
        raise PointError(f"[drive] mode must be one of {', '.join(MODES)}, not {mode!r}")
    harmonic = {"harmonic3_ratio": 0.0, "harmonic3_deg": 0.0}
    given = [key for key in harmonic if key in table]
    if given:
        harmonic = _numbers({key: table[key] for key in given}, "drive", tuple(harmonic), positive=())
        if harmonic["harmonic3_ratio"] < 0:
            raise PointError(f"[drive] harmonic3_ratio must not be negative, not {harmonic['harmonic3_ratio']:g}")
    extra = tuple(harmonic)
    if mode == "gate":
        values = _numbers(table, "drive", ("amplitude_v", "series_ohm"), skip=("mode",) + extra)
        return Drive(mode, values["amplitude_v"], series_ohm=values["series_ohm"], **harmonic)

    feeds = [key for key in ("bias_kohm", "feed_ohm") if key in table]
    if len(feeds) != 1:
        raise PointError("[drive] needs exactly one of bias_kohm (a resistor to the gate) and feed_ohm "
                         "(a feed through the match's shunt inductor)")
    losses = {}
    given = [key for key in ("trap_ohm", "stabiliser_ohm") if key in table]
    if given:
        losses = _numbers({key: table[key] for key in given}, "drive", tuple(given), positive=())
        negative = [key for key, value in losses.items() if value < 0]
        if negative:
            raise PointError(f"[drive] {negative[0]} must not be negative")
    values = _numbers(table, "drive", ("available_dbm", "source_ohm", feeds[0], "block_pf"),
                      positive=("source_ohm", feeds[0], "block_pf"), skip=("mode", "match") + extra + tuple(given))
    match = ()
    if "match" in table:
        keys = [f"{branch}_{part}" for branch in BRANCHES for part in ("series_pf", "shunt_nh")]
        given = _numbers(table["match"], "drive.match", keys)
        match = tuple((branch, Match(given[f"{branch}_series_pf"] * 1e-12, given[f"{branch}_shunt_nh"] * 1e-9))
                      for branch in BRANCHES)
    return Drive(mode, values["available_dbm"], source_ohm=values["source_ohm"],
                 bias_ohm=values.get("bias_kohm", 0.0) * 1e3, feed_ohm=values.get("feed_ohm", 0.0),
                 block_f=values["block_pf"] * 1e-12, match=match, **losses, **harmonic)


TABLES = ("device", "bias", "tank", "unilateral", "combiner", "passives", "drive", "simulation", "drain_trap",
          "shunt", "spirals")
SPIRAL_ROLES = ("tank_lead", "tank_lag", "unilateral", "combiner", "match")


def _spirals(table):
    if table is None:
        return {}
    if not isinstance(table, dict):
        raise PointError("[spirals] is not a table")
    unknown = sorted(set(table) - set(SPIRAL_ROLES))
    if unknown:
        raise PointError(f"[spirals] has unknown role {', '.join(unknown)}")
    found = {}
    for role, geometry in table.items():
        values = _numbers(geometry, f"spirals.{role}", ("w_um", "s_um", "d_um", "turns"))
        if values["turns"] != int(values["turns"]):
            raise PointError(f"[spirals.{role}] turns must be a whole number, not {values['turns']:g}")
        found[role] = (values["w_um"], values["s_um"], values["d_um"], int(values["turns"]))
    return found
SHUNT_KEYS = {f"{branch}_{unit}": (branch, kind) for branch in BRANCHES for unit, kind in (("pf", "c"), ("nh", "l"))}


def _shunt(table):
    if table is None:
        return {}, 0.0
    if not isinstance(table, dict):
        raise PointError("[shunt] is not a table")
    keys = [key for key in SHUNT_KEYS if key in table]
    values = _numbers(table, "shunt", tuple(keys) + ("block_pf",))
    shunt = {}
    for key in keys:
        branch, kind = SHUNT_KEYS[key]
        if branch in shunt:
            raise PointError(f"[shunt] gives the {branch} branch both a capacitor and an inductor")
        shunt[branch] = (kind, values[key] * (1e-12 if kind == "c" else 1e-9))
    if not shunt:
        raise PointError("[shunt] names no element")
    return shunt, values["block_pf"] * 1e-12


def load_point(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise PointError(f"can't read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise PointError(f"{path} is not valid TOML: {error}") from None
    try:
        unknown = sorted(set(data) - set(TABLES))
        if unknown:
            raise PointError(f"unknown table {', '.join(unknown)}")
        device = _numbers(data.get("device"), "device", ("w_um", "l_um", "ng"))
        if device["ng"] != int(device["ng"]):
            raise PointError(f"[device] ng must be a whole number, not {device['ng']:g}")
        bias_table = data.get("bias")
        upper_to_vdd = isinstance(bias_table, dict) and bias_table.get("gate_upper_v") == "vdd"
        if upper_to_vdd:
            bias_table = {key: (0.0 if key == "gate_upper_v" else value) for key, value in bias_table.items()}
        by_corner = {"gate_lower_v": (), "gate_upper_v": ()}
        for key in by_corner:
            if isinstance(bias_table, dict) and isinstance(bias_table.get(key), dict):
                # a bias network's own value at each corner, the one at tt standing for any other
                given = bias_table[key]
                values = _numbers(given, f"bias.{key}", tuple(given))
                if "tt" not in values:
                    raise PointError(f"[bias.{key}] needs a value at tt")
                unknown = sorted(set(values) - {corner.name for corner in corners.load(ROOT / corners.LIMITS)})
                if unknown:
                    raise PointError(f"[bias.{key}] names {', '.join(unknown)}, not a locked corner")
                by_corner[key] = tuple(sorted(values.items()))
                bias_table = dict(bias_table, **{key: values["tt"]})
        stack = None
        if isinstance(bias_table, dict) and "stack_top_ohm" in bias_table:
            if "gate_upper_v" in bias_table or "divider_top_ohm" in bias_table:
                raise PointError("[bias] gives the upper gates a stack and another bias")
            keys = ("stack_top_ohm", "stack_w_um", "stack_ng")
            values = _numbers({key: bias_table.get(key) for key in keys}, "bias", keys)
            if values["stack_ng"] != int(values["stack_ng"]):
                raise PointError(f"[bias] stack_ng must be a whole number, not {values['stack_ng']:g}")
            stack = (values["stack_top_ohm"], values["stack_w_um"], int(values["stack_ng"]))
            bias_table = {key: value for key, value in bias_table.items() if not key.startswith("stack_")}
            bias_table["gate_upper_v"] = 0.0
        divider = None
        if isinstance(bias_table, dict) and "divider_top_ohm" in bias_table:
            if "gate_upper_v" in bias_table:
                raise PointError("[bias] gives both gate_upper_v and a divider")
            divider = _numbers({key: bias_table.get(key) for key in ("divider_top_ohm", "divider_bottom_ohm")},
                               "bias", ("divider_top_ohm", "divider_bottom_ohm"))
            bias_table = {key: value for key, value in bias_table.items() if not key.startswith("divider_")}
            bias_table["gate_upper_v"] = 0.0
        bias = _numbers(bias_table, "bias", ("gate_lower_v", "gate_upper_v", "gate_upper_ohm", "gate_upper_pf"),
                        positive=("gate_upper_ohm", "gate_upper_pf"))
        tank = _numbers(data.get("tank"), "tank", ("lead_nh", "lag_nh"))
        unilateral = _numbers(data.get("unilateral"), "unilateral", ("l_nh", "c_pf"))
        combiner = _numbers(data.get("combiner"), "combiner", ("lc_nh", "cc_pf", "block_pf", "load_ohm"))
        passives = _numbers(data.get("passives"), "passives", ("inductor_q",))
        simulation = _numbers(data.get("simulation"), "simulation", ("f0_ghz", "step_ps", "cycles"))
        if simulation["cycles"] != int(simulation["cycles"]) or simulation["cycles"] < SAVED_CYCLES:
            raise PointError(f"[simulation] cycles must be a whole number of at least {SAVED_CYCLES}")
        drive = _drive(data.get("drive"))
        trap = None
        if "drain_trap" in data:
            values = _numbers(data["drain_trap"], "drain_trap", ("l_nh", "c_pf"))
            trap = (values["l_nh"] * 1e-9, values["c_pf"] * 1e-12)
        shunt, shunt_block = _shunt(data.get("shunt"))
        spirals = _spirals(data.get("spirals"))
        if spirals and trap:
            raise PointError("[spirals] and [drain_trap] can't be used together")
    except PointError as error:
        raise PointError(f"{path}: {error}") from None

    f0 = simulation["f0_ghz"] * 1e9
    step = simulation["step_ps"] * 1e-12
    per_cycle = 1 / (f0 * step)
    if abs(per_cycle - round(per_cycle)) > 1e-6 * per_cycle:
        raise PointError(f"{path}: [simulation] a period is {per_cycle:.6g} steps, not a whole number")
    return Point(
        name=path.stem, source=path.name,
        device=Device(device["w_um"], device["l_um"], int(device["ng"])),
        bias=Bias(bias["gate_lower_v"], None if upper_to_vdd or divider or stack else bias["gate_upper_v"],
                  bias["gate_upper_ohm"], bias["gate_upper_pf"] * 1e-12,
                  divider_ohm=divider and (divider["divider_top_ohm"], divider["divider_bottom_ohm"]), stack=stack,
                  gate_lower_by_corner=by_corner["gate_lower_v"], gate_upper_by_corner=by_corner["gate_upper_v"]),
        tank={branch: tank[f"{branch}_nh"] * 1e-9 for branch in BRANCHES},
        unilateral=Unilateral(unilateral["l_nh"] * 1e-9, unilateral["c_pf"] * 1e-12),
        combiner=Combiner(combiner["lc_nh"] * 1e-9, combiner["cc_pf"] * 1e-12, combiner["block_pf"] * 1e-12,
                          combiner["load_ohm"]),
        inductor_q=passives["inductor_q"], drive=drive, f0=f0, step=step, cycles=int(simulation["cycles"]),
        drain_trap=trap, shunt=shunt, shunt_block_f=shunt_block, spirals=spirals)


# DECK
def _environment():
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(BENCH), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    environment.filters["number"] = lambda value: f"{value:.10g}"
    return environment


def _series_ohm(point, name, inductance):
    """Loss resistor of an inductor, with Rt where the match's shunt inductor carries it."""
    trap = point.drive.trap_ohm if name.startswith("lmatch_") else 0.0
    return point.loss(inductance) + trap


def inductors(point):
    """Name and inductance of every ideal inductor of the tran deck, each with its loss resistor."""
    found = [] if "combiner" in point.spirals else [("lcomb", point.combiner.lc_h)]
    for branch in BRANCHES:
        if f"tank_{branch}" not in point.spirals:
            found.append((f"ltank_{branch}", point.tank[branch]))
        if "unilateral" not in point.spirals:
            found.append((f"lunil_{branch}", point.unilateral.l_h))
        if point.drain_trap:
            found.append((f"ltrap_{branch}", point.drain_trap[0]))
        if point.shunt.get(branch, ("c",))[0] == "l":
            found.append((f"lshunt_{branch}", point.shunt[branch][1]))
        if point.drive.mode == "source" and point.match(branch) is not None and "match" not in point.spirals:
            found.append((f"lmatch_{branch}", point.match(branch).shunt_h))
    return found


def spiral_terms(point):
    """(name, current, from node, to node) of every spiral drawn through the model, for its mean v i."""
    found = []
    if "combiner" in point.spirals:
        found.append(("lcomb", "i(vlcomb)", "v(drain_lead)", "v(out)"))
    for branch in BRANCHES:
        if f"tank_{branch}" in point.spirals:
            found.append((f"ltank_{branch}", f"i(vltank_{branch})", "v(vdd)", f"v(drain_{branch})"))
        if "unilateral" in point.spirals:
            found.append((f"lunil_{branch}", f"i(vlunil_{branch})", f"v(gate_{branch})", f"v(unil_{branch}_b)"))
        if point.drive.mode == "source" and "match" in point.spirals:
            found.append((f"lmatch_{branch}", f"i(vlmatch_{branch})", f"v(gate_{branch})",
                          f"v(match_{branch}_b)"))
    return found


def vectors(point):
    names = ["v(load)", "i(vdd)"]
    for branch in BRANCHES:
        names += [f"v(gate_{branch})", f"v(mid_{branch})", f"v(upper_{branch})", f"v(drain_{branch})"]
        names += [f"v(in_{branch})", f"i(vin_{branch})"]
        if point.drive.mode == "source":
            names.append(f"v(source_{branch})")
    names += [f"i({name})" for name, _ in inductors(point)]
    for _, current, first, second in spiral_terms(point):
        names += [vector for vector in (current, first, second) if vector not in names]
    return names


def render(point, corner, theta_deg=90.0, offset_db=0.0, analysis="tran", probe=None, crosscheck=None):
    if analysis == "ac" and (point.drive.mode != "source" or probe not in BRANCHES):
        raise StudyError("the .ac run sizes the input match of one branch in source drive")
    if analysis == "tran" and point.drive.mode == "source" and any(point.match(branch) is None for branch in BRANCHES):
        raise StudyError(f"{point.name}: the input match is not sized")
    phases = {"lead": theta_deg, "lag": -theta_deg}
    branches = [{"name": branch, "phase_deg": f"{phases[branch]:.10g}", "tank_h": point.tank[branch],
                 "tank_spiral": point.spiral(f"tank_{branch}"),
                 "match": point.match(branch), "shunt": point.shunt.get(branch),
                 "harmonic3_deg": f"{3 * phases[branch] + point.drive.harmonic3_deg:.10g}",
                 "node": f"node_{branch}" if point.drain_trap else f"drain_{branch}"} for branch in BRANCHES]
    period = 1 / point.f0
    stop = point.cycles * period
    title = (f"phoutphase branch bench, {point.name} at {corner.name}: theta {theta_deg:.4f} deg, "
             f"{point.drive.describe(offset_db)}" if analysis == "tran" else
             f"phoutphase branch bench, {point.name} at {corner.name}: input impedance of the {probe} gate")
    template = _environment().get_template(TEMPLATE)
    return template.render(
        title=title, command=COMMAND, point=point, corner=corner, analysis=analysis, probe=probe,
        branches=branches, drive=f"{point.drive.amplitude(offset_db):.10g}", f0=f"{point.f0:.10g}",
        harmonic3=f"{point.drive.harmonic3_ratio * point.drive.amplitude(offset_db):.10g}",
        f3=f"{3 * point.f0:.10g}",
        loss=lambda inductance: f"{point.loss(inductance):.10g}",
        step=f"{point.step:.10g}", stop=f"{stop:.10g}", start=f"{stop - SAVED_CYCLES * period:.10g}",
        crosscheck=crosscheck, output=AC_RAW if analysis == "ac" else WAVES, vectors=vectors(point),
        spiral_library=SPIRAL_LIBRARY if point.spirals else None)


# ONE RUN
@dataclass(frozen=True)
class Sample:
    theta_deg: float
    offset_db: float
    output_power: float           # W, fundamental into the load
    supply_power: float           # W, from vdd
    input_power: float            # W at f0, into both gates (gate drive) or available from both sources
    delivered_power: float        # W at f0, into both gates or into both matches
    delivered_mean_power: float   # W, mean of v i at the same place, harmonics included
    drain_lead: complex           # V, peak phasors
    drain_lag: complex
    stresses: tuple
    seconds: float
    inductor_losses: tuple = ()   # (name, W) of every inductor's series resistor

    @property
    def efficiency(self):
        return measure.efficiency(self.output_power, self.supply_power)

    @property
    def output_dbm(self):
        return measure.dbm(self.output_power)

    @property
    def phase_error_deg(self):
        return measure.phase_error(self.drain_lead, self.drain_lag, self.theta_deg)

    @property
    def worst(self):
        return measure.worst_stress(self.stresses)


def measure_sample(waves, point, corner, theta_deg, offset_db, seconds=0.0):
    time_s = waves.time
    f0 = point.f0
    output_power = measure.fundamental_power(time_s, waves["v(load)"], f0, POWER_CYCLES, point.combiner.load_ohm)
    supply_power = measure.supply_power(time_s, corner.vdd, waves["i(vdd)"], f0, POWER_CYCLES)

    # The current into a source's positive node flows out of the branch's input.
    into = "gate" if point.drive.mode == "gate" else "source"
    delivered = sum(measure.fundamental_flow(time_s, waves[f"v({into}_{branch})"], -waves[f"i(vin_{branch})"], f0,
                                             POWER_CYCLES) for branch in BRANCHES)
    delivered_mean = sum(measure.average_power(time_s, waves[f"v({into}_{branch})"], -waves[f"i(vin_{branch})"], f0,
                                               POWER_CYCLES) for branch in BRANCHES)
    if point.drive.mode == "gate":
        input_power = delivered
    else:
        input_power = 2 * point.drive.available_power(offset_db)

    devices = {}
    for branch in BRANCHES:
        devices[f"{branch} lower"] = (waves[f"v(mid_{branch})"], waves[f"v(gate_{branch})"], 0.0)
        devices[f"{branch} upper"] = (waves[f"v(drain_{branch})"], waves[f"v(upper_{branch})"],
                                      waves[f"v(mid_{branch})"])
    return Sample(theta_deg, offset_db, output_power, supply_power, input_power, delivered, delivered_mean,
                  complex(measure.phasor(time_s, waves["v(drain_lead)"], f0, POWER_CYCLES)),
                  complex(measure.phasor(time_s, waves["v(drain_lag)"], f0, POWER_CYCLES)),
                  measure.terminal_stress(time_s, devices, f0, STRESS_CYCLES), seconds,
                  tuple((name, _series_ohm(point, name, inductance) * measure.average_power(
                      time_s, waves[f"i({name})"], waves[f"i({name})"], f0, POWER_CYCLES))
                      for name, inductance in inductors(point)) +
                  tuple((name, measure.average_power(time_s, waves[first] - waves[second], waves[current], f0,
                                                     POWER_CYCLES) + _trap_loss(point, name, waves[current], time_s))
                        for name, current, first, second in spiral_terms(point)))


def _trap_loss(point, name, current, time_s):
    """Rt carries the match spiral's current, and its loss goes with the spiral's, as with the ideal one."""
    if not name.startswith("lmatch_"):
        return 0.0
    return point.drive.trap_ohm * measure.average_power(time_s, current, current, point.f0, POWER_CYCLES)


def _tag(value):
    return f"{value:+09.4f}".replace("+", "p").replace("-", "m").replace(".", "_")


class Runner:
    """Runs bench decks on a pool of at most MAX_WORKERS ngspice processes, each in its own folder.

    A run asked for twice is simulated once. Waveform files are removed once measured unless keep_waves is set,
    and every folder keeps its deck, so a run can be repeated by hand.
    """

    def __init__(self, point, build, workers=MAX_WORKERS, keep_waves=False):
        self.point = point
        self.build = Path(build) / point.name
        self.pool = ThreadPoolExecutor(max_workers=min(workers, MAX_WORKERS))
        self.keep_waves = keep_waves
        self.spiceinit = corners.spiceinit()
        self.futures = {}
        self.lock = threading.Lock()

    def close(self):
        self.pool.shutdown(wait=True, cancel_futures=True)

    def folder(self, corner, theta_deg, offset_db):
        return self.build / corner.name / f"drive_{_tag(offset_db)}_theta_{_tag(theta_deg)}"

    def submit(self, corner, theta_deg, offset_db):
        key = (corner.name, round(theta_deg, 4), round(offset_db, 4))
        with self.lock:
            if key not in self.futures:
                self.futures[key] = self.pool.submit(self._run, corner, key[1], key[2])
            return self.futures[key]

    def sample(self, corner, theta_deg, offset_db):
        return self.submit(corner, theta_deg, offset_db).result()

    def samples(self, corner, thetas, offset_db):
        futures = [self.submit(corner, theta, offset_db) for theta in thetas]
        return [future.result() for future in futures]

    @property
    def runs(self):
        return len(self.futures)

    def seconds(self):
        done = [future.result().seconds for future in self.futures.values()
                if future.done() and future.exception() is None]
        return float(np.median(done)) if done else float("nan")

    def _run(self, corner, theta_deg, offset_db):
        folder = self.folder(corner, theta_deg, offset_db)
        deck = render(self.point, corner, theta_deg, offset_db)
        start = time.perf_counter()
        files = simulate.run(deck, folder, [WAVES], files={".spiceinit": self.spiceinit})
        seconds = time.perf_counter() - start
        try:
            waves = measure.read_wrdata(files[WAVES])
            return measure_sample(waves, self.point, corner, theta_deg, offset_db, seconds)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{folder}: {error}") from None
        finally:
            if not self.keep_waves:
                files[WAVES].unlink(missing_ok=True)


# INPUT MATCH
def gate_impedance(point, corner, branch, build):
    folder = Path(build) / point.name / corner.name / f"ac_{branch}"
    deck = render(point, corner, analysis="ac", probe=branch)
    files = simulate.run(deck, folder, [AC_RAW], files={".spiceinit": corners.spiceinit()})
    # spicelib and scipy are imported where they are used, so the post scripts that take this module's
    # constants start in a fraction of a second.
    from spicelib import RawRead
    try:
        raw = RawRead(files[AC_RAW], verbose=False)
        frequency = np.real(raw.get_trace("frequency").get_wave())
        voltage = raw.get_trace(f"v(gate_{branch})").get_wave()
    except Exception as error:          # spicelib raises bare exceptions on a bad file
        raise StudyError(f"{files[AC_RAW]}: can't read the .ac result ({error})") from None
    if frequency.size != 1 or not math.isclose(frequency[0], point.f0, rel_tol=1e-9):
        raise StudyError(f"{files[AC_RAW]}: expected one point at {point.f0:g} Hz")
    # 1 A into the gate, so the gate voltage is the impedance.
    return complex(voltage[0])


def size_match(point, impedance, source_ohm):
    """Series capacitor and shunt inductor that bring the gate impedance to source_ohm at f0.

    The shunt arm is the inductor at the point's Q in series with the DC block. Of the two inductors that
    give the right real part, the smaller leaves the node inductive, which the series capacitor cancels.
    """
    from scipy.optimize import brentq

    omega = 2 * math.pi * point.f0
    block = point.drive.block_f

    def node(inductance):
        shunt = point.loss(inductance) + point.drive.trap_ohm + 1j * (omega * inductance - 1 / (omega * block))
        return point.drive.stabiliser_ohm + 1 / (1 / impedance + 1 / shunt)

    def excess(inductance):
        return node(inductance).real - source_ohm

    # Start above the block's own resonance, where the arm first turns inductive.
    grid = np.geomspace(1.001 / (omega ** 2 * block), 100e-9, 2000)
    values = np.array([excess(inductance) for inductance in grid])
    crossings = [index for index in range(grid.size - 1) if values[index] < 0 <= values[index + 1]]
    for index in crossings:
        inductance = brentq(excess, grid[index], grid[index + 1], xtol=1e-18, rtol=1e-12)
        reactance = node(inductance).imag
        if reactance > 0:
            return Match(1 / (omega * reactance), inductance)
    raise StudyError(f"a high-pass L match can't bring the gate's {impedance.real:.3g}{impedance.imag:+.3g}j ohm "
                     f"to {source_ohm:g} ohm")


def with_match(point, build):
    if point.drive.mode != "source" or all(point.match(branch) for branch in BRANCHES):
        return point, {}
    corner = corners.pick(corners.load(ROOT / corners.LIMITS), [MATCH_CORNER])[0]
    impedances = {branch: gate_impedance(point, corner, branch, build) for branch in BRANCHES}
    match = tuple((branch, size_match(point, impedances[branch], point.drive.source_ohm)) for branch in BRANCHES)
    return replace(point, drive=replace(point.drive, match=match)), impedances


# SWEEPS
def _golden(evaluate, low, high):
    """Greatest of evaluate over [low, high], narrowed by golden section to RESOLUTION_DEG."""
    ratio = (math.sqrt(5) - 1) / 2
    steps = max(0, math.ceil(math.log(RESOLUTION_DEG / (high - low)) / math.log(ratio)))
    if steps > GOLDEN_STEPS:
        raise StudyError(f"a bracket of {high - low:g} deg needs {steps} golden-section steps, "
                         f"more than {GOLDEN_STEPS}")
    inner_low = high - ratio * (high - low)
    inner_high = low + ratio * (high - low)
    value_low, value_high = evaluate(inner_low), evaluate(inner_high)
    for _ in range(steps):
        if value_low >= value_high:
            high, inner_high, value_high = inner_high, inner_low, value_low
            inner_low = high - ratio * (high - low)
            value_low = evaluate(inner_low)
        else:
            low, inner_low, value_low = inner_low, inner_high, value_high
            inner_high = low + ratio * (high - low)
            value_high = evaluate(inner_high)


def stress_size(sample):
    return abs(sample.worst.voltage)


class Sweep:
    """Every angle run at one corner and one drive, coarse first, then refined where a figure is read."""

    def __init__(self, runner, corner, offset_db):
        self.runner = runner
        self.corner = corner
        self.offset_db = offset_db
        self.taken = {}

    def add(self, thetas):
        found = self.runner.samples(self.corner, thetas, self.offset_db)
        for sample in found:
            self.taken[sample.theta_deg] = sample
        return found

    def at(self, theta_deg):
        return self.add([theta_deg])[0]

    def ordered(self):
        return [self.taken[theta] for theta in sorted(self.taken)]

    def coarse(self):
        return self.add(COARSE_DEG)

    def bracket(self, theta_deg):
        thetas = sorted(self.taken)
        index = thetas.index(theta_deg)
        low = thetas[index - 1] if index > 0 else EDGE_DEG[0]
        high = thetas[index + 1] if index < len(thetas) - 1 else EDGE_DEG[1]
        return low, high

    def refine(self, key, theta_deg):
        """Refine a maximum of key found at theta_deg and return the best sample near it."""
        low, high = self.bracket(theta_deg)
        _golden(lambda theta: key(self.at(theta)), low, high)
        return max((sample for sample in self.ordered() if low <= sample.theta_deg <= high), key=key)

    def peak(self, key):
        if not self.taken:
            self.coarse()
        best = max(self.ordered(), key=key)
        return self.refine(key, best.theta_deg)

    def arrays(self):
        samples = self.ordered()
        return (np.array([sample.theta_deg for sample in samples]),
                np.array([sample.output_power for sample in samples]),
                np.array([sample.efficiency for sample in samples]))

    def crossing(self, side):
        theta, power, eta = self.arrays()
        if theta.size < 2:
            return None
        return measure.side_crossing(theta, power, eta, BACKOFF_DB, SIDES[side], PERIOD_DEG)

    def neighbours(self, angle):
        """Taken angles either side of an angle that may lie a period below or above the sweep."""
        thetas = sorted(self.taken)
        repeated = [theta + shift for shift in (-PERIOD_DEG, 0.0, PERIOD_DEG) for theta in thetas]
        return max(theta for theta in repeated if theta <= angle), min(theta for theta in repeated if theta >= angle)

    def backoff(self, side):
        """Crossing of Psat - 6 dB walking from the peak towards side, bisected down to RESOLUTION_DEG, or None.

        The walk wraps round the period of the output, so the angle may lie below 0 or above 180 deg.
        """
        for _ in range(BACKOFF_STEPS):
            found = self.crossing(side)
            if found is None:
                return None
            low, high = self.neighbours(found[0])
            if high - low <= RESOLUTION_DEG:
                return found
            self.at(((low + high) / 2) % PERIOD_DEG)
        raise StudyError(f"{self.corner.name}: the back-off crossing is not within {RESOLUTION_DEG} deg "
                         f"after {BACKOFF_STEPS} bisections")

    def side_crossings(self):
        """Crossings below and above theta_max, each refined on its own."""
        return {side: self.backoff(side) for side in SIDES}

    def stress_peak(self):
        """Refine every coarse local maximum of the worst terminal voltage near the greatest; return the worst."""
        if not self.taken:
            self.coarse()
        samples = self.ordered()
        size = [stress_size(sample) for sample in samples]
        local = [index for index in range(len(samples))
                 if (index == 0 or size[index] >= size[index - 1])
                 and (index == len(samples) - 1 or size[index] >= size[index + 1])]
        local = sorted(local, key=lambda index: -size[index])
        chosen = [index for index in local if size[index] >= STRESS_NEAR * max(size)][:STRESS_PEAKS]
        return max((self.refine(stress_size, samples[index].theta_deg) for index in chosen), key=stress_size)


# FIGURES OF ONE CORNER
@dataclass
class Figures:
    corner: corners.Corner
    offset_db: float
    sweep: Sweep
    stress_sweep: Sweep
    theta_max: Sample
    efficiency_peak: Sample
    backoff: tuple | None         # (theta_deg, efficiency) or None
    sides: dict
    gain: dict
    stress: Sample
    phase: list = field(default_factory=list)

    @property
    def output_range_db(self):
        power = [sample.output_power for sample in self.sweep.ordered()]
        return 10 * math.log10(max(power) / min(power))

    def device_stress(self):
        """Worst of each device and pair over the stress sweep, with its angle."""
        worst = measure.greatest_by_pair((sample.theta_deg, sample.stresses) for sample in self.stress_sweep.ordered())
        return {key: (stress, theta) for key, (theta, stress) in worst.items()}


def gain_at(runner, corner, theta_deg, offset_db, psat_dbm):
    """Transducer gain with both drives lowered until the output is Psat - 6 dB at theta_deg."""
    target = psat_dbm - BACKOFF_DB
    low, high = offset_db - GAIN_RANGE_DB, offset_db
    below = runner.sample(corner, theta_deg, low)
    if below.output_dbm > target:
        raise StudyError(f"{corner.name}: the output is still {below.output_dbm:.2f} dBm with the drive "
                         f"{GAIN_RANGE_DB:g} dB down, above Psat - {BACKOFF_DB:g} dB")
    above = runner.sample(corner, theta_deg, high)
    for _ in range(GAIN_BISECTIONS):
        middle = runner.sample(corner, theta_deg, (low + high) / 2)
        if middle.output_dbm > target:
            high, above = middle.offset_db, middle
        else:
            low, below = middle.offset_db, middle
    fraction = (target - below.output_dbm) / (above.output_dbm - below.output_dbm)
    sample = runner.sample(corner, theta_deg, low + fraction * (high - low))
    mean = sample.delivered_mean_power
    return {"offset_db": sample.offset_db, "output_dbm": sample.output_dbm,
            "input_dbm": measure.dbm(sample.input_power),
            "gain_db": measure.db_difference(sample.output_power, sample.input_power),
            "gain_over_mean_input_db": measure.db_difference(sample.output_power, mean) if mean > 0 else None}


def corner_figures(runner, corner, offset_db):
    sweep = Sweep(runner, corner, offset_db)
    stress_sweep = Sweep(runner, corner, offset_db + HEADROOM_DB)
    sweep.coarse()
    stress_sweep.coarse()
    theta_max = sweep.peak(lambda sample: sample.output_power)
    efficiency_peak = sweep.peak(lambda sample: sample.efficiency)
    sides = sweep.side_crossings()
    # A sample taken while refining the crossings may lie a hair above a refined peak.
    theta_max = max(sweep.ordered(), key=lambda sample: sample.output_power)
    efficiency_peak = max(sweep.ordered(), key=lambda sample: sample.efficiency)
    backoff = measure.first_crossing(theta_max.theta_deg, sides.values())
    gain = gain_at(runner, corner, theta_max.theta_deg, offset_db, theta_max.output_dbm)
    stress = stress_sweep.stress_peak()
    phase = [(theta, sweep.taken[theta].phase_error_deg) for theta in PHASE_DEG]
    return Figures(corner, offset_db, sweep, stress_sweep, theta_max, efficiency_peak, backoff, sides, gain,
                   stress, phase)


# RATED DRIVE
def stress_at(runner, corner, offset_db):
    return Sweep(runner, corner, offset_db).stress_peak()


def allowed_offset(runner, corner, limit=MODEL_LIMIT_V):
    """Greatest drive offset, to within 2 dB / 2^RATE_BISECTIONS, whose stress HEADROOM_DB above stays within limit."""
    def passes(offset_db):
        return measure.within(stress_at(runner, corner, offset_db + HEADROOM_DB).worst.voltage, limit)

    low = high = None
    offset_db = 0.0
    for _ in range(RATE_BRACKET_STEPS):
        if passes(offset_db):
            low = offset_db
            if high is not None:
                break
            offset_db += RATE_STEP_DB
        else:
            high = offset_db
            if low is not None:
                break
            offset_db -= RATE_STEP_DB
    if low is None or high is None:
        raise StudyError(f"{corner.name}: no drive within {RATE_BRACKET_STEPS} steps of {RATE_STEP_DB:g} dB "
                         f"brackets the {limit:g} V limit")
    for _ in range(RATE_BISECTIONS):
        middle = (low + high) / 2
        if passes(middle):
            low = middle
        else:
            high = middle
    return low, stress_at(runner, corner, low + HEADROOM_DB)


def rate(runner, all_corners):
    with ThreadPoolExecutor(max_workers=len(all_corners)) as coordinators:
        found = list(coordinators.map(lambda corner: allowed_offset(runner, corner), all_corners))
    allowed = {corner.name: result for corner, result in zip(all_corners, found)}
    least = min(all_corners, key=lambda corner: allowed[corner.name][0])
    return allowed[least.name][0], least.name, allowed


# SPECIFICATION LIMITS
def spec_limits(path=None):
    path = Path(path) if path else ROOT / corners.LIMITS
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"can't read the limits in {path}: {error}") from None
    rows = {row.get("name"): row for row in data.get("spec", []) if not row.get("stretch")}
    missing = [name for name in ROWS if name not in rows]
    if missing:
        raise StudyError(f"{path} has no row {', '.join(missing)}")
    return {name: (rows[name].get("min"), rows[name].get("max")) for name in ROWS}


def verdict(value, limits):
    if value is None:
        return "misses"
    low, high = limits
    if low is not None and value < low - measure.LIMIT_TOLERANCE:
        return "misses"
    if high is not None and value > high + measure.LIMIT_TOLERANCE:
        return "misses"
    return "meets"


# STUDY
@dataclass
class Study:
    point: Point
    impedances: dict
    rated: tuple | None           # (offset_db, corner name, {corner: (offset_db, Sample)})
    figures: list
    runs: int
    workers: int
    run_seconds: float
    seconds: float


def study(point, chosen, build="build/branch", workers=MAX_WORKERS, rated=False, keep_waves=False):
    start = time.perf_counter()
    point, impedances = with_match(point, build)
    runner = Runner(point, build, workers, keep_waves)
    try:
        rating = rate(runner, corners.load(ROOT / corners.LIMITS)) if rated else None
        offset_db = rating[0] if rating else 0.0
        with ThreadPoolExecutor(max_workers=len(chosen)) as coordinators:
            figures = list(coordinators.map(lambda corner: corner_figures(runner, corner, offset_db), chosen))
    finally:
        runner.close()
    return Study(point, impedances, rating, figures, runner.runs, min(workers, MAX_WORKERS), runner.seconds(),
                 time.perf_counter() - start)


# REPORT
LOSS_GROUPS = (("tanks", "ltank_"), ("unilateral", "lunil_"), ("combiner", "lcomb"), ("traps", "ltrap_"),
               ("shunts", "lshunt_"), ("match", "lmatch_"))


def power_balance(sample):
    """Where the supply and drive power go, in W: each inductor group, the output, and the rest.

    The rest is the devices' dissipation with the harmonics into the load and the bias resistors; it is taken as
    what the supply and the drive deliver less the output and the inductor losses.
    """
    losses = dict(sample.inductor_losses)
    balance = {name: sum(value for key, value in losses.items() if key.startswith(prefix))
               for name, prefix in LOSS_GROUPS if any(key.startswith(prefix) for key in losses)}
    balance["output"] = sample.output_power
    balance["devices and the rest"] = (sample.supply_power + sample.delivered_mean_power - sample.output_power
                                       - sum(losses.values()))
    return balance


def nearest(sweep, theta_deg):
    return min(sweep.ordered(), key=lambda sample: abs(sample.theta_deg - theta_deg))


def _balance_text(sample):
    balance = power_balance(sample)
    parts = ", ".join(f"{name} {1e3 * value:.2f}" for name, value in balance.items())
    return (f"at {sample.theta_deg:.2f} deg, supply {1e3 * sample.supply_power:.2f} and drive "
            f"{1e3 * sample.delivered_mean_power:.2f} mW go to: {parts} mW")


def _stress_text(stress, theta_deg):
    return f"{stress.voltage:+.3f} V at {theta_deg:.2f} deg"


def print_report(result, limits, stream=None):
    stream = stream or sys.stdout
    point = result.point
    drive = point.drive

    def line(text=""):
        print(text, file=stream)

    inductors = (f"inductors at Q = {point.inductor_q:g}" if not point.spirals else
                 f"{', '.join(sorted(point.spirals))} through the spiral model, other inductors at Q = "
                 f"{point.inductor_q:g}")
    line(f"branch study {point.name} ({point.source}): {drive.mode} drive, {inductors}")
    if drive.mode == "source":
        for branch in BRANCHES:
            match = point.match(branch)
            impedance = result.impedances.get(branch)
            sized = (f", sized at {MATCH_CORNER} from the gate's {impedance.real:.2f}{impedance.imag:+.2f}j ohm"
                     if impedance is not None else ", as given")
            line(f"  {branch} match: series {match.series_f * 1e12:.4f} pF, shunt {match.shunt_h * 1e9:.4f} nH"
                 f"{sized}")
    if result.rated:
        offset_db, least, allowed = result.rated
        line(f"rated drive {drive.describe(offset_db)}, set by {least}; the stress is read "
             f"{HEADROOM_DB:g} dB above it")
        for name, (allowed_db, sample) in allowed.items():
            worst = sample.worst
            line(f"  {name:<15} allows {drive.describe(allowed_db)}: {worst.device} {worst.pair} "
                 f"{_stress_text(worst, sample.theta_deg)} at {HEADROOM_DB:g} dB above")
    else:
        line(f"drive {drive.describe(0.0)} as the point gives it; the stress is read {HEADROOM_DB:g} dB above it")

    for item in result.figures:
        corner = item.corner
        line()
        line(f"corner {corner.name} ({corner.vdd:g} V, {corner.temp:g} C)")
        psat = item.theta_max.output_dbm
        line(f"  Psat                 {psat:7.2f} dBm at theta_max {item.theta_max.theta_deg:.2f} deg   "
             f"{verdict(psat, limits['psat'])}")
        de_peak = 100 * item.efficiency_peak.efficiency
        line(f"  peak DE              {de_peak:7.2f} %   at {item.efficiency_peak.theta_deg:.2f} deg   "
             f"{verdict(de_peak, limits['de_peak'])}")
        if item.backoff is None:
            line(f"  DE at Psat - 6 dB      no crossing, output range over theta {item.output_range_db:.1f} dB   "
                 f"misses")
        else:
            de_6db = 100 * item.backoff[1]
            side = "below" if item.backoff[0] < item.theta_max.theta_deg else "above"
            line(f"  DE at Psat - 6 dB    {de_6db:7.2f} %   at {item.backoff[0] % PERIOD_DEG:.2f} deg "
                 f"({side} theta_max, the nearer crossing)   "
                 f"{verdict(de_6db, limits['de_6db'])}")
            other = item.sides["above" if side == "below" else "below"]
            if other is not None:
                line(f"    other side         {100 * other[1]:7.2f} %   at {other[0] % PERIOD_DEG:.2f} deg")
            line(f"    output range over theta {item.output_range_db:.1f} dB")
        gain = item.gain
        line(f"  gain                 {gain['gain_db']:7.2f} dB  at {drive.describe(gain['offset_db'])}, output "
             f"{gain['output_dbm']:.2f} dBm, input {gain['input_dbm']:.2f} dBm   "
             f"{verdict(gain['gain_db'], limits['gain'])}")
        if gain["gain_over_mean_input_db"] is not None:
            line(f"    over the mean power delivered, harmonics included, {gain['gain_over_mean_input_db']:.2f} dB")
        phases = ", ".join(f"{error:+.1f} at {theta:g}" for theta, error in item.phase)
        line(f"  drain phase - 2 theta (deg at deg): {phases}")
        line(f"  power at theta_max {_balance_text(item.theta_max)}")
        if item.backoff is not None:
            line(f"  power near 6 dB back-off {_balance_text(nearest(item.sweep, item.backoff[0] % PERIOD_DEG))}")
        worst = item.stress.worst
        line(f"  worst terminal at {drive.describe(item.offset_db + HEADROOM_DB)}: {worst.device} {worst.pair} "
             f"{_stress_text(worst, item.stress.theta_deg)}   {verdict(abs(worst.voltage), limits['soa'])}")
        table = item.device_stress()
        line(f"    {'device':<12}" + "".join(f"{pair:>26}" for pair, _, _ in measure.PAIRS))
        for device in sorted({device for device, _ in table}):
            cells = "".join(f"{_stress_text(*table[(device, pair)]):>26}" for pair, _, _ in measure.PAIRS)
            line(f"    {device:<12}{cells}")
    line()
    line(f"{result.runs} ngspice runs on {result.workers} workers in {result.seconds:.0f} s, "
         f"median run {result.run_seconds:.2f} s")


def _sample_record(sample):
    worst = sample.worst
    return {"theta_deg": sample.theta_deg, "offset_db": sample.offset_db, "output_dbm": sample.output_dbm,
            "supply_w": sample.supply_power, "efficiency_pct": 100 * sample.efficiency,
            "input_dbm": measure.dbm(sample.input_power), "delivered_dbm": measure.dbm(sample.delivered_power),
            "delivered_mean_dbm": measure.dbm(sample.delivered_mean_power),
            "phase_error_deg": sample.phase_error_deg,
            "balance_w": power_balance(sample),
            "worst": {"device": worst.device, "pair": worst.pair, "voltage_v": worst.voltage, "time_s": worst.time},
            "run_s": sample.seconds}


def record(result, limits, command):
    point = result.point
    figures = []
    for item in result.figures:
        worst = item.stress.worst
        de_6db = None if item.backoff is None else 100 * item.backoff[1]
        figures.append({
            "corner": item.corner.name, "vdd_v": item.corner.vdd, "temp_c": item.corner.temp,
            "drive": point.drive.value(item.offset_db),
            "psat_dbm": item.theta_max.output_dbm, "theta_max_deg": item.theta_max.theta_deg,
            "de_peak_pct": 100 * item.efficiency_peak.efficiency, "de_peak_theta_deg": item.efficiency_peak.theta_deg,
            "de_6db_pct": de_6db, "backoff_theta_deg": None if item.backoff is None else item.backoff[0] % PERIOD_DEG,
            "crossings": {side: None if found is None else {"theta_deg": found[0] % PERIOD_DEG, "de_pct": 100 * found[1]}
                          for side, found in item.sides.items()},
            "output_range_db": item.output_range_db,
            "gain": item.gain,
            "phase_error_deg": {f"{theta:g}": error for theta, error in item.phase},
            "stress": {"drive": point.drive.value(item.offset_db + HEADROOM_DB), "theta_deg": item.stress.theta_deg,
                       "device": worst.device, "pair": worst.pair, "voltage_v": worst.voltage,
                       "devices": [{"device": stress.device, "pair": stress.pair, "voltage_v": stress.voltage,
                                    "time_s": stress.time, "theta_deg": theta}
                                   for (stress, theta) in item.device_stress().values()]},
            "verdicts": {"psat": verdict(item.theta_max.output_dbm, limits["psat"]),
                         "de_peak": verdict(100 * item.efficiency_peak.efficiency, limits["de_peak"]),
                         "de_6db": verdict(de_6db, limits["de_6db"]),
                         "gain": verdict(item.gain["gain_db"], limits["gain"]),
                         "soa": verdict(abs(worst.voltage), limits["soa"])},
            "sweep": [_sample_record(sample) for sample in item.sweep.ordered()],
            "stress_sweep": [_sample_record(sample) for sample in item.stress_sweep.ordered()],
        })
    drive = point.drive
    rated = None
    if result.rated:
        offset_db, least, allowed = result.rated
        rated = {"drive": drive.value(offset_db), "set_by": least,
                 "allowed": {name: {"drive": drive.value(allowed_db), "theta_deg": sample.theta_deg,
                                    "device": sample.worst.device, "pair": sample.worst.pair,
                                    "voltage_v": sample.worst.voltage}
                             for name, (allowed_db, sample) in allowed.items()}}
    return {
        "made_by": command,
        "point": point.source, "mode": drive.mode,
        "drive_unit": "V gate amplitude" if drive.mode == "gate" else "dBm available per branch",
        "match": {branch: {"series_pf": point.match(branch).series_f * 1e12,
                           "shunt_nh": point.match(branch).shunt_h * 1e9,
                           "gate_ohm": ([result.impedances[branch].real, result.impedances[branch].imag]
                                        if branch in result.impedances else None)}
                  for branch in BRANCHES} if drive.mode == "source" else None,
        "limits": {name: {"min": low, "max": high} for name, (low, high) in limits.items()},
        "rated": rated, "corners": figures,
        "runs": result.runs, "workers": result.workers, "median_run_s": result.run_seconds,
        "seconds": result.seconds,
    }


# COMMAND LINE
HELP = "run the branch study of a design point on the project's own two-branch bench"


def corner_list(text):
    names = [name.strip() for name in text.split(",")]
    if not all(names):
        raise argparse.ArgumentTypeError(f"{text!r} is not a comma-separated list of corner names")
    try:
        return corners.pick(corners.load(ROOT / corners.LIMITS), names)
    except corners.CornerError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def point_file(text):
    try:
        return load_point(text)
    except PointError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def add_arguments(parser):
    parser.add_argument("point", type=point_file, help="the design point, a TOML file (benches/branch/points/)")
    parser.add_argument("--corners", type=corner_list, default=",".join(STUDY_CORNERS),
                        help="locked corners to report, comma-separated (default: %(default)s)")
    parser.add_argument("--workers", type=int, default=MAX_WORKERS, help=f"ngspice runs at once, at most {MAX_WORKERS}")
    parser.add_argument("--build-dir", default="build/branch", help="parent of the run folders and the JSON")
    parser.add_argument("--rate", action="store_true",
                        help="find the rated drive over all six locked corners first and report at it")


def run(args):
    if not 1 <= args.workers <= MAX_WORKERS:
        print(f"branch-study: --workers must lie between 1 and {MAX_WORKERS}, not {args.workers}", file=sys.stderr)
        return 2
    chosen = args.corners
    command = " ".join([COMMAND, args.point.source] + (["--rate"] if args.rate else []) +
                       ["--corners", ",".join(corner.name for corner in chosen)])
    try:
        limits = spec_limits()
        result = study(args.point, chosen, args.build_dir, args.workers, args.rate)
    except (StudyError, simulate.SimulationError, measure.MeasureError, corners.CornerError, OSError) as error:
        print(f"branch-study: {error}", file=sys.stderr)
        return 1
    print_report(result, limits)
    out = Path(args.build_dir) / result.point.name / ("rated.json" if args.rate else "study.json")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(record(result, limits, command), indent=1) + "\n")
    print(f"figures written to {out}")
    return 0
