# Pulse response reader tests
import pytest

from measure import pulses
from measure.enc import MeasureError
from tests.test_measure import CASES


def test_pulse_known():
    time, out = pulses.read_pulse(str(CASES / "pulse_known.txt"))
    assert time[-1] == pytest.approx(10.0)
    assert out.max() == pytest.approx(40.0, rel=0.03)
    assert out[0] == pytest.approx(0.0)


def test_pulse_missing():
    with pytest.raises(MeasureError, match="no such file"):
        pulses.read_pulse(str(CASES / "absent.txt"))


def test_pulse_short():
    with pytest.raises(MeasureError, match="ten points"):
        pulses.read_pulse(str(CASES / "pulse_short.txt"))


def test_pulse_garbled():
    with pytest.raises(MeasureError, match="unreadable"):
        pulses.read_pulse(str(CASES / "spectrum_garbled.txt"))
