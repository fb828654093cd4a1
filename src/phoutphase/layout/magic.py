import hashlib
import os
import re
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
TIMEOUT_S = 120
DEFAULT_DIR = Path("build/magic")


class MagicError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise MagicError(f"no kit at {kit}")
    return kit


def rcfile():
    path = kit_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not path.is_file():
        raise MagicError(f"no Magic start-up file at {path}")
    return path


def tcl_word(value):
    if isinstance(value, bool):
        return "1" if value else "0"
    if isinstance(value, float):
        return f"{value:.6g}"
    text = str(value)
    if not text or any(character in text for character in ' \t\n{}[]$"\\;'):
        raise MagicError(f"parameter value {text!r} can't be passed to Magic")
    return text


def cell_name(device, parameters):
    digest = hashlib.sha1(repr(sorted(parameters.items())).encode()).hexdigest()[:8]
    return f"{device}_{digest}"


def script(device, parameters, cell, gds):
    pairs = " ".join(f"{key} {tcl_word(value)}" for key, value in parameters.items())
    return f"""\
drc off
load {cell} -silent
# The kit's gencell wrapper draws in internal units; inductor2 misplaces its ports in any other.
units internal
box values 0 0 0 0
set asked [dict create {pairs}]
set parameters [dict merge [sg13g2::{device}_defaults] $asked]
set checked [sg13g2::{device}_check $parameters]
foreach key [dict keys $asked] {{
    if {{[dict get $checked $key] ne [dict get $asked $key]}} {{
        puts "GENERATOR-ERROR: $key = [dict get $asked $key] was changed to [dict get $checked $key]"
        quit -noprompt
    }}
}}
if {{[catch {{sg13g2::{device}_draw $checked}} message]}} {{
    puts "GENERATOR-ERROR: $message"
    quit -noprompt
}}
gds write {{{gds}}}
puts "GENERATOR-DONE"
quit -noprompt
"""


def run(tcl, log):
    """Run the script TCL in Magic without display, from the script's folder, and keep the output in LOG."""
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile()), str(tcl.resolve())]
    try:
        result = subprocess.run(command, cwd=tcl.parent, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise MagicError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MagicError(f"magic took over {TIMEOUT_S} s on {tcl.stem}; see {tcl}") from None
    log.write_text(result.stdout + result.stderr)
    return result


def first_error(result, pattern):
    """First line of Magic's output that matches PATTERN, else its exit status."""
    lines = [line for line in (result.stdout + result.stderr).splitlines() if re.search(pattern, line)]
    return lines[0] if lines else f"exit {result.returncode}"


def generate(device, parameters, cell=None, out_dir=DEFAULT_DIR):
    """Draw one device with the kit's Magic generator and return the GDS path.

    `device` names the generator (sg13_lv_nmos uses sg13g2::sg13_lv_nmos_draw) and
    `parameters` overrides its defaults, in Magic's own keys and units. The kit's check
    procedure quietly clamps values it dislikes, so any value it changes stops the run.
    """
    cell = cell or cell_name(device, parameters)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    gds = (out_dir / f"{cell}.gds").resolve()
    tcl = out_dir / f"{cell}.tcl"
    log = out_dir / f"{cell}.log"
    gds.unlink(missing_ok=True)
    tcl.write_text(script(device, parameters, cell, gds))
    result = run(tcl, log)

    errors = [line for line in result.stdout.splitlines() if line.startswith("GENERATOR-ERROR")]
    if errors:
        raise MagicError(f"{device}: {errors[0].split(': ', 1)[1]} (log {log})")
    if "GENERATOR-DONE" not in result.stdout or not gds.is_file() or gds.stat().st_size == 0:
        raise MagicError(f"magic wrote no GDS for {cell}: {first_error(result, '^Error')} (log {log})")
    return gds
