import ast
import shutil
from pathlib import Path

import pytest

import opaldrift
from opaldrift import LAYERS

PACKAGE = Path(opaldrift.__file__).parent
CASES = Path(__file__).parent / "cases"

# the cases' own tables
UPWARD = (("low", ("base",)), ("high", ("top",)))
CIRCLE = (("one", ("first", "second")),)


class LayerError(Exception):
    pass


def imported_modules(node, package, modules):
    """The package's modules that one import statement names; an import of anything else names none."""
    if isinstance(node, ast.Import):
        return [alias.name.split(".")[1] for alias in node.names if alias.name.startswith(package + ".")]
    if not isinstance(node, ast.ImportFrom):
        return []
    if node.level == 1:
        base = node.module
    elif node.level == 0 and node.module and node.module.split(".")[0] == package:
        base = node.module.partition(".")[2]
    else:
        return []
    if base:
        return [base.split(".")[0]]
    return [alias.name for alias in node.names if alias.name in modules]


def imports_of(folder, package):
    """{module: {imported module: line}} of every module of a package folder, at the top and inside functions."""
    folder = Path(folder)
    paths = sorted(path for path in folder.glob("*.py") if path.stem != "__init__")
    if not paths:
        raise LayerError(f"{folder}: no module to read")
    modules = {path.stem for path in paths}
    found = {}
    for path in paths:
        try:
            tree = ast.parse(path.read_text(), str(path))
        except SyntaxError as error:
            raise LayerError(f"{path}: cannot parse line {error.lineno} ({error.msg})")
        imported = {}
        for node in ast.walk(tree):
            for name in imported_modules(node, package, modules):
                imported[name] = min(imported.get(name, node.lineno), node.lineno)
        found[path.stem] = imported
    return found


def circles(imports):
    """Every set of modules that import one another round a loop, each sorted, by Tarjan's algorithm."""
    order, low, stack, found = {}, {}, [], []

    def visit(module):
        order[module] = low[module] = len(order)
        stack.append(module)
        for name in sorted(imports[module]):
            if name not in order:
                visit(name)
                low[module] = min(low[module], low[name])
            elif name in stack:
                low[module] = min(low[module], order[name])
        if low[module] == order[module]:
            members = []
            while True:
                name = stack.pop()
                members.append(name)
                if name == module:
                    break
            if len(members) > 1 or module in imports[module]:
                found.append(sorted(members))

    for module in sorted(imports):
        if module not in order:
            visit(module)
    return sorted(found)


def layer_faults(imports, layers):
    """Each import of a higher layer and each circle, as a line; a module outside the table fails."""
    level = {module: number for number, (_, modules) in enumerate(layers) for module in modules}
    unplaced = sorted(module for module in imports if module not in level)
    if unplaced:
        raise LayerError(f"module {', '.join(unplaced)} stands in no layer of the table")
    absent = sorted(module for module in level if module not in imports)
    if absent:
        raise LayerError(f"the layer table names {', '.join(absent)}, which is no module of the package")
    faults = []
    for module, imported in sorted(imports.items()):
        for name, line in sorted(imported.items()):
            if name not in level:
                raise LayerError(f"{module} line {line} imports {name}, which is no module of the package")
            if level[name] > level[module]:
                faults.append(f"{module} line {line} imports {name} of the {layers[level[name]][0]} layer, above "
                              f"its own {layers[level[module]][0]} layer")
    faults += [f"circle of {', '.join(members)}" for members in circles(imports)]
    return faults


# the package

def test_package_imports_no_higher_layer_and_no_circle():
    assert layer_faults(imports_of(PACKAGE, "opaldrift"), LAYERS) == []


def test_every_module_stands_in_exactly_one_layer():
    named = [module for _, modules in LAYERS for module in modules]
    assert len(named) == len(set(named))
    assert set(named) == {path.stem for path in PACKAGE.glob("*.py")} - {"__init__"}


# the cases

def test_import_of_a_higher_layer_fails():
    imports = imports_of(CASES / "layers_upward", "layers_upward")
    assert imports == {"base": {"top": 1}, "top": {}}
    assert layer_faults(imports, UPWARD) == ["base line 1 imports top of the high layer, above its own low layer"]


@pytest.mark.parametrize("layers", [(("one", ("base", "top")),), (("low", ("top",)), ("high", ("base",)))],
                         ids=["same layer", "lower layer"])
def test_import_of_its_own_layer_or_a_lower_one_passes(layers):
    assert layer_faults(imports_of(CASES / "layers_upward", "layers_upward"), layers) == []


def test_circle_through_an_import_inside_a_function_fails():
    imports = imports_of(CASES / "layers_circle", "layers_circle")
    assert imports == {"first": {"second": 1}, "second": {"first": 3}}
    assert layer_faults(imports, CIRCLE) == ["circle of first, second"]
    assert layer_faults(dict(reversed(list(imports.items()))), CIRCLE) == ["circle of first, second"]


def test_module_that_imports_itself_is_a_circle():
    assert circles({"first": {"first": 1}, "second": {}}) == [["first"]]


# missing and garbled inputs

def test_module_outside_the_table_fails_naming_it():
    with pytest.raises(LayerError, match="module top stands in no layer"):
        layer_faults(imports_of(CASES / "layers_upward", "layers_upward"), UPWARD[:1])


def test_table_naming_a_missing_module_fails_naming_it():
    with pytest.raises(LayerError, match="names middle, which is no module"):
        layer_faults(imports_of(CASES / "layers_upward", "layers_upward"), UPWARD + (("higher", ("middle",)),))


def test_import_of_a_missing_module_fails_naming_it(tmp_path):
    folder = shutil.copytree(CASES / "layers_upward", tmp_path / "layers_upward")
    (folder / "top.py").write_text("from .middle import LEVEL\n")
    with pytest.raises(LayerError, match="top line 1 imports middle, which is no module"):
        layer_faults(imports_of(folder, "layers_upward"), UPWARD)


def test_garbled_module_fails_naming_its_file(tmp_path):
    folder = shutil.copytree(CASES / "layers_circle", tmp_path / "layers_circle")
    text = (folder / "second.py").read_text()
    (folder / "second.py").write_text(text[:text.index("(")])
    with pytest.raises(LayerError, match=r"second\.py: cannot parse line 1"):
        imports_of(folder, "layers_circle")


def test_folder_without_modules_fails_naming_it(tmp_path):
    with pytest.raises(LayerError, match=f"{tmp_path}: no module to read"):
        imports_of(tmp_path, "layers_upward")
