#!/usr/bin/env python3
# Model bench
import hashlib
import math
import os
import re
import sys
import time

from measure import model_fit
from measure.enc import MeasureError, read_columns
from measure.model_spice import compose, expand, run
from measure.sensitivity import sensitivity_mv_per_fc

OSDI = os.path.join("build", "model", "duitra.osdi")
SOURCE = os.path.join("model", "duitra.va")
STAMP = os.path.join("build", "model", "duitra.source")
MODEL_CHANNEL = {"cells/channel.spice": "benches/model_channel.spice"}

# sharpness of the model's ceiling, a shape constant that keeps 0.75 fC flat within 1%
CLIP_ORDER = 16

# a bisection that ends at an edge of its range has not found its point
EDGE = re.compile(r"^bisection: .* lies at an end of the range .*$", re.MULTILINE)

# times of the pulse deck's charges
SMALL_AT, RETURN_AT, LARGE_AT = 1e-6, 10e-6, 25e-6


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def library(root):
    """The compiled model, checked against the source's hash that make wrote beside it, because a
    copied tree need not keep the files' times."""
    osdi = os.path.join(root, OSDI)
    if not os.path.isfile(osdi) or not os.path.isfile(os.path.join(root, STAMP)):
        raise MeasureError(f"{OSDI} or {STAMP} is missing; run make model")
    with open(os.path.join(root, SOURCE), "rb") as handle:
        digest = hashlib.sha256(handle.read()).hexdigest()
    with open(os.path.join(root, STAMP)) as handle:
        fields = handle.read().split()
    if not fields or fields[0] != digest:
        raise MeasureError(f"{OSDI} was not compiled from this {SOURCE}; run make model")
    return osdi


class Bench:
    def __init__(self, root, settings):
        self.root = root
        self.folder = settings["SIGNOFF_DIR"]
        self.includes = [settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]]
        self.corner = settings["SIGNOFF_CORNER"]
        self.temperature = float(settings["SIGNOFF_TEMP"])
        self.supply = float(settings["SIGNOFF_VDD"])
        self.start = {}

    def deck(self, bench, name, expect=(), model=False, params=None, refuse=None):
        started = time.monotonic()
        body = expand(os.path.join(self.root, bench), self.root, MODEL_CHANNEL if model else None)
        includes = list(self.includes)
        osdi = None
        extra = []
        if model:
            includes.append(os.path.join(self.folder, "model_cards.spice"))
            osdi = library(self.root)
            # The model's loop has no gain while its amplifier is clipped, so the operating point
            # starts from the input's working level.
            extra.append(f".nodeset v(in)={self.start['input_v']:.9g} v(out)={self.start['baseline_v']:.9g}")
        deck = compose(f"{name} at {self.corner}", body, includes, osdi, params, extra)
        values, text = run(deck, os.path.join(self.folder, name), name, expect)
        if refuse and refuse.search(text):
            raise MeasureError(f"{name}: {refuse.search(text)[0]}")
        progress(f"{name} ran in {time.monotonic() - started:.1f} s")
        return values

    def table(self, name, file, count):
        return read_columns(os.path.join(self.folder, name, file), count)

    # preamp from its AC response and pulses
    def preamp(self):
        values = self.deck("benches/model_preamp_ac.sp", "preamp_ac",
                           ("baseline_leak_v", "baseline_v", "input_v"))
        open_rows = self.table("preamp_ac", "preamp_open.txt", 6)
        closed_rows = self.table("preamp_ac", "preamp_closed.txt", 6)
        if open_rows[0] != closed_rows[0]:
            raise MeasureError("open and closed sweeps have different frequencies")
        ac = model_fit.preamp_ac(open_rows[0], model_fit.complex_columns(open_rows, 1),
                                 model_fit.complex_columns(open_rows, 4),
                                 model_fit.complex_columns(closed_rows, 4),
                                 model_fit.complex_columns(closed_rows, 1))
        ac.update(values)

        pulse = self.deck("benches/model_preamp_pulse.sp", "preamp_pulse",
                          ("leakage_a", "small_fc", "return_fc", "large_fc"))
        time_s, out, _, _ = self.table("preamp_pulse", "preamp_pulse.txt", 4)
        before = [o for t, o in zip(time_s, out) if 0.5e-6 <= t <= SMALL_AT]
        if not before:
            raise MeasureError("no samples of the baseline before the small charge")
        baseline = sum(before) / len(before)
        slope, return_peak, ramp = model_fit.return_slope(time_s, out, baseline, RETURN_AT, LARGE_AT)
        ceiling = model_fit.peak_height(time_s, out, baseline, LARGE_AT, LARGE_AT + 1e-6)
        small_charge = pulse["small_fc"] * 1e-15
        conductance, f_mirror, residual = model_fit.fit_small_return(
            time_s, out, baseline, SMALL_AT, small_charge, ac["a0"], ac["f_pole"], ac["cf"],
            ac["c_total"])
        heights = [o - baseline for t, o in zip(time_s, out) if ramp[0] <= t <= ramp[-1]]
        current, slope_factor = model_fit.krummenacher(slope, ac["cf"], pulse["leakage_a"],
                                                        conductance, heights, self.temperature)
        ac.update({
            "leakage_a": pulse["leakage_a"],
            "return_slope_tr_v_us": slope * 1e-6,
            "return_peak_tr_v": return_peak,
            "ceiling_v": ceiling,
            "krummenacher_s": conductance,
            "f_mirror": f_mirror,
            "small_return_residual": residual,
            "i_k": current,
            "n": slope_factor,
        })
        return ac

    # discriminator and trim DAC
    def discriminator(self, threshold_level):
        values = self.deck("benches/model_discriminator.sp", "discriminator",
                           ("trip_16", "trip_0", "trip_31", "delay_50mv_s", "delay_10mv_s",
                            "step_below_v", "step_far_v", "step_near_v", "gain_at_trip"),
                           params={"vth_v": threshold_level})
        f_pole, predicted_far, predicted_near = model_fit.decision_pole(
            values["step_below_v"], values["step_far_v"], values["step_near_v"], values["delay_50mv_s"],
            values["delay_10mv_s"])
        gain = values["gain_at_trip"]
        if not gain > 1:
            raise MeasureError(f"discriminator gain {gain:.3g} at its trip point is no gain")
        return {
            "g": gain,
            "f_pole": f_pole,
            "delay_50mv_s": values["delay_50mv_s"],
            "delay_10mv_s": values["delay_10mv_s"],
            "delay_50mv_model_s": predicted_far,
            "delay_10mv_model_s": predicted_near,
            "v_os": values["trip_16"] - threshold_level,
            "k_trim": (values["trip_31"] - values["trip_0"]) / 31,
        }

    def cards(self, preamp, discriminator):
        text = (
            "* model cards of the duitra channel, written by the model bench\n"
            f".model preamp_model duitra_preamp a0={preamp['a0']:.9g} f_pole={preamp['f_pole']:.9g}"
            f" cf={preamp['cf']:.9g} c_in={preamp['c_in']:.9g} v_in={preamp['input_v']:.9g}"
            f" v_base={preamp['baseline_v']:.9g} i_k={preamp['i_k']:.9g} n={preamp['n']:.9g}"
            f" f_mirror={preamp['f_mirror']:.9g} v_ceiling={preamp['ceiling_v']:.9g} clip_order={CLIP_ORDER}\n"
            f".model discriminator_model duitra_discriminator g={discriminator['g']:.9g}"
            f" f_pole={discriminator['f_pole']:.9g} v_os={discriminator['v_os']:.9g}"
            f" k_trim={discriminator['k_trim']:.9g}\n"
        )
        with open(os.path.join(self.folder, "model_cards.spice"), "w") as handle:
            handle.write(text)

    def sensitivity(self, name, model):
        values = self.deck("benches/gain.sp", name, ("height_quarter_mv", "height_three_mv", "peaking_ns"),
                           model=model)
        charges, baselines, peaks = self.table(name, "gain_points.txt", 3)
        values["sensitivity_mv_fc"] = sensitivity_mv_per_fc(charges, baselines, peaks)
        return values


def main():
    started = time.monotonic()
    try:
        settings = environment()
        bench = Bench(os.getcwd(), settings)
        progress(f"corner {bench.corner}")
        library(bench.root)

        preamp = bench.preamp()
        threshold_level = preamp["baseline_leak_v"] + 2000 * model_fit.ELECTRON / preamp["cf"]
        discriminator = bench.discriminator(threshold_level)
        bench.cards(preamp, discriminator)
        bench.start = preamp

        transistors = bench.sensitivity("gain_transistors", model=False)
        model = bench.sensitivity("gain_model", model=True)
        recovery = bench.deck("benches/recovery.sp", "recovery_model", ("height_mv", "return_us"), model=True)
        threshold = bench.deck("benches/model_threshold.sp", "threshold_model",
                               ("tuned_vth_v", "threshold_mid_e"), model=True, refuse=EDGE)
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # the ceiling's own loss at the larger charge of the sensitivity
    ratio = model["height_three_mv"] * 1e-3 / preamp["ceiling_v"]
    clip_loss = 100 * (1 - (1 + ratio ** CLIP_ORDER) ** (-1 / CLIP_ORDER))
    reference = transistors["sensitivity_mv_fc"]
    error_pct = 100 * abs(model["sensitivity_mv_fc"] - reference) / reference
    figures = {
        "a0": preamp["a0"],
        "pole_hz": preamp["f_pole"],
        "cf_ff": preamp["cf"] * 1e15,
        "c_in_ff": preamp["c_in"] * 1e15,
        "baseline_v": preamp["baseline_v"],
        "input_v": preamp["input_v"],
        "i_k_na": preamp["i_k"] * 1e9,
        "n": preamp["n"],
        "krummenacher_ns": preamp["krummenacher_s"] * 1e9,
        "krummenacher_ac_ns": preamp["krummenacher_ac_s"] * 1e9,
        "cf_frequency_hz": preamp["f_cf"],
        "c_total_ff": preamp["c_total"] * 1e15,
        "mirror_pole_hz": preamp["f_mirror"],
        "small_return_residual": preamp["small_return_residual"],
        "ceiling_mv": preamp["ceiling_v"] * 1e3,
        "transistor_return_slope_v_us": preamp["return_slope_tr_v_us"],
        "discriminator_gain": discriminator["g"],
        "discriminator_pole_hz": discriminator["f_pole"],
        "discriminator_delay_ns": discriminator["delay_50mv_s"] * 1e9,
        "discriminator_delay_10mv_ns": discriminator["delay_10mv_s"] * 1e9,
        "model_delay_ns": discriminator["delay_50mv_model_s"] * 1e9,
        "model_delay_10mv_ns": discriminator["delay_10mv_model_s"] * 1e9,
        "offset_mv": discriminator["v_os"] * 1e3,
        "trim_step_mv": discriminator["k_trim"] * 1e3,
        "transistor_sensitivity_mv_fc": transistors["sensitivity_mv_fc"],
        "sensitivity_mv_fc": model["sensitivity_mv_fc"],
        "sensitivity_error_pct": error_pct,
        "clip_loss_pct": clip_loss,
        "peaking_ns": model["peaking_ns"],
        "transistor_peaking_ns": transistors["peaking_ns"],
        "return_slope_v_us": (preamp["i_k"] - preamp["leakage_a"]) / preamp["cf"] * 1e-6,
        "return_us": recovery["return_us"],
        "threshold_mid_e": threshold["threshold_mid_e"],
        "tuned_vth_v": threshold["tuned_vth_v"],
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")

    # figures and the bench's leakage for the records
    with open(os.path.join(bench.folder, "model_figures.txt"), "w") as handle:
        for name, value in figures.items():
            handle.write(f"{name} = {value:.9g}\n")
        handle.write(f"leakage_a = {preamp['leakage_a']:.9g}\n")
    progress(f"corner {bench.corner} took {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
