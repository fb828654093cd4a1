import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from . import bias, corners, design, design_file, floorplan, measure, networks, power_path, sizing_report, spiral
from .inputs import SPEC, SizingError, kit_passives, load_devices, load_spec, targets

DEVICES = "build/devices"
OUT = "design/pa_cell.toml"


@dataclass(frozen=True)
class Sizing:
    spec: dict
    targets: dict
    path: power_path.PowerPath
    efficiency: power_path.Efficiency
    networks: networks.Networks
    generator: bias.Generator
    spirals: dict                 # design file table -> spiral.Synthesis
    area: floorplan.Area = None


def nominal_device(spec, devices):
    name = spec["operation.nominal_corner"]
    if name not in devices:
        raise SizingError(f"spec key operation.nominal_corner names {name!r}, which is not a locked corner "
                          f"({', '.join(devices)})")
    return devices[name]


def gate_bias(spec, curves, devices, width_um, trap_cap, kit):
    """The lower gates' bias generator, fed into both traps' Ct."""
    locked = [device.corner for device in devices.values()]
    trap = bias.Capacitor(trap_cap.side_um, trap_cap.side_um, trap_cap.count, trap_cap.drawn_f)
    try:
        return bias.size_generator(curves, locked, spec, spec["point.lower_gate_v"], width_um,
                                   spec["point.finger_w_um"], spec["point.l_um"], trap, kit)
    except bias.BiasError as error:
        raise SizingError(f"gate bias: {error}") from None


def cell_area(result):
    """The floorplan area of the whole cell from the sized parts; above the area row it stops the sizing."""
    data = tomllib.loads(design_file.render(result))
    try:
        area = floorplan.sized_area(result.spirals, data, (result.spec["area.stack_w_um"],
                                                           result.spec["area.stack_h_um"]), result.targets["area"])
    except floorplan.FloorplanError as error:
        raise SizingError(f"cell area: {error}") from None
    if area.over_limit:
        raise SizingError(f"the cell's estimated area is {area.total_um2:.0f} um2, above row area "
                          f"({area.limit_um2:.0f} um2)")
    return area


def size(spec, rows, devices, kit, curves):
    nominal = nominal_device(spec, devices)

    # POWER PATH
    path = power_path.load_line(spec, devices)
    spiral_kit = spiral.kit_values()
    combiner = networks.combiner_spiral(spec, path.xc_ohm, spiral_kit)
    efficiency = power_path.ideal_efficiency(spec, rows)

    # NETWORKS
    parts = networks.size_networks(spec, path, devices, nominal, kit, curves, spiral_kit)

    # DRIVE AND PSAT
    path = power_path.drive(path, spec, nominal, parts.trap_spiral.q_f0)
    path = power_path.saturated(path, spec, rows, devices, curves, parts, combiner.q_f0)

    # GATE BIAS
    generator = gate_bias(spec, curves, devices, path.width_um, parts.trap_cap, kit)

    # STRESS AT THE CREST
    lower_bias = {name: point.bias_v for name, point in generator.points.items()}
    path = power_path.crest_stress(path, spec, rows, devices, parts.upper_bias, lower_bias)

    # FLOORPLAN
    result = Sizing(spec=spec, targets=rows, path=path, efficiency=efficiency, networks=parts, generator=generator,
                    spirals=networks.spirals(spec, parts, combiner, spiral_kit))
    return replace(result, area=cell_area(result))


# COMMAND LINE
HELP = "size the power path from the design intent and the device data, and write the design file"


def add_arguments(parser):
    parser.add_argument("spec", nargs="?", default=SPEC, help=f"the design intent ({SPEC})")
    parser.add_argument("--devices", default=DEVICES, help=f"folder of CORNER.json device data ({DEVICES})")
    parser.add_argument("--out", default=OUT, help=f"the design file to write ({OUT})")
    parser.add_argument("--study", help="a branch-study JSON whose figures are printed beside the predictions")
    parser.add_argument("--point", help="also write the sized power path as a branch-study point here")


def build(spec_path, devices_path):
    spec = load_spec(spec_path)
    rows = targets(spec["limits"])
    locked = corners.load(spec["limits"])
    devices = load_devices(devices_path, locked, spec["point.l_um"], spec["point.finger_w_um"])
    try:
        curves = bias.load_curves(devices_path, locked, spec["point.l_um"], spec["point.finger_w_um"])
    except bias.BiasError as error:
        raise SizingError(f"gate bias: {error}") from None
    return size(spec, rows, devices, kit_passives(), curves)


def run(args):
    try:
        result = build(args.spec, args.devices)
        text = design_file.render(result, args.spec)
        point = design_file.render_point(result, args.spec, args.point) if args.point else None
        study = sizing_report.study_figures(args.study) if args.study else None
    except (SizingError, corners.CornerError, design.DesignError, measure.MeasureError) as error:
        print(f"phoutphase size: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    if point:
        Path(args.point).parent.mkdir(parents=True, exist_ok=True)
        Path(args.point).write_text(point)
    print(sizing_report.report(result, out, study, args.study))
    return 0
