# Crossing record tests
import pytest

from measure import crossings
from measure.enc import MeasureError
from tests.test_measure import CASES

ROWS = [
    {"name": "enc", "max": 120, "unit": "e-", "about": "Equivalent noise charge"},
    {"name": "sensitivity", "min": 60, "max": 160, "unit": "mV/fC", "about": "Charge sensitivity"},
]


def test_values_read():
    values = crossings.read_values(str(CASES / "crossing_values.csv"))
    assert values[("enc", "sf_cold")] == pytest.approx(121.25)
    assert values[("sensitivity", "ff_hot_low")] == pytest.approx(158.0)
    assert len(values) == 4


def test_values_missing():
    with pytest.raises(MeasureError, match="no such file"):
        crossings.read_values(str(CASES / "absent.csv"))


def test_values_garbled():
    with pytest.raises(MeasureError, match="unreadable value"):
        crossings.read_values(str(CASES / "crossing_values_garbled.csv"))


def test_misses_both_directions():
    values = crossings.read_values(str(CASES / "crossing_values.csv"))
    lines, misses = crossings.table(ROWS, ["ff_hot_low", "sf_cold"], values)
    assert misses == ["enc at sf_cold: 121.2 e-", "sensitivity at sf_cold: 59.5 mV/fC"]
    assert "121.2 (missed)" in lines[2]
    assert "104.5 |" in lines[2]
    assert lines[3].endswith("| 158 | 59.5 (missed) |")


def test_missing_corner_is_a_miss():
    values = crossings.read_values(str(CASES / "crossing_values.csv"))
    lines, misses = crossings.table(ROWS[:1], ["ff_hot_low", "ss_cold_high"], values)
    assert misses == ["enc at ss_cold_high: no figure"]
    assert "not run" in lines[2]


def test_limit_text():
    assert crossings.limit_text(ROWS[1]) == "60 to 160"
    assert crossings.limit_text({"max": 0}) == "at most 0"
    assert crossings.limit_text({}) == "no limit"
