import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "src" / "phoutphase"


def module_name(path, root):
    parts = path.relative_to(root).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imports(path, root):
    """Modules of the package that a file imports, at the top or inside a function."""
    here = module_name(path, root).split(".")
    package = here[:-1] if path.name != "__init__.py" else here
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if not isinstance(node, ast.ImportFrom) or node.level == 0:
            continue
        base = package[:len(package) - (node.level - 1)] if node.level > 1 else package
        base = [part for part in base if part]
        if node.module:
            found.add(".".join(base + node.module.split(".")))
        else:
            found.update(".".join(base + [alias.name]) for alias in node.names)
    return found


def graph(root=PACKAGE):
    modules = {module_name(path, root): path for path in root.rglob("*.py")}
    return {name: {target for target in imports(path, root) if target in modules and target != name}
            for name, path in modules.items()}


def circle(edges):
    """One import circle as a list of modules, or None."""
    state = {}

    def visit(node, trail):
        state[node] = "open"
        for target in sorted(edges[node]):
            if state.get(target) == "open":
                return trail[trail.index(target):] + [target]
            if target not in state:
                found = visit(target, trail + [target])
                if found:
                    return found
        state[node] = "done"
        return None

    for node in sorted(edges):
        if node not in state:
            found = visit(node, [node])
            if found:
                return found
    return None


def test_package_imports_read_one_way():
    assert circle(graph()) is None


def test_sizing_takes_its_inputs_from_below():
    edges = graph()
    assert "inputs" in edges["bias"] and "sizing" not in edges["bias"]
    assert {"bias", "inputs"} <= edges["sizing"]


def test_sizing_chain_reads_one_way():
    edges = graph()
    # bias comes before the networks, since the upper gates' stack takes its diode curves
    steps = ["inputs", "bias", "power_path", "networks", "floorplan", "design_file", "sizing_report"]
    assert set(steps) <= edges["sizing"] | {"inputs"}
    for step in steps:
        assert "sizing" not in edges[step], step
    # each step takes only from those before it in the chain
    for later, step in enumerate(steps):
        assert not edges[step] & set(steps[later + 1:]), step


@pytest.mark.parametrize("order", [1, -1])
def test_circle_is_found_in_either_order(order):
    names = ["bias", "sizing"][::order]
    assert circle({names[0]: {names[1]}, names[1]: {names[0]}}) in (
        ["bias", "sizing", "bias"], ["sizing", "bias", "sizing"])
    assert circle({names[0]: {names[1]}, names[1]: set()}) is None


def test_function_level_import_counts(tmp_path):
    (tmp_path / "a.py").write_text("def f():\n    from . import b\n")
    (tmp_path / "b.py").write_text("from .a import f\n")
    assert circle(graph(tmp_path)) in (["a", "b", "a"], ["b", "a", "b"])
