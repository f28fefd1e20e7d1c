"""Make prerequisites from the imports"""
import argparse
import ast
import os
import sys
import tomllib
from pathlib import Path

GENERATOR = "ilex.deps"
PACKAGE = "ilex"
CELLS = "cells"
OWN = (PACKAGE, CELLS)
GATE_KIND = "combinational"
OUT = "build/deps.mk"
LIMITS = "signoff/ilex.limits.toml"
TYPICAL_PROCESS = "tt"


class DepsError(RuntimeError):
    pass


def parse(path, shown):
    try:
        return ast.parse(path.read_bytes(), filename=shown)
    except SyntaxError as error:
        raise DepsError(f"{shown}:{error.lineno}: syntax error: {error.msg}") from None
    except (OSError, ValueError) as error:
        raise DepsError(f"{shown}: cannot be read: {error}") from None


def module_name(path, root):
    parts = list(path.relative_to(root).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def module_files(dotted, root):
    """Files run by importing DOTTED (each package's __init__.py, then the module), None when one is absent."""
    parts = dotted.split(".")
    files = []
    for depth in range(1, len(parts) + 1):
        folder = root.joinpath(*parts[:depth])
        init = folder / "__init__.py"
        plain = folder.parent / f"{parts[depth - 1]}.py"
        if depth == len(parts) and plain.is_file():
            files.append(plain)
        elif init.is_file():
            files.append(init)
        elif not folder.is_dir():
            return None
    return files


def bound_names(tree):
    """Names bound at the top level of a module."""
    names = set()
    for node in tree.body:
        if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)):
            names.add(node.name)
        elif isinstance(node, (ast.Import, ast.ImportFrom)):
            names.update((alias.asname or alias.name).split(".")[0] for alias in node.names)
        elif isinstance(node, (ast.Assign, ast.AnnAssign, ast.AugAssign)):
            targets = node.targets if isinstance(node, ast.Assign) else [node.target]
            for target in targets:
                names.update(name.id for name in ast.walk(target) if isinstance(name, ast.Name))
    return names


def imports(tree, name, is_package):
    """(line, module, member) for every import in TREE, lazy ones included, relative ones resolved."""
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found.extend((node.lineno, alias.name, None) for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                parent = name.split(".") if is_package else name.split(".")[:-1]
                parent = parent[:len(parent) - (node.level - 1)]
                base = ".".join(parent + ([node.module] if node.module else []))
            found.extend((node.lineno, base, alias.name) for alias in node.names)
    return found


class Reader:
    def __init__(self, root):
        self.root = Path(root)
        self.trees = {}
        self.direct = {}

    def tree(self, path):
        if path not in self.trees:
            self.trees[path] = parse(path, path.relative_to(self.root).as_posix())
        return self.trees[path]

    def requires(self, path):
        """Own files that PATH imports directly."""
        if path in self.direct:
            return self.direct[path]
        name = module_name(path, self.root)
        files = set()
        for line, base, member in imports(self.tree(path), name, path.name == "__init__.py"):
            if base.split(".")[0] not in OWN:
                continue
            where = f"{path.relative_to(self.root)}:{line}"
            found = module_files(base, self.root)
            if found is None:
                raise DepsError(f"{where}: imports {base}, which has no file under {self.root}")
            files.update(found)
            if member is None or member == "*":
                continue

            # a name taken from a package is a submodule or something its __init__.py binds
            submodule = module_files(f"{base}.{member}", self.root)
            if submodule is not None:
                files.update(submodule)
                continue
            package = found[-1] if found and found[-1].name == "__init__.py" else None
            if found and package is None:
                continue
            if package is None or member not in bound_names(self.tree(package)):
                raise DepsError(f"{where}: imports {base}.{member}, which is neither a module nor a name bound in {base}")
        self.direct[path] = files
        return files

    def closure(self, path):
        """Files run by importing PATH's module, its packages included, and every own file they import."""
        seen = set(module_files(module_name(path, self.root), self.root))
        waiting = list(seen)
        while waiting:
            for other in self.requires(waiting.pop()):
                if other not in seen:
                    seen.add(other)
                    waiting.append(other)
        return sorted(item.relative_to(self.root).as_posix() for item in seen)


def cell_kind(path, tree):
    """The kind given in the module-level description dict of a cell file."""
    for node in tree.body:
        if isinstance(node, ast.Assign) and any(isinstance(t, ast.Name) and t.id == "description" for t in node.targets):
            try:
                description = ast.literal_eval(node.value)
            except (ValueError, TypeError):
                raise DepsError(f"{path}:{node.lineno}: description is not a literal dict") from None
            kind = description.get("kind") if isinstance(description, dict) else None
            if not isinstance(kind, str):
                raise DepsError(f"{path}:{node.lineno}: description has no kind string")
            return kind
    raise DepsError(f"{path}: has no module-level description dict")


def fragment(root):
    root = Path(root).resolve()
    reader = Reader(root)
    # skip hidden files (editor locks among them), as the wildcard of make does
    modules = [path for path in sorted((root / PACKAGE).rglob("*.py"))
               if not any(part.startswith(".") or part == "__pycache__" for part in path.relative_to(root).parts)]
    cells = [path for path in sorted((root / CELLS).glob("*.py")) if not path.name.startswith(".")]
    if not modules:
        raise DepsError(f"{root / PACKAGE}: no modules")
    if not cells:
        raise DepsError(f"{root / CELLS}: no cell files")

    # every file is read, so a garbled one fails even when nothing imports it
    closures = {module_name(path, root): reader.closure(path) for path in modules + cells}
    kinds = {path.stem: cell_kind(path.relative_to(root), reader.tree(path)) for path in cells}
    gates = [cell for cell, kind in kinds.items() if kind == GATE_KIND]
    sources = sorted(path.relative_to(root).as_posix() for path in reader.trees)

    corners, typical = corner_names(root / LIMITS)
    lines = [f"# generated by python -m {GENERATOR} from the imports of {PACKAGE}/ and {CELLS}/ and the corners of "
             f"{LIMITS}, remade by make",
             f"IMPORT_SOURCES := {' '.join(sources)}",
             f"GATES := {' '.join(gates)}",
             f"CORNERS := {' '.join(corners)}",
             f"TYPICAL := {typical}"]
    lines += [f"IMPORTS.{name} := {' '.join(files)}" for name, files in sorted(closures.items())]
    return "\n".join(lines) + "\n", len(modules), kinds, gates


def corner_names(path):
    """Names of the [[corner]] entries of the locked limits, and the one at the typical process."""
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DepsError(f"{path}: does not exist") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DepsError(f"{path}: cannot be read: {error}") from None
    entries = table.get("corner")
    if not isinstance(entries, list) or not entries or not all(isinstance(entry, dict) for entry in entries):
        raise DepsError(f"{path}: no [[corner]] entries")
    names = [entry.get("name") for entry in entries]
    if not all(isinstance(name, str) and name.isidentifier() for name in names):
        raise DepsError(f"{path}: a [[corner]] has no name that make can use")
    typical = [entry["name"] for entry in entries if entry.get("process") == TYPICAL_PROCESS]
    if len(typical) != 1:
        raise DepsError(f"{path}: {len(typical)} corners at process {TYPICAL_PROCESS}, not one")
    return names, typical[0]


def write(text, out):
    # replace the file in one step, so a make running beside this one never reads half of it
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    part = out.with_name(f".{out.name}.{os.getpid()}")
    part.write_text(text)
    os.replace(part, out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}",
                                     description="Write make prerequisites from the imports of ilex/ and cells/.")
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--root", default=".", help="project folder that holds ilex/ and cells/")
    args = parser.parse_args(argv)
    try:
        text, count, kinds, gates = fragment(args.root)
    except DepsError as error:
        print(f"deps: {error}", file=sys.stderr)
        return 1
    write(text, args.out)
    print(f"deps: {count} modules, {len(kinds)} cells ({len(gates)} {GATE_KIND}), wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
