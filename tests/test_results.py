# README results table tests
import pytest

from measure import results
from measure.enc import MeasureError
from tests.test_measure import CASES


def test_table_read():
    lines = results.read_table(str(CASES / "table_two_rows.md"))
    assert len(lines) == 4
    assert "21.3" in lines[2]


def test_table_missing():
    with pytest.raises(MeasureError, match="no such file"):
        results.read_table(str(CASES / "absent.md"))


def test_table_garbled(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit |\nnot a separator\n")
    with pytest.raises(MeasureError, match="no Markdown table"):
        results.read_table(str(path))


def test_replace_between_markers():
    readme = f"# Title\n\n{results.BEGIN}\nold\n{results.END}\n\nTail\n"
    updated = results.replace(readme, results.block(["| a |", "|---|", "| 1 |"], "run X"))
    assert "old" not in updated
    assert "run X" in updated and updated.endswith("\n\nTail\n")


def test_replace_needs_markers():
    with pytest.raises(MeasureError, match="marker"):
        results.replace("# Title\n", "text")
