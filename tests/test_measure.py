# Measurement script tests
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure import dispersion, enc, noise_table, sensitivity
from measure.enc import MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def log_points(start, stop, per_decade=200):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    return [start * 10 ** (index / per_decade) for index in range(count)]


# noise integration

def test_white_noise_known_rms():
    frequency = log_points(1e3, 1e9)
    density = [10e-9] * len(frequency)
    rms = enc.integrate_noise(frequency, density)
    assert rms == pytest.approx(10e-9 * math.sqrt(1e9 - 1e3), rel=1e-6)


def test_one_pole_noise_known_rms():
    corner = 1e6
    frequency = log_points(1.0, 1e9)
    density = [20e-9 / math.sqrt(1 + (f / corner) ** 2) for f in frequency]
    expected = 20e-9 * math.sqrt(corner * (math.atan(1e9 / corner) - math.atan(1.0 / corner)))
    assert enc.integrate_noise(frequency, density) == pytest.approx(expected, rel=0.01)


def test_integration_stops_at_fmax():
    frequency = log_points(1e3, 1e10)
    density = [10e-9] * len(frequency)
    assert enc.integrate_noise(frequency, density, fmax=1e9) == pytest.approx(10e-9 * math.sqrt(1e9 - 1e3), rel=1e-4)


def test_enc_divides_by_gain():
    assert enc.enc_electrons(200e-6, 2e-6) == pytest.approx(100.0)
    assert enc.enc_electrons(200e-6, -2e-6) == pytest.approx(100.0)


def test_enc_command(tmp_path):
    spectrum = tmp_path / "noise_spectrum.txt"
    frequency = log_points(1e3, 1e9)
    spectrum.write_text("".join(f"{f:.6e} {10e-9:.6e}\n" for f in frequency))
    result = subprocess.run([sys.executable, "-m", "measure.enc", str(spectrum), str(CASES / "noise_gain.txt")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    value = float(result.stdout.split("enc_e =")[1])
    assert value == pytest.approx(10e-9 * math.sqrt(1e9 - 1e3) / 2e-6, rel=1e-3)


def test_spectrum_missing_file():
    with pytest.raises(MeasureError, match="no such file"):
        enc.read_columns(str(CASES / "absent.txt"), 2)


def test_spectrum_garbled():
    with pytest.raises(MeasureError, match="not a number"):
        enc.read_columns(str(CASES / "spectrum_garbled.txt"), 2)


def test_spectrum_too_short_band():
    frequency, density = enc.read_columns(str(CASES / "spectrum_short.txt"), 2)
    with pytest.raises(MeasureError, match="below"):
        enc.integrate_noise(frequency, density)


def test_enc_command_fails_on_missing_gain(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.enc", str(CASES / "spectrum_short.txt"),
                             str(tmp_path / "none.txt")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "enc:" in result.stderr


# sensitivity

def test_sensitivity_known_slope():
    path = str(CASES / "gain_points.txt")
    charges, baselines, peaks = enc.read_columns(path, 3)
    assert sensitivity.sensitivity_mv_per_fc(charges, baselines, peaks) == pytest.approx(108.0)


def test_sensitivity_order_free():
    forward = sensitivity.sensitivity_mv_per_fc([0.25, 0.75], [0.6, 0.6], [0.627, 0.681])
    backward = sensitivity.sensitivity_mv_per_fc([0.75, 0.25], [0.6, 0.6], [0.681, 0.627])
    assert forward == pytest.approx(backward) == pytest.approx(108.0)


def test_sensitivity_removes_each_baseline():
    slope = sensitivity.sensitivity_mv_per_fc([0.25, 0.75], [0.60, 0.61], [0.627, 0.691])
    assert slope == pytest.approx(108.0)


def test_sensitivity_sign_kept():
    assert sensitivity.sensitivity_mv_per_fc([0.25, 0.75], [0.6, 0.6], [0.573, 0.519]) == pytest.approx(-108.0)


def test_sensitivity_rejects_equal_charges():
    with pytest.raises(MeasureError, match="equal"):
        sensitivity.sensitivity_mv_per_fc([0.5, 0.5], [0.6, 0.6], [0.65, 0.66])


def test_sensitivity_command_missing_input(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.sensitivity", str(tmp_path / "none.txt")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such file" in result.stderr


# dispersion report

def test_dispersion_known_sigma():
    data = dispersion.read_samples(str(CASES / "values_two_corners.csv"))
    rows = {row["corner"]: row for row in dispersion.summarize(data)}
    assert rows["tt"]["before_sigma"] == pytest.approx(300.0)
    assert rows["tt"]["after_sigma"] == pytest.approx(10.0)
    assert rows["ff_hot"]["after_sigma"] == pytest.approx(40.0)
    assert rows["tt"]["codes_at_rail"] == 1
    assert rows["ff_hot"]["codes_at_rail"] == 1


def test_dispersion_worst_in_both_orders():
    low = {"corner": "tt", "after_sigma": 12.0}
    high = {"corner": "ff_hot", "after_sigma": 31.0}
    assert dispersion.worst([low, high])["corner"] == "ff_hot"
    assert dispersion.worst([high, low])["corner"] == "ff_hot"


def test_dispersion_garbled_place():
    with pytest.raises(MeasureError, match="unreadable place"):
        dispersion.read_samples(str(CASES / "values_garbled.csv"))


def test_dispersion_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.dispersion", str(tmp_path / "values.csv"),
                             "--out", str(tmp_path), "--no-plot"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_dispersion_report_files(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.dispersion", str(CASES / "values_two_corners.csv"),
                             "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "dispersion.md").read_text().count("| tt |") == 1
    assert (tmp_path / "dispersion.png").stat().st_size > 1000


# noise by device

def test_noise_table_known_shares():
    values = noise_table.read_ascii_raw(str(CASES / "noise_totals.txt"))
    totals = noise_table.device_totals(values)
    assert set(totals) == {"m.xchannel.xpreamp.xm1.msky130_fd_pr__nfet_01v8_lvt",
                           "m.xchannel.xpreamp.xmk2.msky130_fd_pr__nfet_01v8", "rshot"}
    shares = noise_table.contributions(totals, 2e-6)
    assert shares[0] == ("xpreamp.xmk2", pytest.approx(200.0))
    assert shares[1] == ("xpreamp.xm1", pytest.approx(150.0))
    assert noise_table.table_lines(shares)[-1].endswith("250.0 e-")


def test_noise_table_order_free():
    forward = noise_table.contributions({"a": 1e-4, "b": 3e-4}, 1e-6)
    backward = noise_table.contributions({"b": 3e-4, "a": 1e-4}, 1e-6)
    assert forward == backward and forward[0][0] == "b"


def test_noise_table_garbled():
    with pytest.raises(MeasureError, match="unreadable value"):
        noise_table.read_ascii_raw(str(CASES / "noise_totals_garbled.txt"))


def test_noise_table_missing():
    with pytest.raises(MeasureError, match="no such file"):
        noise_table.read_ascii_raw(str(CASES / "absent.txt"))


def test_noise_table_command(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.noise_table", str(CASES / "noise_totals.txt"),
                             str(CASES / "noise_gain.txt")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "noise by device: xpreamp.xmk2 200.0 e-"


def test_noise_table_command_missing_input(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.noise_table", str(tmp_path / "none.raw"),
                             str(CASES / "noise_gain.txt")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such file" in result.stderr
