"""Make prerequisites and the cell list"""
import ast
import modulefinder
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from ilex import deps

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "make"
PROJECT = ("Makefile", "ilex", "cells", "benches", "signoff", "scripts", "requirements.txt", "requirements-hdl21.txt")
GOALS = ("library", "views", "test")
HEADERS = ("# Variables", "# Pattern-specific Variable Values", "# Directories", "# Implicit Rules", "# Files",
           "# VPATH Search Paths")
RULE = re.compile(r"^([^#\t][^:=]*?)::?(?:\s+(.*))?$")
VARIABLE = re.compile(r"^(\S+) :?= ?(.*)$")
AUTOMATIC = re.compile(r"^# ([@*<^+?|%]) := ?(.*)$")
REFERENCE = re.compile(r"\$(?:\(([A-Za-z_][\w.]*)\)|([@*<^+?]))")
MODULE = re.compile(r"(?:^|\s)-m\s+(ilex(?:\.\w+)+)")
VENV_PYTHON = re.compile(r"(?:^|\s)(\S+)/bin/python\S*")


class CellListError(RuntimeError):
    pass


@dataclass
class Rule:
    prerequisites: list
    recipe: str = ""
    automatic: dict = field(default_factory=dict)
    also: list = field(default_factory=list)


# project copies and make
def copy_project(folder):
    for name in PROJECT:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, folder / name)
    return folder


def make(folder, *arguments, succeed=True):
    # drop the flags of a calling make, whose jobserver this run cannot reach
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    result = subprocess.run(["make", "--no-print-directory", "-C", str(folder), *arguments],
                            env=environment, capture_output=True, text=True)
    if succeed:
        assert result.returncode == 0, f"make {' '.join(arguments)} exited with {result.returncode}\n{result.stderr[-3000:]}"
    return result


def touch_later(path):
    # step past the file system's clock tick, so the file is newer than every target just touched
    time.sleep(0.05)
    path.touch()


def cells_in(folder):
    return sorted(path.stem for path in (folder / "cells").glob("*.py"))


# make's database
def database(text):
    """Variables and file rules of a make -p print, pattern rules under their % targets."""
    variables, rules = {}, {}
    section = None

    # read the last print only, as make prints one before it restarts on a remade build/deps.mk
    prints = text.split("\n# Make data base, printed on ")
    assert len(prints) > 1, "make printed no data base"
    for block in re.split(r"\n[ \t]*\n", prints[-1]):
        lines = block.splitlines()
        if block.strip() in HEADERS:
            section = block.strip()
            continue
        if section == "# Variables":
            for line in lines:
                match = VARIABLE.match(line)
                if match and not line.startswith("#"):
                    variables[match.group(1)] = match.group(2)
            continue
        if section not in ("# Implicit Rules", "# Files") or "# Not a target:" in lines:
            continue
        heads = [RULE.match(line) for line in lines if not line.startswith(("#", "\t"))]
        heads = [match for match in heads if match]
        if not heads:
            continue
        words = (heads[0].group(2) or "").split("|")[0].split()
        rule = Rule(words, "\n".join(line[1:] for line in lines if line.startswith("\t")))
        for line in lines:
            automatic = AUTOMATIC.match(line)
            if automatic:
                rule.automatic[automatic.group(1)] = automatic.group(2)
            if line.startswith("#  Also makes: "):
                rule.also = line.split(":", 1)[1].split()
        for target in heads[0].group(1).split():
            rules[target] = rule
    return variables, rules


def expand(text, variables, automatic, depth=0):
    """TEXT with its automatic variables and plain $(NAME) references replaced, functions left as they are."""
    if depth > 20:
        raise AssertionError(f"variables nest too deep in {text!r}")

    def one(match):
        name = match.group(1) or match.group(2)
        if name in automatic:
            return automatic[name]
        if name in variables:
            return expand(variables[name], variables, automatic, depth + 1)
        return match.group(0)
    return REFERENCE.sub(one, text)


# imports, read by modulefinder
class Imports:
    def __init__(self, folder):
        self.folder = Path(folder).resolve()
        self.found = {}

    def of(self, module=None, script=None):
        key = module or script
        if key not in self.found:
            finder = modulefinder.ModuleFinder(path=[str(self.folder)])
            if script:
                finder.run_script(str(self.folder / script))
            else:
                finder.import_hook(module)
            files = {Path(item.__file__).resolve() for item in finder.modules.values() if item.__file__}
            self.found[key] = {path.relative_to(self.folder).as_posix() for path in files
                               if path.is_relative_to(self.folder)}
        return self.found[key]


def check(folder, text):
    """Problems of every target whose recipe runs ilex.X or a venv python, and the runs checked."""
    variables, rules = database(text)
    imports = Imports(folder)
    problems, runs = [], []
    for target, rule in sorted(rules.items()):
        if "%" in target or not rule.recipe:
            continue
        command = expand(rule.recipe, variables, rule.automatic)
        needed = {f"{venv}/.done" for venv in VENV_PYTHON.findall(command)}
        module = MODULE.search(command)
        cell = None
        if module:
            needed |= imports.of(module=module.group(1))
            if module.group(1) == "ilex.export":
                cell = shlex.split(command[module.end():])[0]
                needed |= imports.of(script=f"cells/{cell}.py")
            runs.append((target, module.group(1), cell, rule.also))
        missing = sorted(needed - set(rule.prerequisites))
        if missing:
            what = module.group(1) if module else "a venv python"
            problems.append(f"{target}: runs {what}, misses {' '.join(missing)}")
    patterns = {match.group(1) for target, rule in rules.items() if "%" in target
                for match in [MODULE.search(rule.recipe)] if match}
    return problems, runs, patterns, variables


def show(problems):
    for problem in problems:
        print(f"  {problem}")


# prerequisites in the project's Makefile
def test_every_step_depends_on_its_imports(tmp_path):
    folder = copy_project(tmp_path)
    print(f"make -pn {' '.join(GOALS)} in a copy of the project")
    problems, runs, patterns, variables = check(folder, make(folder, "-pn", *GOALS).stdout)
    modules = sorted({module for _, module, _, _ in runs})
    for module in modules:
        print(f"  {module}: {sum(1 for _, other, _, _ in runs if other == module)} targets")
    show(problems)
    assert not problems

    print("every module a pattern rule runs was checked on a file, every cell has its netlist")
    assert runs
    assert patterns <= set(modules), f"pattern rules of {sorted(patterns - set(modules))} were not checked"
    exported = {cell: [target, *also] for target, module, cell, also in runs if module == "ilex.export"}
    assert sorted(exported) == cells_in(folder)
    for cell, targets in exported.items():
        assert f"build/cdl/{cell}.cdl" in targets, f"{cell}: export makes {targets}"


def test_old_lef_rule_fails_the_check(tmp_path):
    folder = copy_project(tmp_path)
    cell = cells_in(folder)[0]
    for made in (f"build/gds/{cell}.gds", f"build/cdl/{cell}.cdl", ".venv/.done"):
        (folder / made).parent.mkdir(parents=True, exist_ok=True)
        (folder / made).touch()

    print(f"{CASES / 'lef_old_rule.mk'} on build/lef/{cell}.lef")
    result = make(folder, "-pn", "-f", str(CASES / "lef_old_rule.mk"), f"build/lef/{cell}.lef")
    problems, runs, _, _ = check(folder, result.stdout)
    show(problems)
    assert [module for _, module, _, _ in runs] == ["ilex.lef"]
    assert len(problems) == 1
    for missing in ("ilex/cdl.py", "ilex/layers.py", ".venv/.done"):
        assert missing in problems[0].split()


def test_new_import_needs_the_fragment_remade(tmp_path):
    folder = copy_project(tmp_path)
    cell = cells_in(folder)[0]
    fixed = ["-f", str(CASES / "lef_fixed_list.mk"), f"build/lef/{cell}.lef"]
    for made in (f"build/gds/{cell}.gds", f"build/cdl/{cell}.cdl", ".venv/.done"):
        (folder / made).parent.mkdir(parents=True, exist_ok=True)
        (folder / made).touch()

    print("before the new import: the generated fragment and the fixed-list rule pass")
    for arguments in (["lef"], fixed):
        problems, runs, _, _ = check(folder, make(folder, "-pn", *arguments).stdout)
        show(problems)
        assert runs and not problems
    assert "ilex/kit.py" not in Imports(folder).of(module="ilex.lef")

    # add the import
    lef = folder / "ilex" / "lef.py"
    lef.write_text(lef.read_text() + "from ilex import kit\n")
    touch_later(lef)
    print("ilex/lef.py imports ilex.kit, so its targets must depend on ilex/kit.py")

    print("the fragment from before the import, kept by make -o, fails for every LEF")
    problems, runs, _, _ = check(folder, make(folder, "-pn", "-o", "build/deps.mk", "lef").stdout)
    show(problems)
    assert len(problems) == len([run for run in runs if run[1] == "ilex.lef"]) == len(cells_in(folder))
    assert all(problem.split(" misses ")[1].split() == ["ilex/kit.py"] for problem in problems)

    print("the fixed-list rule fails")
    problems, _, _, _ = check(folder, make(folder, "-pn", *fixed).stdout)
    show(problems)
    assert len(problems) == 1 and problems[0].split(" misses ")[1].split() == ["ilex/kit.py"]

    print("make remakes the fragment, then the check passes")
    result = make(folder, "-pn", "lef")
    assert "-m ilex.deps" in result.stdout
    problems, runs, _, _ = check(folder, result.stdout)
    show(problems)
    assert runs and not problems


# the generator
@pytest.mark.parametrize("case, place, message", [
    ("garbled.py", "ilex/layers.py", "ilex/layers.py:5: syntax error"),
    ("garbled.py", "cells/{cell}.py", "cells/{cell}.py:5: syntax error"),
    ("missing_module.py", "ilex/lef.py", "ilex/lef.py:2: imports ilex.nosuch"),
    ("no_description.py", "cells/{cell}.py", "cells/{cell}.py: has no module-level description"),
    ("description_computed.py", "cells/{cell}.py", "cells/{cell}.py:6: description is not a literal dict"),
    ("description_no_kind.py", "cells/{cell}.py", "cells/{cell}.py:4: description has no kind string"),
])
def test_generator_refuses(tmp_path, case, place, message):
    folder = copy_project(tmp_path)
    cell = cells_in(folder)[0]
    place, message = place.format(cell=cell), message.format(cell=cell)
    environment = dict(os.environ, PYTHONPATH=str(folder))
    generate = [sys.executable, "-m", "ilex.deps", "--out", "build/deps.mk"]
    assert subprocess.run(generate, cwd=folder, env=environment, capture_output=True).returncode == 0
    before = (folder / "build" / "deps.mk").read_text()

    print(f"{case} as {place}")
    shutil.copy(CASES / case, folder / place)
    result = subprocess.run(generate, cwd=folder, env=environment, capture_output=True, text=True)
    print(f"  {result.stderr.strip()}")
    assert result.returncode == 1
    assert message in result.stderr
    assert (folder / "build" / "deps.mk").read_text() == before

    print("  make stops on it too")
    touch_later(folder / place)
    result = make(folder, "-n", "lef", succeed=False)
    assert result.returncode != 0 and message in result.stderr


def test_generator_follows_relative_and_lazy_imports(tmp_path):
    folder = copy_project(tmp_path)
    shutil.copy(CASES / "relative.py", folder / "ilex" / "relative.py")
    text = deps.fragment(folder)[0]
    line = next(line for line in text.splitlines() if line.startswith("IMPORTS.ilex.relative :="))
    print(line)
    assert line.split(":= ")[1].split() == ["ilex/__init__.py", "ilex/kit.py", "ilex/layers.py", "ilex/relative.py"]
    assert sorted(line.split(":= ")[1].split()) == sorted(Imports(folder).of(module="ilex.relative"))


# one cell list
def description_kind(path):
    tree = ast.parse(path.read_text())
    for node in tree.body:
        if isinstance(node, ast.Assign) and [getattr(target, "id", None) for target in node.targets] == ["description"]:
            return ast.literal_eval(node.value)["kind"]
    raise AssertionError(f"{path}: no description")


def make_cells(folder):
    variables = database(make(folder, "-pn", "setup").stdout)[0]
    return variables["CELLS"].split(), variables["GATES"].split()


def test_cells_and_gates_come_from_the_cell_files(tmp_path):
    folder = copy_project(tmp_path)
    cells, gates = make_cells(folder)
    kinds = {path.stem: description_kind(path) for path in (folder / "cells").glob("*.py")}
    print(f"CELLS {' '.join(cells)}\nGATES {' '.join(gates)}")
    assert sorted(cells) == sorted(kinds)
    assert sorted(gates) == sorted(cell for cell, kind in kinds.items() if kind == "combinational")

    # Add and remove cell files older than the fragment, so only the change of the list can remake it.
    old = time.time() - 3600
    flipflop = next(cell for cell, kind in sorted(kinds.items()) if kind != "combinational")
    gate = gates[0]
    added = {}
    for source, kind in ((flipflop, "not combinational"), (gate, "combinational")):
        name = re.sub(r"^ilex_", "ilex_try_", source)
        path = folder / "cells" / f"{name}.py"
        path.write_text((folder / "cells" / f"{source}.py").read_text().replace(source, name))
        os.utime(path, (old, old))
        added[name] = kind == "combinational"
        print(f"added {name}, {kind}")
    cells, gates = make_cells(folder)
    for name, combinational in added.items():
        assert name in cells
        assert (name in gates) == combinational

    removed = gates[-1]
    (folder / "cells" / f"{removed}.py").unlink()
    print(f"removed {removed}")
    cells, gates = make_cells(folder)
    assert removed not in cells and removed not in gates
    assert sorted(cells) == cells_in(folder)


def library_cells(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise CellListError(f"{path}: garbled: {error}") from None
    cells = data.get("library", {}).get("cells") if isinstance(data.get("library"), dict) else None
    if not isinstance(cells, list) or not all(isinstance(cell, str) for cell in cells):
        raise CellListError(f"{path}: has no [library] cells list")
    return cells


def cell_list_differences(listed, found):
    extra = sorted(set(listed) - set(found))
    missing = sorted(set(found) - set(listed))
    problems = []
    if extra:
        problems.append(f"listed without a file in cells/: {' '.join(extra)}")
    if missing:
        problems.append(f"in cells/ but not listed: {' '.join(missing)}")
    return problems


def test_signoff_lists_the_cells_of_cells_folder():
    listed = library_cells(ROOT / "signoff" / "ilex.toml")
    print(f"signoff/ilex.toml lists {len(listed)} cells, cells/ holds {len(cells_in(ROOT))}")
    problems = cell_list_differences(listed, cells_in(ROOT))
    show(problems)
    assert not problems


def test_cell_list_check_names_extra_and_missing():
    found = cells_in(ROOT)
    listed = library_cells(CASES / "library_extra_missing.toml")
    problems = cell_list_differences(listed, found)
    show(problems)
    assert problems == ["listed without a file in cells/: ilex_nand9_1",
                        f"in cells/ but not listed: {' '.join(cell for cell in found if cell != 'ilex_aoi22_2')}"]

    print("order does not count, one cell too few or too many does")
    assert cell_list_differences(list(reversed(found)), found) == []
    assert cell_list_differences(found[1:], found) == [f"in cells/ but not listed: {found[0]}"]
    assert cell_list_differences(found + ["ilex_nand9_1"], found) == ["listed without a file in cells/: ilex_nand9_1"]


@pytest.mark.parametrize("case, message", [
    ("library_absent.toml", "has no [library] cells list"),
    ("library_garbled.toml", "garbled"),
])
def test_cell_list_check_refuses(case, message):
    print(case)
    with pytest.raises(CellListError, match=re.escape(message)):
        library_cells(CASES / case)


# what make -n wants after an edit
def commands(result):
    return [line for line in result.stdout.splitlines() if MODULE.search(line)]


def touch_all(folder):
    _, rules = database(make(folder, "-pn", "library").stdout)
    for target in rules:
        if "%" not in target and "/" in target:
            (folder / target).parent.mkdir(parents=True, exist_ok=True)
    make(folder, "-t", "library")


@pytest.mark.parametrize("module, goals, steps", [
    ("cdl", ("sticks", "layout", "lef", "writebench"), ("ilex.sticks", "ilex.layout", "ilex.lef")),
    ("layers", ("layout", "lef"), ("ilex.layout", "ilex.lef")),
])
def test_touched_module_remakes_its_targets(tmp_path, module, goals, steps):
    folder = copy_project(tmp_path)
    touch_all(folder)
    print(f"every target touched, make -n {' '.join(goals)} wants nothing")
    assert commands(make(folder, "-n", *goals)) == []

    touch_later(folder / "ilex" / f"{module}.py")
    wanted = commands(make(folder, "-n", *goals))
    print(f"touch ilex/{module}.py, make -n {' '.join(goals)} wants {len(wanted)} commands")
    for line in wanted:
        print(f"  {line[:110]}")
    for cell in cells_in(folder):
        for step in steps:
            assert any(f"-m {step} " in line and f"/{cell}." in line for line in wanted), f"{cell}: no {step}"
    if "writebench" in goals:
        assert any("-m ilex.writebench " in line for line in wanted)


def test_fresh_dry_run_writes_only_the_fragment(tmp_path):
    folder = copy_project(tmp_path)
    before = {path for path in folder.rglob("*") if "__pycache__" not in path.parts}
    result = make(folder, "-n")
    lines = result.stdout.splitlines()
    print(f"make -n on a fresh copy: {len(lines)} lines, first {lines[0]}")
    assert "-m ilex.deps" in lines[0]
    after = {path for path in folder.rglob("*") if "__pycache__" not in path.parts}
    assert sorted(path.relative_to(folder).as_posix() for path in after - before) == ["build", "build/deps.mk"]

    print("each venv is made before its python runs")
    for venv in (".venv", ".venv-hdl21"):
        made = lines.index(f"touch {venv}/.done")
        used = [index for index, line in enumerate(lines) if line.startswith(f"{venv}/bin/python")]
        assert used and min(used) > made


# corners for the Liberty targets

def test_corners_come_from_the_locked_limits(tmp_path):
    folder = copy_project(tmp_path)
    text = deps.fragment(folder)[0]
    names = tomllib.loads((folder / deps.LIMITS).read_text())["corner"]
    lines = {line.split(" := ")[0]: line.split(" := ")[1] for line in text.splitlines() if " := " in line}
    print(lines["CORNERS"], "/", lines["TYPICAL"])
    assert lines["CORNERS"].split() == [entry["name"] for entry in names]
    assert lines["TYPICAL"] == next(entry["name"] for entry in names if entry["process"] == "tt")
    assert deps.main(["--out", str(folder / "build" / "deps.mk"), "--root", str(folder)]) == 0
    result = make(folder, "-pn", "-o", "build/deps.mk", "liberty")
    for entry in names:
        assert re.search(rf"^build/lib/ilex_{entry['name']}\.lib:", result.stdout, re.MULTILINE), entry["name"]


@pytest.mark.parametrize("text, message", [
    (None, "does not exist"),
    ("kind = [", "cannot be read"),
    ('kind = "cells"\n', "no [[corner]] entries"),
    ('[[corner]]\nname = "a"\nprocess = "ss"\n[[corner]]\nname = "b"\nprocess = "ff"\n', "0 corners at process tt"),
    ('[[corner]]\nname = "a b"\nprocess = "tt"\n', "no name that make can use"),
])
def test_corner_names_refused(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    print(f"limits {text!r}")
    with pytest.raises(deps.DepsError, match=re.escape(message)):
        deps.corner_names(path)
