# Tests of the README results table

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import results  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain error | at most 3 | 1.5 | % | ff_hot | 0.2 | 1.5 | met on the extracted layout |
| Flag | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
"""


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def test_rows_go_between_the_markers(tmp_path):
    table = write(tmp_path, "table.md", TABLE)
    readme = write(tmp_path, "README.md", "# Title\n\n<!-- results: begin -->\nold\n<!-- results: end -->\n\nafter\n")
    assert results.main(["--readme", readme, "--run", "run A", f"vga={table}"]) == 0
    text = open(readme).read()
    assert "old" not in text and text.endswith("\n\nafter\n")
    assert "| Gain error | 1.5 % | ff_hot | 0.2 to 1.5 % | at most 3 | met on the extracted layout | vga |" in text
    assert "| Flag | 0 | tt |  | at most 0 | met on the schematic | vga |" in text
    assert "`run A`" in text


def test_missing_table_fails(tmp_path):
    readme = write(tmp_path, "README.md", "<!-- results: begin -->\n<!-- results: end -->\n")
    assert results.main(["--readme", readme, f"vga={tmp_path}/none.md"]) == 1


@pytest.mark.parametrize("text", ["", TABLE.replace("| Status |", "| State |"),
                                  TABLE.replace("| met on the schematic |", "")])
def test_garbled_table_fails(tmp_path, text):
    table = write(tmp_path, "table.md", text)
    readme = write(tmp_path, "README.md", "<!-- results: begin -->\n<!-- results: end -->\n")
    assert results.main(["--readme", readme, f"vga={table}"]) == 1


def test_readme_without_markers_fails(tmp_path):
    table = write(tmp_path, "table.md", TABLE)
    readme = write(tmp_path, "README.md", "# no markers\n")
    assert results.main(["--readme", readme, f"vga={table}"]) == 1
