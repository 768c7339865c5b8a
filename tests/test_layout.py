"""The package against the layout table of the README, and the table's reader on small trees."""

import pytest

import layout
from opxtalk import kit

README = (kit.ROOT / "README.md").read_text()
TABLE = layout.rows(README)

# one module a row, each importing only what its row allows
CLEAN = {
    "opxtalk/__init__.py": '"""The package."""\n',
    "opxtalk/kit.py": "import os\n",
    "opxtalk/spice.py": "from . import kit\n",
    "opxtalk/cli.py": "from . import kit\nfrom .benches import kitref\nfrom .xtalk import sweep\n",
    "opxtalk/pads/__init__.py": "",
    "opxtalk/pads/driver.py": "import numpy\n\nfrom .. import kit, spice\n",
    "opxtalk/xtalk/__init__.py": "",
    "opxtalk/xtalk/sweep.py": "from ..pads import driver\nfrom .solver import cases\n",
    "opxtalk/xtalk/solver/__init__.py": "from . import cases\n",
    "opxtalk/xtalk/solver/cases.py": "from ...pads import driver\n",
    "opxtalk/benches/__init__.py": "",
    "opxtalk/benches/kitref.py": "from .. import kit\nfrom ..pads.driver import main\nfrom ..xtalk import sweep\n",
}


def tree(tmp_path):
    for name, text in CLEAN.items():
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return tmp_path


def found(tmp_path, path, text):
    """The violations of the clean tree with one module written or replaced."""
    root = tree(tmp_path)
    (root / path).parent.mkdir(parents=True, exist_ok=True)
    (root / path).write_text(text)
    return layout.violations(root, TABLE)


# the package itself

def test_package_follows_the_readme_layout():
    assert layout.violations(kit.ROOT, TABLE) == []


def test_arrows_run_from_the_benches_to_the_solver_to_the_pad_models():
    """The table itself must not be loosened, or a pad model importing a bench would pass."""
    top = "opxtalk/*.py"
    assert TABLE == [layout.Row(top, ()), layout.Row("opxtalk/pads/", (top,)),
                     layout.Row("opxtalk/xtalk/", (top, "opxtalk/pads/")),
                     layout.Row("opxtalk/benches/", (top, "opxtalk/pads/", "opxtalk/xtalk/")),
                     layout.Row("opxtalk/cli.py", (top, "opxtalk/pads/", "opxtalk/xtalk/", "opxtalk/benches/"))]


# imports on small trees

def test_clean_tree_passes(tmp_path):
    assert layout.violations(tree(tmp_path), TABLE) == []


@pytest.mark.parametrize("text", [
    "from ..benches import kitref\n",
    "from ..benches.kitref import main\n",
    "import opxtalk.benches.kitref\n",
    "from opxtalk import benches\n",
    "from .. import kit\n\n\ndef late():\n    from ..benches import kitref\n    return kitref\n",
])
def test_pad_model_importing_a_bench_fails(tmp_path, text):
    [one] = found(tmp_path, "opxtalk/pads/driver.py", text)
    assert one.startswith("opxtalk/pads/driver.py line ") and "of opxtalk/benches/" in one


def test_arrow_from_the_solver_to_the_pads_runs_one_way(tmp_path):
    assert found(tmp_path, "opxtalk/xtalk/solver/abcd.py", "from ...pads import driver\n") == []
    [one] = found(tmp_path, "opxtalk/pads/receiver.py", "from ..xtalk.solver import abcd\n")
    assert "opxtalk/pads/ may not import opxtalk.xtalk.solver.abcd of opxtalk/xtalk/" in one


def test_solver_importing_a_bench_fails(tmp_path):
    [one] = found(tmp_path, "opxtalk/xtalk/solver/cases.py", "from ...benches import kitref\n")
    assert "opxtalk/xtalk/ may not import opxtalk.benches.kitref" in one


def test_top_module_importing_the_command_or_a_pad_model_fails(tmp_path):
    [one] = found(tmp_path, "opxtalk/spice.py", "from . import cli\n")
    assert "opxtalk/*.py may not import opxtalk.cli of opxtalk/cli.py" in one
    [one] = found(tmp_path, "opxtalk/liberty.py", "from .pads import driver\n")
    assert "opxtalk/*.py may not import opxtalk.pads.driver" in one


def test_module_in_a_folder_without_a_row_fails(tmp_path):
    assert found(tmp_path, "opxtalk/views/spef.py", "from .. import kit\n") == [
        "opxtalk/views/spef.py: no row of the layout table holds it"]


def test_import_of_a_missing_module_fails(tmp_path):
    [one] = found(tmp_path, "opxtalk/pads/driver.py", "from ..nosuch import thing\n")
    assert "imports opxtalk.nosuch, which is no module of the package" in one


def test_module_that_cannot_be_read_fails(tmp_path):
    with pytest.raises(layout.LayoutError, match="cannot read"):
        found(tmp_path, "opxtalk/pads/driver.py", "from .. import (kit\n")
    with pytest.raises(layout.LayoutError, match="above the package"):
        found(tmp_path, "opxtalk/pads/driver.py", "from .... import kit\n")


def test_tree_without_the_package_fails(tmp_path):
    with pytest.raises(layout.LayoutError, match="no module"):
        layout.violations(tmp_path, TABLE)


# the table

@pytest.mark.parametrize("order", [1, -1])
def test_file_row_beats_the_pattern_and_the_deeper_folder_its_parent(order):
    table = [layout.Row("opxtalk/*.py", ()), layout.Row("opxtalk/cli.py", ()), layout.Row("opxtalk/x/", ()),
             layout.Row("opxtalk/x/y/", ())][::order]
    assert layout.row_of("opxtalk/cli.py", table).place == "opxtalk/cli.py"
    assert layout.row_of("opxtalk/kit.py", table).place == "opxtalk/*.py"
    assert layout.row_of("opxtalk/x/y/z.py", table).place == "opxtalk/x/y/"
    assert layout.row_of("opxtalk/x/z.py", table).place == "opxtalk/x/"
    assert layout.row_of("opxtalk/w/z.py", table) is None


def table_text(*lines):
    return "\n".join(["# Layout", "", "| folder | holds | may import |", "| --- | --- | --- |", *lines, ""])


def test_table_is_read_with_its_rows():
    table = layout.rows(table_text("| `a/*.py` | top | none |", "| `a/b/` | pads | `a/*.py` |"))
    assert table == [layout.Row("a/*.py", ()), layout.Row("a/b/", ("a/*.py",))]


@pytest.mark.parametrize("text, message", [
    ("# Layout\n\nno table here\n", "0 tables"),
    (table_text("| `a/*.py` | top | none |") * 2, "2 tables"),
    (table_text(), "no rows"),
    (table_text("| `a/*.py` | top |"), "2 cells"),
    (table_text("| a/*.py | top | none |"), "more than quoted names"),
    (table_text("| `a/*.py` `a/b/` | top | none |"), "one folder or file"),
    (table_text("| `a/*.py` | top | none |", "| `a/b/` | pads | `a/c/` |"), "no row of the table"),
    (table_text("| `a/*.py` | top | none |", "| `a/b/` | pads | the top modules |"), "more than quoted names"),
    (table_text("| `a/*.py` | top | none |", "| `a/b/` | pads | |"), "neither none nor quoted rows"),
    (table_text("| `a/*.py` | top | none |", "| `a/*.py` | again | none |"), "given twice"),
], ids=["no table", "two tables", "no rows", "two cells", "unquoted place", "two places", "unknown row",
        "unquoted import", "empty import", "row twice"])
def test_missing_or_garbled_table_fails(text, message):
    with pytest.raises(layout.LayoutError, match=message):
        layout.rows(text)
