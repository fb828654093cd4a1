import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from phoutphase import corners, design, stability

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "pa_cell.toml"
NETLIST = Path("build/netlist/pa_cell.spice")
KIT_DEVICES = ("cap_cmim", "rppd", "inductor", "sg13_lv_nmos")
DEFAULTS = {"m": 1.0, "b": 0.0}          # kit parameters the bench leaves at their default
RELATIVE = 1e-9
PORTS = {
    "pa_cell": ["in_lead", "in_lag", "out", "vbias", "vdd", "vss"],
    "pa_branch_lead": ["in", "vbias", "upper", "drain", "vdd", "vss"],
    "pa_branch_lag": ["in", "vbias", "upper", "drain", "vdd", "vss"],
    "pa_combiner": ["drain_lead", "drain_lag", "out", "vss"],
    "pa_bias": ["vdd", "vbias", "upper", "vss"],
    "pa_core": ["gate_lower", "gate_upper", "drain", "mid", "vss"],
}


# BENCH NETS IN THE CELL
# Nets the cell names as the bench does are left out.
def branch_nets(branch):
    return {
        f"match_{branch}": f"x{branch}.series",
        f"gate_{branch}": f"x{branch}.gate_lower",
        f"trap_{branch}_b": f"x{branch}.trap_b",
        f"trap_{branch}": f"x{branch}.trap",
        f"mid_{branch}": f"x{branch}.mid",
        f"upper_{branch}": f"x{branch}.gate_upper",
        f"unil_{branch}_b": f"x{branch}.unil",
    }


BENCH_NETS = {
    "0": "vss",
    "bias_upper": "upper",
    "stack_mid": "xbias.stack_mid",
    "out": "xcombiner.sum",
    "port_out": "out",
} | branch_nets("lead") | branch_nets("lag")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class SchematicError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    model: str
    nets: tuple
    parameters: tuple             # sorted (key, value) pairs

    def __str__(self):
        sizes = " ".join(f"{key}={value:.6g}" for key, value in self.parameters)
        return f"{self.model} {' '.join(self.nets)} {sizes}"


# SPICE TEXT
def number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text.lower())
    if not found:
        raise SchematicError(f"{text!r} is not a SPICE number")
    return float(found[1]) * SUFFIXES.get(found[2], 1.0)


def statements(text):
    """Element and dot lines of a netlist, continuations joined and comments and control blocks dropped."""
    lines = []
    control = False
    for raw in text.lower().splitlines():
        line = raw.strip()
        if line.startswith(".control"):
            control = True
        elif line.startswith(".endc"):
            control = False
        elif control or not line or line.startswith("*"):
            continue
        elif line.startswith("+"):
            if not lines:
                raise SchematicError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def element(line):
    """(name, nets, model, parameters) of an element line."""
    tokens = line.split()
    positional = [token for token in tokens if "=" not in token]
    named = [token for token in tokens if "=" in token]
    if tokens[:len(positional)] != positional or len(positional) < 3:
        raise SchematicError(f"can't read the element line {line!r}")
    parameters = {}
    for token in named:
        key, _, value = token.partition("=")
        parameters[key] = number(value)
    return positional[0], tuple(positional[1:-1]), positional[-1], parameters


# CELL NETLIST
def subcircuits(text):
    """Name -> (ports, element lines) of every subcircuit of a netlist."""
    found = {}
    current = None
    for line in statements(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise SchematicError(f".subckt {words[1]} opens inside .subckt {current}")
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            if current is None:
                raise SchematicError(".ends outside a subcircuit")
            current = None
        elif words[0] == ".end":
            break
        elif current is None:
            raise SchematicError(f"{line!r} lies outside every subcircuit")
        else:
            found[current][1].append(line)
    if current is not None:
        raise SchematicError(f".subckt {current} has no .ends")
    return found


def ideal_elements(text):
    """Element lines that are not a subcircuit call, so no kit device and no cell."""
    return [line for _, lines in subcircuits(text).values() for line in lines if not line.startswith("x")]


def flatten(text, top="pa_cell"):
    """Every kit device under top, on nets named by their path from top."""
    cells = subcircuits(text)
    if top not in cells:
        raise SchematicError(f"the netlist holds no .subckt {top}")
    devices = []

    def walk(cell, nets, path, depth):
        if depth > len(cells):
            raise SchematicError(f"{cell} instantiates itself")
        for line in cells[cell][1]:
            name, pins, model, parameters = element(line)
            if not name.startswith("x"):
                raise SchematicError(f"{cell}: {name} is an ideal element")
            mapped = tuple(nets.get(pin, f"{path}{pin}") for pin in pins)
            if model in cells:
                ports = cells[model][0]
                if len(ports) != len(mapped):
                    raise SchematicError(f"{cell}: {name} gives {len(mapped)} nets to {model}'s {len(ports)} ports")
                walk(model, dict(zip(ports, mapped)), f"{path}{name}.", depth + 1)
            elif model in KIT_DEVICES:
                devices.append(Device(model, mapped, tuple(sorted(parameters.items()))))
            else:
                raise SchematicError(f"{cell}: {name} calls {model}, neither a kit device nor a cell of the netlist")

    ports = cells[top][0]
    walk(top, {port: port for port in ports}, "", 0)
    return devices


# REFERENCE FROM THE SPARAM BENCH AND THE DESIGN FILE
def bench_devices(design_path):
    """The bench's devices at tt on the cell's nets, its zero-volt ties shorted and its sources left out."""
    bench = stability.load(design_path)
    tt = corners.pick(corners.load(stability.ROOT / corners.LIMITS), ["tt"])[0]
    lines = statements(stability.render(bench, tt, bench.bias_v, sweep=stability.Sweep()))[1:]
    ties = {}
    devices = []
    for line in lines:
        if line.startswith("."):
            continue
        tokens = line.split()
        if tokens[0].startswith("v"):
            if len(tokens) == 4 and number(tokens[3]) == 0:
                ties[tokens[1]] = tokens[2]
            continue
        name, pins, model, parameters = element(line)
        if model not in KIT_DEVICES:
            raise SchematicError(f"the bench's {name} is a {model}, which the cell does not draw")
        devices.append((model, pins, parameters))

    def net(pin):
        pin = ties.get(pin, pin)
        return BENCH_NETS.get(pin, pin)

    return [Device(model, tuple(net(pin) for pin in pins), tuple(sorted(parameters.items())))
            for model, pins, parameters in devices]


def generator_devices(design_path):
    """The gate bias generator's replica, resistor and capacitor, which the sparam bench leaves out."""
    data = design.load(design_path)

    def get(dotted):
        return stability.stated(data, dotted, design_path)

    def items(**values):
        return tuple(sorted(values.items()))

    return [
        Device("rppd", ("vdd", "vbias", "vss"), items(w=get("bias.res.w_um") * 1e-6, l=get("bias.res.l_um") * 1e-6)),
        Device("sg13_lv_nmos", ("vbias", "vbias", "vss", "vss"),
               items(w=get("bias.replica.w_um") * 1e-6, l=get("pa_core.l_um") * 1e-6, ng=get("bias.replica.nf"))),
        Device("cap_cmim", ("vbias", "vss"),
               items(w=get("bias.cap.w_um") * 1e-6, l=get("bias.cap.l_um") * 1e-6, m=get("bias.cap.m"))),
    ]


def matches(reference, drawn):
    if reference.model != drawn.model or reference.nets != drawn.nets:
        return False
    expected = dict(reference.parameters)
    for key, value in drawn.parameters:
        wanted = expected.pop(key, DEFAULTS.get(key))
        if wanted is None or not math.isclose(value, wanted, rel_tol=RELATIVE):
            return False
    return not expected


def compare(text, design_path=DESIGN):
    """Differences of the cell's netlist from the sparam bench and the bias generator, empty when they agree."""
    drawn = flatten(text)
    problems = []
    for device in bench_devices(design_path) + generator_devices(design_path):
        found = next((index for index, candidate in enumerate(drawn) if matches(device, candidate)), None)
        if found is None:
            problems.append(f"missing {device}")
        else:
            drawn.pop(found)
    problems += [f"extra {device}" for device in drawn]
    return problems


# BUILD
@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    home = tmp_path_factory.mktemp("home")
    environment = dict(os.environ, HOME=str(home))
    completed = subprocess.run(["make", "--no-print-directory", str(NETLIST)], cwd=ROOT, env=environment,
                               capture_output=True, text=True, timeout=300)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    return (ROOT / NETLIST).read_text()


def altered(text, old, new):
    assert text.count(old) >= 1, old
    return text.replace(old, new, 1)


# STRUCTURE
def test_every_cell_is_a_subcircuit_with_its_ports(netlist):
    cells = subcircuits(netlist)
    assert {name: ports for name, (ports, _) in cells.items()} == PORTS


def test_no_ideal_element(netlist):
    assert ideal_elements(netlist) == []
    assert {device.model for device in flatten(netlist)} == set(KIT_DEVICES)


def test_every_body_and_substrate_on_vss(netlist):
    for device in flatten(netlist):
        if device.model in ("rppd", "inductor"):
            assert device.nets[2] == "vss", device


# AGAINST THE BENCH
def test_cell_is_the_bench_circuit(netlist):
    assert compare(netlist) == []


def test_device_counts(netlist):
    models = [device.model for device in flatten(netlist)]
    assert {model: models.count(model) for model in KIT_DEVICES} == {
        "cap_cmim": 14, "rppd": 11, "inductor": 7, "sg13_lv_nmos": 7}


def test_probe_nets_are_named(netlist):
    nets = {net for device in flatten(netlist) for net in device.nets}
    assert {"drain_lead", "drain_lag", "upper", "vdd_decouple", "xcombiner.sum", "xlead.gate_lower",
            "xlag.trap"} <= nets


# REFUSED NETLISTS
@pytest.mark.parametrize("old, new, says", [
    ("XCinput in series cap_cmim w=22.635u", "XCinput in series cap_cmim w=22.7u", "cap_cmim in_lead xlead.series"),
    ("XLtank drain vdd vss inductor w=12u", "XLtank drain vdd vss inductor w=12.5u", "inductor drain_lag vdd vss"),
    ("XRtop vdd upper vss rppd", "XRtop vdd upper vdd rppd", "rppd vdd upper vss"),
    ("XMreplica vbias vbias vss vss sg13_lv_nmos w=200u l=0.13u ng=40",
     "XMreplica vbias vbias vss vss sg13_lv_nmos w=200u l=0.13u ng=20", "sg13_lv_nmos vbias vbias vss vss"),
    ("XCvdd vdd_decouple vss cap_cmim w=72.785u l=72.785u m=12",
     "XCvdd vdd_decouple vss cap_cmim w=72.785u l=72.785u m=11", "cap_cmim vdd_decouple vss"),
])
def test_altered_copy_is_refused(tmp_path, netlist, old, new, says):
    copy = tmp_path / "pa_cell.spice"
    copy.write_text(altered(netlist, old, new))
    problems = compare(copy.read_text())
    assert any(problem.startswith(f"missing {says}") for problem in problems), problems
    assert any(problem.startswith("extra ") for problem in problems), problems


def test_dropped_device_is_refused(netlist):
    line = next(line for line in netlist.splitlines() if line.startswith("XCbypass"))
    problems = compare(altered(netlist, line + "\n", ""))
    assert problems == ["missing cap_cmim vdd vss l=7.2785e-05 m=2 w=7.2785e-05"]


def test_ideal_element_is_refused(netlist):
    text = altered(netlist, "XCbias vbias vss cap_cmim w=68.52u l=68.52u m=1", "Cbias vbias vss 7.053p")
    assert ideal_elements(text) == ["cbias vbias vss 7.053p"]
    with pytest.raises(SchematicError, match="cbias is an ideal element"):
        compare(text)


def test_garbled_netlist_is_refused(netlist):
    with pytest.raises(SchematicError, match="opens inside"):
        compare(netlist.replace(".ends", "", 1))
    with pytest.raises(SchematicError, match="not a SPICE number"):
        compare(altered(netlist, "w=22.635u", "w=22.635uu"))
