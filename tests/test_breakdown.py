# Mismatch breakdown tests
import pytest

from measure import breakdown
from measure.enc import MeasureError
from tests.test_measure import CASES

CELLS = CASES / "breakdown_cells"
KIT = CASES / "breakdown_kit"


def cell_texts():
    return {cell: (CELLS / f"{cell}.spice").read_text() for cell in breakdown.CELLS}


def device_lines(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


# cell copies

def test_every_device_in_one_group():
    sizes = breakdown.coverage(cell_texts())
    assert sizes["krummenacher_pair"] == 2
    assert sizes["capacitors"] == 2
    # the preamp's XM1, the kit inverter's two devices, the injection's XM1 and the latch's XMB4
    assert sizes["rest"] == 5
    assert sum(sizes.values()) == 20


def test_group_copy_keeps_only_its_draws(tmp_path):
    folder = breakdown.generate("krummenacher_pair", str(tmp_path), str(CELLS), str(KIT))
    preamp = device_lines((tmp_path / "cells" / "krummenacher_pair" / "preamp.spice").read_text())
    assert "mult" not in preamp["XMK1"] and "mult" not in preamp["XMK2"]
    assert preamp["XM1"].endswith(" mult=1e12")
    assert preamp["XCF"].endswith(" mult=1e12")
    assert folder.endswith("krummenacher_pair")


def test_kit_inverter_becomes_local_copy(tmp_path):
    breakdown.generate("rest", str(tmp_path), str(CELLS), str(KIT))
    text = (tmp_path / "cells" / "rest" / "discriminator.spice").read_text()
    lines = text.splitlines()
    assert lines[0] == "* discriminator"
    assert lines[1] == ".subckt breakdown_inv_1_xinv A VGND VNB VPB VPWR Y"
    # the rest group draws the inverter, so its devices keep their own mult
    assert lines[2] == "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u"
    assert "XINV trim_n vss vss vddd vddd hit breakdown_inv_1_xinv" in lines
    assert device_lines(text)["XM1"].endswith(" mult=1e12")


def test_nominal_and_whole_copies(tmp_path):
    breakdown.generate("none", str(tmp_path), str(CELLS), str(KIT))
    breakdown.generate("whole", str(tmp_path), str(CELLS), str(KIT))
    nominal = (tmp_path / "cells" / "none" / "trimdac.spice").read_text()
    assert all(line.endswith(" mult=1e12") for line in device_lines(nominal).values())
    assert (tmp_path / "cells" / "whole" / "preamp.spice").read_text() == (CELLS / "preamp.spice").read_text()


def test_unknown_group_fails(tmp_path):
    with pytest.raises(MeasureError, match="no group"):
        breakdown.generate("krummenacher", str(tmp_path), str(CELLS), str(KIT))


def test_foreign_subcircuit_fails():
    texts = cell_texts()
    texts["hitlatch"] += "XBUF hit_q q vss vss vddd vddd own_buffer\n"
    with pytest.raises(MeasureError, match="can't split"):
        breakdown.coverage(texts)


def test_repeated_instance_fails():
    texts = cell_texts()
    texts["bias"] = texts["bias"].replace("XCK ", "XN0A ")
    with pytest.raises(MeasureError, match="repeats"):
        breakdown.coverage(texts)


# run records

def test_run_read():
    run = breakdown.read_run(str(CASES / "breakdown_values.csv"))
    assert run["nominal"] == 2000
    assert run["threshold"] == {1: 1900, 2: 2000, 3: 2300}
    assert run["baseline"][3] == 605


def test_run_missing():
    with pytest.raises(MeasureError, match="no such file"):
        breakdown.read_run(str(CASES / "breakdown_absent.csv"))


def test_run_garbled():
    with pytest.raises(MeasureError, match="not a number"):
        breakdown.read_run(str(CASES / "breakdown_values_garbled.csv"))


def test_draws_read():
    draws = breakdown.read_draws(str(CASES / "breakdown_draws.log"))
    assert draws["krummenacher_pair"] == pytest.approx(3.3359467e-02)
    assert draws["capacitors"] == pytest.approx(1.1239e-14)


def test_draws_missing_probe():
    with pytest.raises(MeasureError, match="no draw of rest_last"):
        breakdown.read_draws(str(CASES / "breakdown_draws_short.log"))


def test_draws_garbled():
    with pytest.raises(MeasureError, match="not"):
        breakdown.read_draws(str(CASES / "breakdown_draws_garbled.log"))


# summary

def runs_of(shifts, nominal=2000.0):
    """Runs whose thresholds are nominal plus each group's shift per sample."""
    runs = {}
    for name, values in shifts.items():
        runs[name] = {"nominal": nominal,
                      "threshold": {sample: nominal + shift for sample, shift in enumerate(values, 1)},
                      "baseline": {sample: 600.0 + shift / 100 for sample, shift in enumerate(values, 1)},
                      "gain": {sample: 0.015 for sample in range(1, len(values) + 1)}}
    return runs


def group_shifts(pair, mirror):
    shifts = {name: [0.0, 0.0, 0.0] for name, _, _ in breakdown.GROUPS}
    shifts["krummenacher_pair"] = pair
    shifts["krummenacher_mirror"] = mirror
    return shifts


def test_sigmas_and_shares():
    shifts = group_shifts([-300.0, 0.0, 300.0], [100.0, 0.0, -100.0])
    shifts["none"] = [0.0, 0.0, 0.0]
    shifts["whole"] = [-200.0, 0.0, 212.0]
    summary = breakdown.summarize(runs_of(shifts))
    rows = {row["group"]: row for row in summary["rows"]}
    assert rows["krummenacher_pair"]["sigma_e"] == pytest.approx(300.0)
    assert rows["krummenacher_mirror"]["sigma_e"] == pytest.approx(100.0)
    assert rows["krummenacher_pair"]["sigma_mv"] == pytest.approx(4.5)
    assert rows["krummenacher_pair"]["share"] > rows["krummenacher_mirror"]["share"]
    assert summary["quadrature_e"] == pytest.approx(316.23, rel=1e-4)
    assert summary["whole_e"] == pytest.approx(206.0, rel=1e-3)
    difference = [item["difference"] for item in summary["additivity"]]
    # the sum of the group shifts less the whole shift, with its sign
    assert difference == pytest.approx([0.0, 0.0, -12.0])
    assert summary["additivity_rms_e"] == pytest.approx(12.0 / 3 ** 0.5)
    assert summary["sum_e"] == pytest.approx(200.0)


def test_summary_needs_every_group():
    shifts = group_shifts([0.0, 1.0, 2.0], [0.0, 0.0, 0.0])
    shifts["none"] = [0.0, 0.0, 0.0]
    shifts["whole"] = [0.0, 1.0, 2.0]
    del shifts["bias"]
    with pytest.raises(MeasureError, match="no bias run"):
        breakdown.summarize(runs_of(shifts))


# draw check

def draw_runs():
    nominal = {probe: 0.03 for probe in breakdown.PROBES}
    drawn = {probe: 0.031 for probe in breakdown.PROBES}
    draws = {"none": (nominal, {1: dict(nominal)}), "whole": (nominal, {1: dict(drawn)})}
    for group, _, _ in breakdown.GROUPS:
        probes = {probe: (0.031 if owner == group else 0.03) for probe, owner in breakdown.PROBES.items()}
        draws[group] = (nominal, {1: probes})
    return draws


def test_draws_split_one_sample():
    same, nominal_error = breakdown.check_draws(draw_runs())
    assert same == 0 and nominal_error == 0


def test_draw_changed_in_group_fails():
    draws = draw_runs()
    draws["bias"][1][1]["bias"] = 0.032
    with pytest.raises(MeasureError, match="not the whole run's draw"):
        breakdown.check_draws(draws)


def test_draw_left_outside_group_fails():
    draws = draw_runs()
    draws["bias"][1][1]["dac"] = 0.031
    with pytest.raises(MeasureError, match="dac is not nominal"):
        breakdown.check_draws(draws)


def test_report_rows():
    shifts = group_shifts([-300.0, 0.0, 300.0], [100.0, 0.0, -100.0])
    shifts["none"] = [0.0, 0.0, 0.0]
    shifts["whole"] = [-200.0, 0.0, 212.0]
    runs = runs_of(shifts)
    runs["whole_extracted"] = runs_of({"whole": [-250.0, 0.0, 250.0]})["whole"]
    text = breakdown.report(breakdown.summarize(runs), (0.0, 1e-6), ["signoff sim ..."], "commit abc")
    assert "| Krummenacher pair (XMK1, XMK2) | 300.0 | 4.50 |" in text
    assert "| Whole, schematic | 206.0 |" in text
    assert "| Whole, preamp, discriminator and trim DAC extracted | 250.0 |" in text
    assert "| 3 | 212.0 | 200.0 | -12.0 |" in text
