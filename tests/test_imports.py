"""Import graph of the hoist package"""

import ast
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent.parent / "hoist"


def graph(folder, package):
    """Modules of the package that each of its modules imports, at any depth of the file."""
    folder = Path(folder)
    modules = {path.stem for path in folder.glob("*.py")}
    edges = {}
    for path in sorted(folder.glob("*.py")):
        found = set()
        for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
            if isinstance(node, ast.Import):
                names = [alias.name.split(".") for alias in node.names]
                found.update(parts[1] if len(parts) > 1 else "__init__" for parts in names if parts[0] == package)
            elif isinstance(node, ast.ImportFrom):
                # count relative imports as the package's own
                parts = [package] if node.level else []
                parts += node.module.split(".") if node.module else []
                if parts[:1] != [package]:
                    continue
                if len(parts) > 1:
                    found.add(parts[1])
                else:
                    found.update(alias.name if alias.name in modules else "__init__" for alias in node.names)
        edges[path.stem] = sorted((found & modules) - {path.stem})
    return edges


def cycle(edges):
    """One chain of modules that leads back to its first, or None."""
    done, path = set(), []

    def visit(module):
        if module in path:
            return path[path.index(module):] + [module]
        if module in done:
            return None
        path.append(module)
        for target in edges.get(module, []):
            if found := visit(target):
                return found
        path.pop()
        done.add(module)
        return None

    for module in sorted(edges):
        if found := visit(module):
            return found
    return None


def test_hoist_has_no_import_cycle():
    edges = graph(PACKAGE, "hoist")
    print(f"imports: {len(edges)} modules, {sum(map(len, edges.values()))} edges")
    assert {"cli", "search", "sense_search", "space", "sizing"} <= set(edges)
    assert "cli" not in edges["search"] + edges["sense_search"]
    found = cycle(edges)
    assert found is None, "import cycle: " + " -> ".join(found)


def test_two_module_cycle_is_found(tmp_path):
    # write a package whose second module imports the first inside a function
    fake = tmp_path / "fake"
    fake.mkdir()
    (fake / "__init__.py").write_text("")
    (fake / "first.py").write_text("from fake import second\n")
    (fake / "second.py").write_text("def late():\n    from fake.first import thing\n    return thing\n")
    (fake / "third.py").write_text("import fake.second\nimport os\n")

    edges = graph(fake, "fake")
    print(f"imports of the fake package: {edges}")
    assert edges == {"__init__": [], "first": ["second"], "second": ["first"], "third": ["second"]}
    assert cycle(edges) == ["first", "second", "first"]


def test_relative_cycle_is_found(tmp_path):
    # write a package that closes a chain of three with relative imports
    fake = tmp_path / "fake"
    fake.mkdir()
    (fake / "one.py").write_text("from . import two\n")
    (fake / "two.py").write_text("from .three import value\n")
    (fake / "three.py").write_text("value = 1\n")
    assert cycle(graph(fake, "fake")) is None

    (fake / "three.py").write_text("from .one import two\nvalue = 1\n")
    found = cycle(graph(fake, "fake"))
    print("relative cycle: " + " -> ".join(found))
    assert found == ["one", "two", "three", "one"]
