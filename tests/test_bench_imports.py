import ast
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).resolve().parent / "cases"
PACKAGES = ("benches", "model")
LOW = {"benches.spice", "benches.waveform", "benches.figures"}


class CycleError(Exception):
    pass


def module_files(root, packages):
    found = {}
    for package in packages:
        folder = root / package
        if not folder.is_dir():
            raise FileNotFoundError(f"no package folder {folder}")
        for path in sorted(folder.rglob("*.py")):
            parts = list(path.relative_to(root).with_suffix("").parts)
            if parts[-1] == "__init__":
                parts.pop()
            found[".".join(parts)] = path
    if not found:
        raise FileNotFoundError(f"no module under {root}")
    return found


def imported_names(tree, path):
    """Every module name that an import statement of the tree can load, at any depth, with the
    packages above it, which Python loads first."""
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                raise ValueError(f"{path}:{node.lineno}: relative import, the project imports by whole name")
            names.update(f"{node.module}.{alias.name}" for alias in node.names)
    parents = {".".join(name.split(".")[:end]) for name in names for end in range(1, name.count(".") + 1)}
    return names | parents


def import_graph(root, packages=PACKAGES):
    files = module_files(root, packages)
    graph = {}
    for name, path in files.items():
        tree = ast.parse(path.read_text(), filename=str(path))
        graph[name] = {target for target in imported_names(tree, path) if target in files and target != name}
    return graph


def find_cycle(graph):
    state = {}
    trail = []

    def visit(node):
        state[node] = "open"
        trail.append(node)
        for target in sorted(graph[node]):
            if state.get(target) == "open":
                return trail[trail.index(target):] + [target]
            if target not in state:
                cycle = visit(target)
                if cycle:
                    return cycle
        trail.pop()
        state[node] = "done"
        return None

    for node in sorted(graph):
        if node not in state:
            cycle = visit(node)
            if cycle:
                return cycle
    return None


def check_layers(root, packages=PACKAGES):
    graph = import_graph(root, packages)
    cycle = find_cycle(graph)
    if cycle:
        raise CycleError(" -> ".join(cycle))
    return graph


def test_project_imports_form_layers():
    graph = check_layers(ROOT)
    assert {"benches.blocks", "benches.plan", "benches.sweep"} <= graph["benches.loop"]
    assert {"benches.blocks", "benches.noise"} <= graph["benches.model"]
    assert "benches.figures" in graph["benches.results_table"]


def test_plan_imports_no_bench():
    graph = import_graph(ROOT)
    benches = {name for name in graph["benches.plan"] if name.startswith("benches.")}
    assert benches and benches <= LOW


def test_small_cycle_fails():
    graph = import_graph(CASES / "import_cycle", ("benches",))
    assert "benches.beta" in graph["benches.alpha"]
    assert graph["benches.beta"] == {"benches", "benches.alpha"}
    cycle = find_cycle(graph)
    assert cycle[0] == cycle[-1]
    assert sorted(cycle[:-1]) == ["benches.alpha", "benches.beta"]
    with pytest.raises(CycleError, match="benches.alpha -> benches.beta -> benches.alpha"):
        check_layers(CASES / "import_cycle", ("benches",))


def test_cycle_through_three_modules_fails():
    graph = {"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": {"a"}}
    assert find_cycle(graph) == ["a", "b", "c", "a"]
    assert find_cycle({"a": {"b"}, "b": {"c"}, "c": set(), "d": {"a", "c"}}) is None


def test_garbled_module_fails(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "broken.py").write_text("def measure(:\n    pass\n")
    with pytest.raises(SyntaxError):
        check_layers(tmp_path, ("benches",))


def test_relative_import_fails(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "plan.py").write_text("from . import spice\n")
    with pytest.raises(ValueError, match="relative import"):
        check_layers(tmp_path, ("benches",))


def test_missing_package_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        check_layers(tmp_path, ("benches",))
    (tmp_path / "benches").mkdir()
    with pytest.raises(FileNotFoundError):
        check_layers(tmp_path, ("benches",))
