"""Parts shared by the benches' post scripts."""

import math
import os
import sys
from pathlib import Path


def number(text, where, error):
    """A finite float from a word of a file the deck wrote, or error naming where it stands."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise error(f"{where}: {text!r} is not finite")
    return value


def add_folder(parser):
    parser.add_argument("folder", nargs="?", type=Path,
                        help="the run's folder (default: $SIGNOFF_DIR, as signoff's post script)")


def report_figures(command, folder, report, errors, digits=6):
    """Print the notes and the figures that report(folder) gives, as signoff reads them; the exit code.

    A folder that is neither given nor in SIGNOFF_DIR exits 2, and a report that raises one of errors exits 1
    with its message and prints no figure.
    """
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{command}: give a folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        lines, notes = report(folder)
    except errors as error:
        print(f"{command}: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for name, value in lines:
        print(f"{name} = {value:.{digits}g}")
    return 0
