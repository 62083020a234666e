# Leakage record tests
import math
import shutil
import subprocess
import sys

import pytest

from measure import leakage
from measure.enc import MeasureError
from tests.test_measure import CASES, ROOT

RUN = CASES / "leakage_run"
CORNERS = ["tt", "fs_hot"]


def read():
    return leakage.read_values(str(RUN / "spec" / "values.csv"), CORNERS)


def test_values_read():
    values = read()
    assert values["tt"][0] == (pytest.approx(589.0), pytest.approx(2470.0))
    assert values["fs_hot"][100] == (pytest.approx(603.4), pytest.approx(1986.0))
    assert list(values["tt"]) == [0, 25, 50, 100]


def test_shift_sign_and_size():
    shifts = leakage.shifts(read())
    assert shifts["tt"][0] == pytest.approx(481.0)
    assert shifts["fs_hot"][25] == pytest.approx(506.0)
    assert shifts["tt"][100] == 0


def test_largest_shift_either_order():
    values = read()
    assert leakage.largest_shift(values) == ("fs_hot", 0, pytest.approx(669.0))
    reversed_values = {corner: values[corner] for corner in reversed(CORNERS)}
    assert leakage.largest_shift(reversed_values) == ("fs_hot", 0, pytest.approx(669.0))


def test_largest_shift_by_magnitude():
    values = {"low": {0: (0, 1500.0), 100: (0, 2000.0)}, "high": {0: (0, 2400.0), 100: (0, 2000.0)}}
    assert leakage.largest_shift(values) == ("low", 0, pytest.approx(-500.0))


def test_slopes_and_degrees():
    values = read()
    slopes = leakage.slopes(values)
    assert slopes["tt"] == pytest.approx(-4.88)
    assert slopes["fs_hot"] == pytest.approx(-6.82)
    least, greatest = leakage.per_degree(values)
    assert least == pytest.approx(4.88 * 100 * math.log(2) / 8)
    assert greatest == pytest.approx(6.82 * 100 * math.log(2) / 7)


def test_values_missing_file():
    with pytest.raises(MeasureError, match="no such file"):
        leakage.read_values(str(CASES / "absent.csv"), CORNERS)


def test_values_garbled():
    with pytest.raises(MeasureError, match="not a number"):
        leakage.read_values(str(CASES / "leakage_values_garbled.csv"), CORNERS)


def test_values_short():
    with pytest.raises(MeasureError, match="no threshold at 25 pA for corner fs_hot"):
        leakage.read_values(str(CASES / "leakage_values_short.csv"), CORNERS)


def test_missing_corner():
    with pytest.raises(MeasureError, match="corner ff_hot"):
        leakage.read_values(str(RUN / "spec" / "values.csv"), CORNERS + ["ff_hot"])


def test_extracted_cells():
    assert leakage.extracted_cells(str(RUN), CORNERS) == ["preamp", "discriminator"]
    assert "preamp and discriminator are simulated" in leakage.netlist_text(["preamp", "discriminator"])
    assert leakage.netlist_text([]) == "Every block is simulated from its schematic."


def test_extracted_cells_differ(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    (tmp_path / "run" / "spec" / "leakage" / "fs_hot" / "cells.spice").write_text("* bias\n")
    with pytest.raises(MeasureError, match="differ"):
        leakage.extracted_cells(str(tmp_path / "run"), CORNERS)


def test_extracted_cells_missing():
    with pytest.raises(MeasureError, match="no such file"):
        leakage.extracted_cells(str(RUN), ["ss_cold"])


def test_record_written(tmp_path):
    doc = tmp_path / "leakage.md"
    plot = tmp_path / "plots" / "leakage.png"
    result = subprocess.run([sys.executable, "-m", "measure.leakage", str(RUN), "--config",
                             str(CASES / "leakage_corners.toml"), "--doc", str(doc), "--plot", str(plot)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    text = doc.read_text()
    assert "| tt | 0 | 589.00 | 2470 | +481 |" in text
    assert "| fs_hot | 100 | 603.40 | 1986 | 0 |" in text
    assert "The largest shift is +669 e- at 0 pA (fs_hot)" in text
    assert "(plots/leakage.png)" in text
    assert plot.stat().st_size > 1000


def test_record_fails_on_short_run(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    shutil.copy(CASES / "leakage_values_short.csv", tmp_path / "run" / "spec" / "values.csv")
    result = subprocess.run([sys.executable, "-m", "measure.leakage", str(tmp_path / "run"), "--config",
                             str(CASES / "leakage_corners.toml"), "--doc", str(tmp_path / "leakage.md"),
                             "--plot", str(tmp_path / "leakage.png")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "no threshold at 25 pA" in result.stderr
    assert not (tmp_path / "leakage.md").exists()
