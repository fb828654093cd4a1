import re
from importlib import metadata
from pathlib import Path

import pytest

CONSTRAINTS = Path(__file__).resolve().parents[1] / "constraints.txt"
PROJECT = "phoutphase"
PIN = re.compile(r"([A-Za-z0-9][A-Za-z0-9._-]*)==([A-Za-z0-9.+!-]+)")


def normal(name):
    return re.sub(r"[-_.]+", "-", name).lower()


def pins(text):
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = PIN.fullmatch(line)
        if not match:
            raise ValueError(f"constraints line {number} is not NAME==VERSION: {line!r}")
        name = normal(match.group(1))
        if name in found:
            raise ValueError(f"constraints line {number} pins {name} a second time")
        found[name] = match.group(2)
    return found


def unpinned(installed, pinned):
    """Installed distributions whose version differs from the pin or that have none, and pins not installed."""
    problems = [f"{name} {version} is installed, pinned at {pinned.get(name, 'nothing')}"
                for name, version in sorted(installed.items()) if pinned.get(name) != version]
    problems += [f"{name} is pinned at {version} and not installed"
                 for name, version in sorted(pinned.items()) if name not in installed]
    return problems


def installed_distributions():
    found = {}
    for distribution in metadata.distributions():
        name = normal(distribution.metadata["Name"])
        if name != PROJECT:
            found[name] = distribution.version
    return found


def test_every_installed_distribution_is_pinned():
    assert unpinned(installed_distributions(), pins(CONSTRAINTS.read_text())) == []


def test_a_version_apart_is_reported_in_both_directions():
    assert unpinned({"numpy": "2.4.6"}, {"numpy": "2.4.5"}) == ["numpy 2.4.6 is installed, pinned at 2.4.5"]
    assert unpinned({"numpy": "2.4.5"}, {"numpy": "2.4.6"}) == ["numpy 2.4.5 is installed, pinned at 2.4.6"]
    assert unpinned({"numpy": "2.4.6", "tqdm": "4.70.2"}, {"numpy": "2.4.6"}) == [
        "tqdm 4.70.2 is installed, pinned at nothing"]
    assert unpinned({}, {"numpy": "2.4.6"}) == ["numpy is pinned at 2.4.6 and not installed"]


def test_names_compare_normalised():
    assert pins("Jinja2==3.1.6\ntyping_extensions==4.16.0\n") == {"jinja2": "3.1.6", "typing-extensions": "4.16.0"}


@pytest.mark.parametrize("text, message", [
    ("numpy>=2.4\n", "line 1 is not NAME==VERSION"),
    ("numpy\n", "line 1 is not NAME==VERSION"),
    ("numpy==2.4.6\nNumPy==2.4.6\n", "line 2 pins numpy a second time"),
])
def test_garbled_constraints_fail(text, message):
    with pytest.raises(ValueError, match=message):
        pins(text)
