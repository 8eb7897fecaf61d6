# ---------------------------------------------------------------------------
# test_layers.py: packages import downwards only, modules without loops
# ---------------------------------------------------------------------------
import ast

import pytest

# lowest first: each package imports only from itself and those before it
LAYERS   = ("ingle.tech", "ingle.primitives", "ingle.cells", "ingle.checks", "netlist", "ingle.measure", "ingle.design",
            "benches")
PACKAGES = ("ingle", "netlist", "benches")


def modules(root):
    """{module name: path} of every project source file."""
    found = {}
    for package in PACKAGES:
        for path in sorted((root / package).rglob("*.py")):
            parts = path.relative_to(root).with_suffix("").parts
            found[".".join(parts[:-1] if parts[-1] == "__init__" else parts)] = path
    return found


def imports(name, path, known):
    """Project modules that one module imports, at any depth of its code."""
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    out = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            targets = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                anchor = package.split(".")[:len(package.split(".")) - node.level + 1]
                base = ".".join(anchor + ([base] if base else []))
            targets = [f"{base}.{alias.name}" for alias in node.names] + [base]
        else:
            continue
        for target in targets:
            while target and target not in known:
                target = target.rpartition(".")[0]
            if target and target != name:
                out.add(target)
    return out


def layer(name):
    matches = [index for index, prefix in enumerate(LAYERS) if name == prefix or name.startswith(prefix + ".")]
    return matches[-1] if matches else None


@pytest.fixture(scope="module")
def graph(root):
    known = modules(root)
    return {name: imports(name, path, known) for name, path in known.items()}


def test_every_module_has_a_layer(graph):
    assert [name for name in graph if layer(name) is None and name != "ingle"] == []


def test_packages_import_downwards(graph):
    upward = [f"{name} imports {target}" for name, targets in graph.items() for target in sorted(targets)
              if target != "ingle" and layer(name) is not None and layer(target) > layer(name)]
    assert upward == []


def test_no_module_imports_itself_through_others(graph):
    loops = []

    def visit(name, trail):
        for target in sorted(graph.get(name, ())):
            if target in trail:
                loops.append(" -> ".join(trail[trail.index(target):] + [target]))
            elif target not in done:
                visit(target, trail + [target])
        done.add(name)

    done = set()
    for name in sorted(graph):
        if name not in done:
            visit(name, [name])
    assert loops == []


# ---------------------------------------------------------------------------
# the reader on known sources
# ---------------------------------------------------------------------------
def test_reader_finds_relative_and_nested_imports(tmp_path):
    (tmp_path / "pkg").mkdir()
    for name in ("__init__", "low", "high"):
        (tmp_path / "pkg" / f"{name}.py").write_text("")
    (tmp_path / "pkg" / "high.py").write_text("from . import low\n\ndef f():\n    from pkg.low import g\n")
    known = {"pkg": None, "pkg.low": None, "pkg.high": None}
    assert imports("pkg.high", tmp_path / "pkg" / "high.py", known) == {"pkg", "pkg.low"}


def test_an_upward_import_is_found(tmp_path):
    (tmp_path / "low.py").write_text("def f():\n    from ingle.design import sizing\n")
    known = {"ingle.design": None, "ingle.design.sizing": None, "ingle.measure.low": None}
    targets = imports("ingle.measure.low", tmp_path / "low.py", known)
    assert targets == {"ingle.design", "ingle.design.sizing"}
    assert layer("ingle.design.sizing") > layer("ingle.measure.low")
