"""The committed per-cell files of the CI sample, which [[rebuilt]] compares with CI's own, against the merged files."""

import re

import pytest

from opxtalk import cli, kit

LIB, MODELS = kit.ROOT / "lib", kit.ROOT / "models"


def cell_group(text, cell):
    """The text of the cell's group in a Liberty file, from its cell line to its closing brace."""
    match = re.search(rf"^(\s*)cell \({re.escape(cell)}\) {{\n", text, re.M)
    if not match:
        raise AssertionError(f"no cell ({cell}) group")
    depth, at = 1, match.end()
    while depth:
        brace = re.compile(r"[{}]").search(text, at)
        if not brace:
            raise AssertionError(f"the cell ({cell}) group does not close")
        depth += 1 if brace[0] == "{" else -1
        at = brace.end()
    return text[match.start():at]


def rows_of(text, cell):
    """The columns line and the rows of one cell of a model file, whatever command its first line names."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# written by "):
        raise AssertionError("the first line does not name its command")
    return [lines[1]] + [line for line in lines[2:] if line.split(",", 1)[0] == cell]


def test_cell_group_and_rows_are_read_strictly():
    text = "library (x) {\n  cell (a) {\n    pin (p) { }\n  }\n  cell (ab) {\n  }\n}\n"
    assert cell_group(text, "a") == "  cell (a) {\n    pin (p) { }\n  }"
    assert cell_group(text, "ab") == "  cell (ab) {\n  }"
    with pytest.raises(AssertionError, match="no cell"):
        cell_group(text, "b")
    with pytest.raises(AssertionError, match="does not close"):
        cell_group(text[:text.index("  }")], "a")
    assert rows_of("# written by `x`\ncell,v\na,1\nab,2\n", "a") == ["cell,v", "a,1"]
    with pytest.raises(AssertionError, match="first line"):
        rows_of("cell,v\na,1\n", "a")


# every committed per-cell file and the merged file whose part it must be
SAMPLE = [(LIB / "sample" / f"{cell}.lib", LIB / f"opxtalk_{cli.SAMPLE_CORNER}.lib", cell) for cell in cli.SAMPLE_CELLS]
SAMPLE += [(MODELS / "sample" / cli.sample_file("drivers", cli.SAMPLE_DRIVER),
            MODELS / f"drivers_{cli.SAMPLE_CORNER}.csv", cli.SAMPLE_DRIVER),
           (MODELS / "sample" / cli.sample_file("receivers", cli.SAMPLE_RECEIVER),
            MODELS / f"receivers_{cli.SAMPLE_CORNER}.csv", cli.SAMPLE_RECEIVER)]


def test_every_committed_per_cell_file_is_in_the_sample():
    committed = sorted(path for folder in (LIB / "sample", MODELS / "sample") for path in folder.iterdir())
    assert committed == sorted(path for path, _, _ in SAMPLE)


@pytest.mark.parametrize("single, merged, cell", SAMPLE, ids=lambda value: getattr(value, "name", None))
def test_per_cell_file_is_its_cells_part_of_the_merged_file(single, merged, cell):
    if single.suffix == ".lib":
        assert cell_group(single.read_text(), cell) == cell_group(merged.read_text(), cell)
    else:
        assert len(rows_of(single.read_text(), cell)) > 1
        assert rows_of(single.read_text(), cell) == rows_of(merged.read_text(), cell)
