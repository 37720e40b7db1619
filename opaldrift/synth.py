import json
import shutil
import subprocess
from pathlib import Path

from . import liberty

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "synth" / "adder4.v"
SCRIPT = ROOT / "synth" / "map.ys"
TOP = "adder4"


class SynthError(Exception):
    pass


def _header(library):
    return [(attribute.name, str(attribute.value)) for attribute in library.attributes]


def merge_libraries(paths, name):
    """One library holding the cell groups of written per-cell files, unchanged.

    ABC drops a library of one cell ("Library with only 1 cell classes cannot be used"), so
    Yosys cannot map onto the per-cell files one by one. Headers must agree attribute for attribute.
    """
    if not paths:
        raise SynthError("no written Liberty to map onto")
    merged = None
    others, templates, cells = [], {}, []
    for path in paths:
        library = liberty.parse_written(path, SynthError)
        if merged is None:
            merged = library
            others = [group for group in library.groups if group.group_name not in ("cell", "lu_table_template")]
        elif _header(library) != _header(merged):
            raise SynthError(f"{path}: library header differs from that of {paths[0]}")
        for group in library.groups:
            if group.group_name == "cell":
                cells.append(group)
            elif group.group_name == "lu_table_template":
                # a template is named after its shape, which is all that ABC reads of it
                templates.setdefault(str(group.args[0]), group)
    merged.args = [name]
    merged.groups = others + list(templates.values()) + cells
    cells = [str(group.args[0]) for group in cells]
    if len(set(cells)) != len(cells):
        raise SynthError(f"a cell is written in more than one file: {', '.join(sorted(cells))}")
    return str(merged) + "\n", cells


def map_design(paths, folder):
    """Synthesise the adder with Yosys and map it with ABC; returns the count of each cell."""
    if shutil.which("yosys") is None:
        raise SynthError("yosys is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    text, cells = merge_libraries(paths, "opal_drift_mapping")
    (folder / "library.lib").write_text(text)
    shutil.copyfile(DESIGN, folder / DESIGN.name)

    process = subprocess.run(["yosys", "-q", "-l", "yosys.log", "-s", str(SCRIPT)], cwd=folder,
                             capture_output=True, text=True)
    if process.returncode != 0:
        lines = (process.stderr or process.stdout).strip().splitlines()
        raise SynthError(f"yosys exited {process.returncode} mapping {TOP} "
                         f"({lines[-1] if lines else 'no output'}; see {folder / 'yosys.log'})")
    try:
        modules = json.loads((folder / "stat.json").read_text())["modules"]
        counts = modules[f"\\{TOP}"]["num_cells_by_type"]
    except (FileNotFoundError, json.JSONDecodeError, KeyError) as error:
        raise SynthError(f"{folder / 'stat.json'}: no cell counts of {TOP} ({error})")
    if not counts:
        raise SynthError(f"{TOP} mapped to no cell")
    unmapped = sorted(name for name in counts if name not in cells)
    if unmapped:
        raise SynthError(f"{TOP} keeps cells that are not in the written library: {', '.join(unmapped)}")
    return dict(sorted(counts.items()))
