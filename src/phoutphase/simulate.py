import os
import re
import shutil
import subprocess
from pathlib import Path

DECK = "bench.cir"
LOG = "ngspice.log"

ONE_THREAD = re.compile(r"^\s*set\s+num_threads\s*=\s*1\s*$", re.IGNORECASE | re.MULTILINE)
ERROR_LINE = re.compile(r"^\s*error\b|\bfatal\b|simulation\(s\) aborted|timestep too small",
                        re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def _tail(text, count=8):
    return "\n".join(text.strip().splitlines()[-count:])


def run(deck, folder, outputs, files=None):
    """Run deck with ngspice -b in its own folder and return the paths of its output files."""
    if not ONE_THREAD.search(deck):
        raise SimulationError("the deck's control script must hold 'set num_threads=1'")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice is not on PATH")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    results = {name: folder / name for name in outputs}
    for path in results.values():
        path.unlink(missing_ok=True)
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    (folder / DECK).write_text(deck)

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", DECK], cwd=folder, env=environment,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / LOG).write_text(log)

    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} in {folder}:\n{_tail(log)}")
    errors = [line.strip() for line in log.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise SimulationError(f"ngspice reported an error in {folder}: {errors[0]}")
    missing = [name for name, path in results.items() if not path.is_file()]
    if missing:
        raise SimulationError(f"ngspice wrote no {', '.join(missing)} in {folder}:\n{_tail(log)}")
    return results
