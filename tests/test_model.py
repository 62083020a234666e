# Tests of the model's fits, deck handling and records
import math
import os
import shutil

import numpy as np
import pytest

from measure import model_fit, model_records
from measure.enc import MeasureError
from measure.model_spice import SimulationError, compose, expand, run

CASES = os.path.join(os.path.dirname(__file__), "cases")


def open_and_closed(frequency, a0, f_pole, cf, c_gate, c_external, conductance, f_mirror):
    """AC answers of an ideal one-pole preamp with a first-order Krummenacher path, 1 A drawn."""
    omega = 2 * math.pi * frequency
    gain = a0 / (1 + 1j * frequency / f_pole)
    in_open = -1 / (1j * omega * (c_gate + cf))
    out_open = -gain * in_open
    total = c_gate + cf + c_external
    mirror = conductance / (1 + 1j * frequency / f_mirror)
    in_closed = -1 / (1j * omega * total + 1j * omega * cf * gain + mirror * gain)
    return in_open, out_open, -gain * in_closed, in_closed


def test_preamp_ac_known_answer():
    frequency = np.geomspace(1, 1e9, 181)
    answers = open_and_closed(frequency, 12000, 15e3, 9e-15, 110e-15, 305e-15, 12e-9, 4e5)
    fit = model_fit.preamp_ac(frequency, *answers[:2], answers[2], answers[3])
    assert fit["a0"] == pytest.approx(12000, rel=1e-3)
    assert fit["cf"] == pytest.approx(9e-15, rel=0.02)
    assert fit["c_total"] == pytest.approx(424e-15, rel=0.02)
    assert fit["c_in"] == pytest.approx(110e-15, rel=0.02)
    assert fit["f_pole"] == pytest.approx(15e3, rel=0.02)


def test_preamp_ac_rejects_short_sweep():
    frequency = np.geomspace(1e3, 1e6, 5)
    answers = open_and_closed(frequency, 12000, 15e3, 9e-15, 110e-15, 305e-15, 12e-9, 4e5)
    with pytest.raises(MeasureError):
        model_fit.preamp_ac(frequency, *answers)


def test_return_slope_known_answer():
    time = np.linspace(0, 20e-6, 2001)
    height = np.clip(0.35 - 0.07e6 * np.clip(time - 1e-6, 0, None), 0, None)
    height[time < 1e-6] = 0
    slope, peak, _ = model_fit.return_slope(time, 0.6 + height, 0.6, 0.5e-6, 19e-6)
    assert slope == pytest.approx(0.07e6, rel=1e-3)
    assert peak == pytest.approx(0.35, rel=1e-3)


def test_return_slope_of_a_slow_return_inside_the_run():
    # 8 mV/us from 0.35 V ends at 0.20 V with the run, inside the fitted band for 3.6 us
    time = np.linspace(0, 20e-6, 2001)
    height = 0.35 - 0.008e6 * np.clip(time - 1e-6, 0, None)
    height[time < 1e-6] = 0
    slope, _, _ = model_fit.return_slope(time, 0.6 + height, 0.6, 0.5e-6, 19.9e-6)
    assert slope == pytest.approx(0.008e6, rel=1e-3)


def test_return_slope_without_a_pulse_fails():
    time = np.linspace(0, 20e-6, 201)
    with pytest.raises(MeasureError):
        model_fit.return_slope(time, np.full(201, 0.6), 0.6, 1e-6, 19e-6)


def test_krummenacher_known_answer():
    current, slope_factor, leakage, cf, temperature = 0.7e-9, 1.3, 0.1e-9, 9e-15, 27.0
    thermal = model_fit.thermal_voltage(temperature)
    conductance = current * (1 - (leakage / current) ** 2) / (2 * slope_factor * thermal)
    heights = np.linspace(0.12, 0.22, 11)
    slope = (current * np.mean(np.tanh(heights / (2 * slope_factor * thermal))) - leakage) / cf
    found_current, found_factor = model_fit.krummenacher(slope, cf, leakage, conductance, heights, temperature)
    assert found_current == pytest.approx(current, rel=1e-3)
    assert found_factor == pytest.approx(slope_factor, rel=1e-3)


def test_krummenacher_rejects_falling_leakage():
    with pytest.raises(MeasureError):
        model_fit.krummenacher(-1e3, 9e-15, 1e-10, 1e-8, [0.1], 27.0)


def test_small_return_fit_known_answer():
    time = np.linspace(0, 10e-6, 5001)
    charge = 0.05e-15
    response = model_fit.linear_response(time - 1e-6, charge, 12000, 15e3, 9e-15, 420e-15, 11e-9, 3e5)
    response[time < 1e-6] = 0
    conductance, f_mirror, residual = model_fit.fit_small_return(
        time, 0.6 + response, 0.6, 1e-6, charge, 12000, 15e3, 9e-15, 420e-15)
    assert conductance == pytest.approx(11e-9, rel=0.03)
    assert f_mirror == pytest.approx(3e5, rel=0.05)
    assert residual < 0.01


def test_decision_pole_known_answer():
    tau = 120e-9
    delay_far = tau * math.log(0.09 / 0.05)
    delay_near = tau * math.log(0.05 / 0.01)
    f_pole, far, near = model_fit.decision_pole(-0.04, 0.05, 0.01, delay_far, delay_near)
    assert f_pole == pytest.approx(1 / (2 * math.pi * tau), rel=1e-6)
    assert far == pytest.approx(delay_far, rel=1e-6)
    assert near == pytest.approx(delay_near, rel=1e-6)
    # a near delay twice as long asks for a pole sqrt(2) lower
    f_slow, _, _ = model_fit.decision_pole(-0.04, 0.05, 0.01, delay_far, 2 * delay_near)
    assert f_slow == pytest.approx(f_pole / math.sqrt(2), rel=1e-6)


def test_decision_pole_rejects_swapped_steps():
    with pytest.raises(MeasureError):
        model_fit.decision_pole(-0.04, 0.01, 0.05, 80e-9, 200e-9)


def test_expand_and_compose(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "cells").mkdir()
    (tmp_path / "benches" / "deck.sp").write_text("* deck\n.param vth_v=0.6\n.include $ROOT/cells/a.spice\nR1 a 0 1k\n")
    (tmp_path / "cells" / "a.spice").write_text("* a\nRa a 0 2k\n")
    (tmp_path / "cells" / "b.spice").write_text("* b\nRb a 0 3k\n")
    root = str(tmp_path)
    body = expand(os.path.join(root, "benches", "deck.sp"), root, {"cells/a.spice": "cells/b.spice"})
    assert "Rb a 0 3k" in body and "Ra a 0 2k" not in body
    deck = compose("title", body, ["header.spice"], params={"vth_v": 0.65})
    assert deck.splitlines()[0] == "* title"
    assert ".param vth_v=0.65" in deck and "vth_v=0.6\n" not in deck
    with pytest.raises(MeasureError):
        compose("title", body, params={"missing_v": 1.0})
    with pytest.raises(MeasureError):
        expand(os.path.join(root, "benches", "none.sp"), root)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is a required tool of the project")
def test_run_reads_figures_and_fails_on_a_missing_one(tmp_path):
    deck = "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nset num_threads=1\nop\nlet half = v(b)\necho \"divided_v = $&half\"\n.endc\n.end\n"
    values, _ = run(deck, str(tmp_path), "divider", ("divided_v",))
    assert values["divided_v"] == pytest.approx(0.75, rel=1e-6)
    with pytest.raises(SimulationError):
        run(deck, str(tmp_path), "divider", ("other_v",))
    broken = deck.replace("R2 b 0 3k", "R2 b 0 3k\nQ1 b b")
    with pytest.raises(SimulationError):
        run(broken, str(tmp_path), "broken", ("divided_v",))


def test_scurve_fit_known_answer():
    charges = np.linspace(1800, 2200, 9)
    fraction = 0.5 * (1 + np.vectorize(math.erf)((charges - 2030) / (math.sqrt(2) * 80)))
    centre, width = model_records.fit_scurve(charges, fraction * 1000, [1000] * 9)
    assert centre == pytest.approx(2030, abs=3)
    assert width == pytest.approx(80, rel=0.03)
    with pytest.raises(MeasureError):
        model_records.fit_scurve(charges, fraction[::-1] * 1000, [1000] * 9)


def test_search_lands_on_the_nearest_code_above():
    # threshold 2000 + (code - 16) * 100 - 250: codes 18 and up hold 2000 e- under threshold
    code = model_records.search(1750, 100, 0, 0.0, None)
    assert code == 18
    assert model_records.search(1750, -100, 0, 0.0, None) != 18


def test_search_record_from_values():
    enc, samples = model_records.read_values([os.path.join(CASES, "model_values.csv")])
    assert enc == {"fs_hot": 110.0}
    # steps of 100, 50 and 75 e- per code from the half ranges
    assert model_records.step(samples["fs_hot"][1]) == pytest.approx(100.0)
    assert model_records.step(samples["fs_hot"][2]) == pytest.approx(50.0)
    # code 12 at 1912 e- carried up four steps of 100 e-, and code 19 at 1950 e- down three of 50 e-
    assert model_records.anchor(samples["fs_hot"][1]) == pytest.approx(2312.0)
    assert model_records.anchor(samples["fs_hot"][2]) == pytest.approx(1800.0)
    record = model_records.search_record(samples["fs_hot"], 0.0, 1)
    # sample 3's threshold at its code lies over 2000 e-, so the ideal charge lands one code lower
    assert record["noiseless"] == pytest.approx([1912, 1950, 1935])
    assert record["transistors"] == pytest.approx([1912, 1950, 2010])
    assert record[0] == record["noiseless"]


def test_search_record_needs_half_ranges(tmp_path):
    values = tmp_path / "values.csv"
    with open(os.path.join(CASES, "model_values.csv")) as handle:
        lines = [line for line in handle if not line.startswith("trim_half_range,fs_hot sample 2,")]
    values.write_text("".join(lines))
    with pytest.raises(MeasureError):
        model_records.read_values([str(values)])


def test_falling_step_fails():
    with pytest.raises(MeasureError):
        model_records.step({"half_range": -775.0, "after": 1950.0, "code": 19})


def test_values_garbled_and_missing_fail():
    with pytest.raises(MeasureError):
        model_records.read_values([os.path.join(CASES, "model_values_garbled.csv")])
    with pytest.raises(MeasureError):
        model_records.read_values([os.path.join(CASES, "no_such_values.csv")])


def test_cards_missing_and_garbled_fail(tmp_path):
    with pytest.raises(MeasureError):
        model_records.read_cards(str(tmp_path / "none.spice"))
    cards = tmp_path / "cards.spice"
    cards.write_text(".model preamp_model duitra_preamp a0=abc\n")
    with pytest.raises(MeasureError):
        model_records.read_cards(str(cards))


def test_noise_density_known_answer():
    # An ideal amplifier and an instant decision leave 1/(j omega CF + g): the output noise power is
    # S/(4 g CF) and the peak per electron q/CF, so S = 4 g q^2 ENC^2/CF.
    leakage, current, slope_factor, temperature = 0.0, 0.5e-9, 1.2, 27.0
    conductance = current / (2 * slope_factor * model_fit.thermal_voltage(temperature))
    cards = {
        "preamp_model": {"a0": 1e6, "f_pole": 1e4, "cf": 10e-15, "i_k": current, "n": slope_factor,
                         "f_mirror": 1e11},
        "discriminator_model": {"f_pole": 1e12},
    }
    figures = {"leakage_a": leakage, "c_total_ff": 400.0}
    density = model_records.noise_density(cards, figures, temperature, 100.0)
    expected = 4 * conductance * model_fit.ELECTRON**2 * 100.0**2 / 10e-15
    assert density == pytest.approx(expected, rel=0.05)
    assert model_records.noise_density(cards, figures, temperature, 200.0) == pytest.approx(4 * density, rel=1e-9)
