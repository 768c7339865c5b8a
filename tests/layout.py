"""The package layout table of the README, and the imports of the package held against it."""

import ast
import fnmatch
import re
from dataclasses import dataclass
from pathlib import Path, PurePosixPath

HEADER = ("folder", "holds", "may import")
PACKAGE = "opxtalk"


class LayoutError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    place: str
    allowed: tuple

    def holds(self, path):
        """Path is a module's path from the project root, with forward slashes."""
        if self.place.endswith("/"):
            return path.startswith(self.place)
        given, wanted = PurePosixPath(path).parts, PurePosixPath(self.place).parts
        return len(given) == len(wanted) and all(fnmatch.fnmatchcase(a, b) for a, b in zip(given, wanted))

    @property
    def rank(self):
        """A file beats a pattern, a pattern beats a folder, and a deeper folder beats its parent."""
        if self.place.endswith("/"):
            return (0, self.place.count("/"))
        return (1 if "*" in self.place else 2, 0)


def rows(text):
    """[Row] of the layout table in a Markdown text."""
    lines = text.splitlines()
    header = [number for number, line in enumerate(lines) if cells(line) == list(HEADER)]
    if len(header) != 1:
        raise LayoutError(f"{len(header)} tables headed {' | '.join(HEADER)}, where one is needed")
    found = []
    for number in range(header[0] + 2, len(lines)):
        line = lines[number]
        if not line.startswith("|"):
            break
        row = cells(line)
        if len(row) != 3:
            raise LayoutError(f"line {number + 1}: {len(row)} cells where the table has 3")
        place = quoted(row[0], number)
        if len(place) != 1:
            raise LayoutError(f"line {number + 1}: the first cell must name one folder or file, not {row[0]!r}")
        allowed = () if row[2] == "none" else tuple(quoted(row[2], number))
        if not allowed and row[2] != "none":
            raise LayoutError(f"line {number + 1}: may import {row[2]!r}, neither none nor quoted rows")
        found.append(Row(place[0], allowed))
    if not found:
        raise LayoutError("the layout table has no rows")
    places = [row.place for row in found]
    if len(set(places)) != len(places):
        raise LayoutError(f"a row is given twice in {', '.join(places)}")
    for row in found:
        if unknown := [name for name in row.allowed if name not in places]:
            raise LayoutError(f"{row.place} may import {unknown[0]}, which is no row of the table")
    return found


def cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def quoted(cell, number):
    names = re.findall(r"`([^`]+)`", cell)
    if re.sub(r"`[^`]+`", "", cell).replace(",", "").strip():
        raise LayoutError(f"line {number + 1}: {cell!r} holds more than quoted names")
    return names


def row_of(path, table):
    """The row that holds a module's path, or None."""
    holding = [row for row in table if row.holds(path)]
    return max(holding, key=lambda row: row.rank) if holding else None


def module_name(path):
    parts = list(PurePosixPath(path).with_suffix("").parts)
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imports(path, root):
    """[(line, module)] of the package's modules that a module imports, including those inside functions."""
    source = Path(root) / path
    try:
        tree = ast.parse(source.read_text(), filename=str(source))
    except (OSError, SyntaxError, ValueError) as error:
        raise LayoutError(f"cannot read {path}: {error}") from error
    package = module_name(path).split(".")
    if not path.endswith("__init__.py"):
        package = package[:-1]
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found += [(node.lineno, alias.name) for alias in node.names if is_ours(alias.name)]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                if node.level > len(package):
                    raise LayoutError(f"{path} line {node.lineno}: a relative import above the package")
                base = ".".join(package[:len(package) - node.level + 1] + ([node.module] if node.module else []))
            else:
                base = node.module
            if is_ours(base):
                found += [(node.lineno, target(base, alias.name, root)) for alias in node.names]
    return found


def is_ours(name):
    return name == PACKAGE or name.startswith(PACKAGE + ".")


def target(base, name, root):
    """The module that `from base import name` reads: the submodule where there is one, or base itself."""
    inner = f"{base}.{name}"
    return inner if file_of(inner, root) else base


def file_of(module, root):
    """The path of a module from the project root, or None where the package has no such module."""
    stem = module.replace(".", "/")
    for path in (f"{stem}.py", f"{stem}/__init__.py"):
        if (Path(root) / path).is_file():
            return path
    return None


def violations(root, table):
    """[text] of each module that no row holds and each import that its row does not allow."""
    root = Path(root)
    modules = sorted(path.relative_to(root).as_posix() for path in (root / PACKAGE).rglob("*.py"))
    if not modules:
        raise LayoutError(f"no module under {root / PACKAGE}")
    found = []
    for path in modules:
        own = row_of(path, table)
        if own is None:
            found.append(f"{path}: no row of the layout table holds it")
            continue
        for line, module in imports(path, root):
            other = file_of(module, root)
            if other is None:
                found.append(f"{path} line {line}: imports {module}, which is no module of the package")
                continue
            theirs = row_of(other, table)
            if theirs is None:
                found.append(f"{path} line {line}: imports {module}, which no row of the layout table holds")
            elif theirs != own and theirs.place not in own.allowed:
                found.append(f"{path} line {line}: {own.place} may not import {module} of {theirs.place}")
    return found
