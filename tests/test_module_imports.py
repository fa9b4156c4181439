import ast

from vetch.spec import ROOT

PACKAGE = ROOT / "vetch"


def module_name(path):
    parts = list(path.relative_to(ROOT).with_suffix("").parts)
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imports(path):
    """Modules of the package that a file imports, at any depth of the file."""
    name = module_name(path)
    package = name.split(".") if path.name == "__init__.py" else name.split(".")[:-1]
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.level:
            base = package[:len(package) - node.level + 1]
            if node.module:
                found.add(".".join(base + node.module.split(".")))
            else:
                found |= {".".join(base + [alias.name]) for alias in node.names}
    return found


def import_graph():
    return {module_name(path): imports(path) for path in PACKAGE.rglob("*.py")}


def cycle_in(graph):
    """One import circle of the graph as a list of modules, or None."""
    state = {}

    def visit(module, trail):
        state[module] = "open"
        for other in sorted(graph.get(module, ())):
            if state.get(other) == "open":
                return trail[trail.index(other):] + [other]
            if other not in state:
                found = visit(other, trail + [other])
                if found:
                    return found
        state[module] = "done"
        return None

    for module in sorted(graph):
        if module not in state:
            found = visit(module, [module])
            if found:
                return found
    return None


def test_the_package_has_no_import_circle():
    assert cycle_in(import_graph()) is None


def test_a_circle_is_found():
    graph = {"vetch.points": {"vetch.kit_gate"}, "vetch.kit_gate": {"vetch.verify"}, "vetch.verify": {"vetch.points"}}
    assert cycle_in(graph) == ["vetch.kit_gate", "vetch.verify", "vetch.points", "vetch.kit_gate"]


def test_the_gates_do_not_import_their_command_line():
    graph = import_graph()
    assert "vetch.verify" not in graph["vetch.points"] | graph["vetch.kit_gate"]
    assert "vetch.points" not in graph["vetch.kit_gate"]
    assert {"vetch.points", "vetch.kit_gate"} <= graph["vetch.verify"]


def test_imports_inside_functions_are_seen():
    graph = import_graph()
    assert "vetch.characterise" in graph["vetch.__main__"]
    assert "vetch.testbench.flip_flop" in graph["vetch.testbench"]
