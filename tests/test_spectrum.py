# Noise share reader tests
import pytest

from measure import spectrum
from measure.enc import MeasureError
from tests.test_measure import CASES


def test_shares_largest_first():
    shares = spectrum.read_shares(str(CASES / "noise_shares.log"))
    assert shares[0] == ("xpreamp.xmk2", pytest.approx(56.9))
    assert shares[1] == ("xpreamp.xm1", pytest.approx(55.8))
    assert len(shares) == 3


def test_shares_missing():
    with pytest.raises(MeasureError, match="no such file"):
        spectrum.read_shares(str(CASES / "absent.log"))


def test_shares_garbled():
    with pytest.raises(MeasureError, match="unreadable share"):
        spectrum.read_shares(str(CASES / "noise_shares_garbled.log"))


def test_shares_none():
    with pytest.raises(MeasureError, match="no device shares"):
        spectrum.read_shares(str(CASES / "noise_gain.txt"))
