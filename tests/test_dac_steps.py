# Trim DAC steps record tests
import shutil
import subprocess
import sys

import pytest

from measure import dac_steps
from measure.enc import MeasureError
from tests.test_measure import CASES, ROOT

RUN = CASES / "dac_steps_run"
SAMPLE = RUN / "spec" / "steps" / "fs_hot_sample_1"


def test_steps_read():
    steps, unit = dac_steps.read_steps(str(SAMPLE / "run.log"))
    assert [code for code, _, _ in steps] == list(range(1, 32))
    assert steps[0] == (1, pytest.approx(0.98328), pytest.approx(18.5945))
    assert steps[15] == (16, pytest.approx(1.08948), pytest.approx(20.6028))
    assert unit == pytest.approx(9.45537)


def test_step_current_is_twice_the_unit_times_the_step():
    steps, unit = dac_steps.read_steps(str(SAMPLE / "run.log"))
    for _, lsb, current in steps:
        assert current == pytest.approx(2 * unit * lsb, rel=2e-3)


def test_extremes_either_order():
    steps = [(1, 0.97, 18.0), (2, 1.12, 21.0), (3, 1.01, 19.0)]
    assert dac_steps.extremes(steps) == ((1, 0.97), (2, 1.12))
    assert dac_steps.extremes(list(reversed(steps))) == ((1, 0.97), (2, 1.12))


def test_extremes_of_the_sample():
    steps, _ = dac_steps.read_steps(str(SAMPLE / "run.log"))
    (low_code, low), (high_code, high) = dac_steps.extremes(steps)
    assert (low_code, low) == (23, pytest.approx(0.983208))
    assert (high_code, high) == (8, pytest.approx(1.10482))


def test_switched_bits():
    assert dac_steps.switched(1) == "0"
    assert dac_steps.switched(6) == "1, 0"
    assert dac_steps.switched(16) == "4, 3, 2, 1, 0"
    assert dac_steps.switched(17) == "0"


def test_verdict():
    assert dac_steps.verdict([(1, 0.98, 18.0), (2, 1.1, 20.0)]) == "so no step is negative or double."
    text = dac_steps.verdict([(1, 0.98, 18.0), (8, -0.4, -7.0), (16, 2.3, 42.0)])
    assert "code 8 is not positive" in text
    assert "code 16 is at least double" in text


def test_missing_file():
    with pytest.raises(MeasureError, match="no such file"):
        dac_steps.read_steps(str(CASES / "absent.log"))


def test_garbled_step():
    with pytest.raises(MeasureError, match="not a number: '0.98321e'"):
        dac_steps.read_steps(str(CASES / "dac_steps_garbled.log"))


def test_missing_step():
    with pytest.raises(MeasureError, match="no step_na_17"):
        dac_steps.read_steps(str(CASES / "dac_steps_short.log"))


def test_missing_unit(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("".join(line for line in (SAMPLE / "run.log").open() if not line.startswith("unit_na")))
    with pytest.raises(MeasureError, match="no unit_na"):
        dac_steps.read_steps(str(log))


def test_extracted(tmp_path):
    assert dac_steps.extracted(str(SAMPLE / "cells.spice"))
    schematic = tmp_path / "cells.spice"
    schematic.write_text("* The cells of bench steps\n* trimdac\n.subckt trimdac code4\n.ends\n")
    assert not dac_steps.extracted(str(schematic))
    with pytest.raises(MeasureError, match="no such file"):
        dac_steps.extracted(str(tmp_path / "absent.spice"))


def test_record_written(tmp_path):
    doc = tmp_path / "dac_steps.md"
    result = subprocess.run([sys.executable, "-m", "measure.dac_steps", str(RUN), "--doc", str(doc)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    text = doc.read_text()
    assert "| 16 | 4, 3, 2, 1, 0 | 1.0895 | 20.603 |" in text
    assert "| 1 | 0 | 0.9833 | 18.595 |" in text
    assert "The smallest step is 0.9832 LSB (to code 23) and the largest 1.1048 LSB (to code 8)" in text
    assert "so no step is negative or double" in text
    assert "simulated from its extracted layout" in text
    assert "unit current of this sample is 9.46 nA" in text


def test_record_fails_on_short_run(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    shutil.copy(CASES / "dac_steps_short.log", tmp_path / "run" / "spec" / "steps" / "fs_hot_sample_1" / "run.log")
    result = subprocess.run([sys.executable, "-m", "measure.dac_steps", str(tmp_path / "run"), "--doc",
                             str(tmp_path / "dac_steps.md")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "no step_na_17" in result.stderr
    assert not (tmp_path / "dac_steps.md").exists()


def test_record_fails_on_missing_sample(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.dac_steps", str(RUN), "--sample", "2", "--doc",
                             str(tmp_path / "dac_steps.md")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "no such file" in result.stderr
