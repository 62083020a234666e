#!/usr/bin/env python3
# Model records
import argparse
import math
import os
import re
import sys

import numpy as np

from measure import model_fit
from measure.dispersion import ROWS as SAMPLE_ROWS, SAMPLE, read_samples, record_value, sigma, value_records
from measure.enc import MeasureError, read_columns
from measure.model_spice import compose, expand, run

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_cold", "ff_hot", "fs_hot")
MODEL_CHANNEL = {"cells/channel.spice": "benches/model_channel.spice"}
LEAN_CHANNEL = {"cells/channel.spice": "benches/model_channel_lean.spice"}
TRIALS = 50
TARGET_E = 2000
REPEATS = (0, 2, 5)
HALF_RANGE_ROW = "trim_half_range"
CODES_IN_HALF_RANGE = 15.5
CARD = re.compile(r"^\s*\.model\s+(\S+)\s+(\S+)\s+(.*)$", re.IGNORECASE)
BEGIN, END = "<!-- records begin -->", "<!-- records end -->"


def progress(message):
    print(f"model records: {message}", flush=True)


def read_cards(path):
    """Parameters of each model card in a file the model bench wrote."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file; run the model bench at this corner first")
    cards = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            match = CARD.match(line)
            if not match:
                continue
            values = {}
            for field in match[3].split():
                name, _, value = field.partition("=")
                try:
                    values[name] = float(value)
                except ValueError:
                    raise MeasureError(f"{path}:{number}: not a number: {field!r}") from None
            cards[match[1]] = values
    for name in ("preamp_model", "discriminator_model"):
        if name not in cards:
            raise MeasureError(f"{path}: no {name} card")
    return cards


def read_values(paths):
    """ENC per corner and the trim search's samples per corner, each with its half range, from
    signoff's values.csv files."""
    enc = {}
    samples = {}
    for path in paths:
        has_samples = False
        half_ranges = {}
        for number, record in value_records(path):
            has_samples = has_samples or record["row"] in SAMPLE_ROWS
            if record["row"] not in ("enc", HALF_RANGE_ROW):
                continue
            value = record_value(path, number, record)
            if record["row"] == "enc":
                enc[record["where"]] = value
                continue
            match = SAMPLE.match(record["where"] or "")
            if not match:
                raise MeasureError(f"{path}:{number}: unreadable place {record['where']!r}")
            half_ranges[(match["corner"], int(match["sample"]))] = value
        if not has_samples:
            continue
        for corner, kinds in read_samples(path).items():
            table = samples.setdefault(corner, {})
            for kind, values in kinds.items():
                for index, value in values.items():
                    table.setdefault(index, {})[kind] = value
            for index in table:
                if (corner, index) in half_ranges:
                    table[index]["half_range"] = half_ranges[(corner, index)]
    for corner, table in samples.items():
        for index, sample_values in table.items():
            if len(sample_values) != len(SAMPLE_ROWS) + 1:
                raise MeasureError(f"{corner} sample {index} lacks some of {', '.join(SAMPLE_ROWS)}, {HALF_RANGE_ROW}")
    return enc, samples


def step(sample):
    """A sample's threshold step per code (e-) from its half range, which the trim bench takes from
    the thresholds at codes 16 and 31 and scales to 15.5 codes."""
    value = sample["half_range"] / CODES_IN_HALF_RANGE
    if value <= 0:
        raise MeasureError("a sample's threshold falls as its code rises")
    return value


def anchor(sample):
    """A sample's threshold at code 16, carried down from its threshold at the searched code, which
    the trim bench bisects in bins of 14 e-, by the sample's own step."""
    return sample["after"] - (sample["code"] - 16) * step(sample)


def search(threshold, lsb, repeats, noise, generator):
    """Successive approximation from the top bit: a bit stays when more than half of 2^repeats
    injections of the target charge fire. threshold is the sample's threshold at code 16."""
    code = 0
    shots = 2**repeats
    for bit in range(4, -1, -1):
        trial = code | (1 << bit)
        level = threshold + (trial - 16) * lsb
        charges = TARGET_E + (generator.normal(0.0, noise, shots) if noise > 0 else np.zeros(shots))
        if np.count_nonzero(charges > level) * 2 > shots:
            code = trial
    return code


def search_record(samples, noise, seed):
    """Trimmed thresholds of the model's search without noise, and with it for each repeats value
    in TRIALS seeded searches of every sample."""
    result = {"noiseless": [], "transistors": [s["after"] for s in samples.values()]}
    for repeats in REPEATS:
        result[repeats] = []
    for index in sorted(samples):
        sample = samples[index]
        lsb = step(sample)
        threshold = anchor(sample)
        code = search(threshold, lsb, 0, 0.0, None)
        result["noiseless"].append(threshold + (code - 16) * lsb)
        for repeats in REPEATS:
            for trial in range(TRIALS if noise > 0 else 1):
                generator = np.random.default_rng([seed, index, repeats, trial])
                code = search(threshold, lsb, repeats, noise, generator)
                result[repeats].append(threshold + (code - 16) * lsb)
    return result


def fit_scurve(charges, fired, shots):
    """Threshold and noise sigma (e-) of an error-function S-curve, by least squares on a grid."""
    charges = np.asarray(charges, dtype=float)
    fraction = np.asarray(fired, dtype=float) / np.asarray(shots, dtype=float)
    if len(charges) < 4 or np.any(np.diff(charges) <= 0):
        raise MeasureError("S-curve needs four or more rising charges")
    if fraction[0] > 0.5 or fraction[-1] < 0.5:
        raise MeasureError("S-curve does not cross one half inside its charges")
    span = charges[-1] - charges[0]
    erf = np.vectorize(math.erf)
    best = None
    for centre in np.linspace(charges[0], charges[-1], 201):
        for width in np.geomspace(span / 400, span, 121):
            model = 0.5 * (1 + erf((charges - centre) / (math.sqrt(2) * width)))
            error = float(np.sum((model - fraction) ** 2))
            if best is None or error < best[0]:
                best = (error, centre, width)
    return best[1], best[2]


def read_figures(path):
    """The `name = value` lines that the model bench wrote beside its cards."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file; run the model bench at this corner first")
    figures = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            name, equals, value = line.partition("=")
            if not equals:
                raise MeasureError(f"{path}:{number}: not a name = value line")
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {value.strip()!r}") from None
    for name in ("leakage_a", "c_total_ff"):
        if name not in figures:
            raise MeasureError(f"{path}: no {name}")
    return figures


def noise_density(cards, figures, temperature_c, enc_e):
    """Input current noise density (A^2/Hz) that gives the linearised model the transistors' ENC at
    the discriminator's decision node, with ENC made as measure/enc.py makes it."""
    preamp = cards["preamp_model"]
    decision = cards["discriminator_model"]
    thermal = model_fit.thermal_voltage(temperature_c)
    leakage = figures["leakage_a"]
    conductance = preamp["i_k"] * (1 - (leakage / preamp["i_k"]) ** 2) / (2 * preamp["n"] * thermal)
    total = figures["c_total_ff"] * 1e-15

    # output noise through the preamp and the decision pole, to 1 GHz
    frequency = np.geomspace(1, 1e9, 4000)
    omega = 2 * math.pi * frequency
    gain = preamp["a0"] / (1 + 1j * frequency / preamp["f_pole"])
    mirror = conductance / (1 + 1j * frequency / preamp["f_mirror"])
    transfer = gain / (1j * omega * total + 1j * omega * preamp["cf"] * gain + mirror * gain)
    transfer = transfer / (1 + 1j * frequency / decision["f_pole"])
    power = np.trapezoid(np.abs(transfer) ** 2, frequency)

    # peak response per electron at the decision node
    times = np.linspace(0, 10e-6, 20001)
    out = model_fit.linear_response(times, model_fit.ELECTRON, preamp["a0"], preamp["f_pole"],
                                    preamp["cf"], total, conductance, preamp["f_mirror"])
    step = times[1] - times[0]
    decay = math.exp(-2 * math.pi * decision["f_pole"] * step)
    filtered = np.zeros_like(out)
    for index in range(1, len(out)):
        filtered[index] = decay * filtered[index - 1] + (1 - decay) * out[index]
    per_electron = float(np.max(filtered))
    if per_electron <= 0 or power <= 0:
        raise MeasureError("the linearised model gives no response")
    return (enc_e * per_electron) ** 2 / power


class Corner:
    def __init__(self, root, folder, corner, out):
        self.root = root
        self.corner = corner
        folder = os.path.abspath(folder)
        self.folder = folder
        self.work = os.path.join(out, corner)
        self.cards = read_cards(os.path.join(folder, "model_cards.spice"))
        self.figures = read_figures(os.path.join(folder, "model_figures.txt"))
        self.includes = [os.path.join(folder, name) for name in ("header.spice", "cells.spice", "model_cards.spice")]
        for path in self.includes:
            if not os.path.isfile(path):
                raise MeasureError(f"{path}: no such file; run the model bench at {corner} first")
        self.temperature = self.header_value(r"^\.temp\s+(\S+)")

        # ngspice's start-up file of the same sign-off run
        self.init = os.path.normpath(os.path.join(folder, "..", "..", "..", "spice"))
        if not os.path.isfile(os.path.join(self.init, ".spiceinit")):
            raise MeasureError(f"{self.init}: no .spiceinit of the sign-off run")
        osdi = os.path.join(root, "build", "model", "duitra.osdi")
        if not os.path.isfile(osdi):
            raise MeasureError("build/model/duitra.osdi is missing; run make model")
        self.osdi = osdi

    def header_value(self, pattern):
        with open(self.includes[0]) as handle:
            for line in handle:
                match = re.match(pattern, line.strip(), re.IGNORECASE)
                if match:
                    return float(match[1])
        raise MeasureError(f"{self.includes[0]}: no line matching {pattern}")

    def deck(self, bench, name, params=None, channel=MODEL_CHANNEL):
        preamp = self.cards["preamp_model"]
        extra = [f".nodeset v(in)={preamp['v_in']:.9g} v(out)={preamp['v_base']:.9g}"]
        body = expand(os.path.join(self.root, bench), self.root, channel)
        deck = compose(f"{name} at {self.corner}", body, self.includes, self.osdi, params, extra)
        _, text = run(deck, os.path.join(self.work, name), name, init=self.init)
        return text

    def linearity(self):
        text = self.deck("benches/model_linearity.sp", "linearity")
        points = [(float(q), float(h)) for q, h in re.findall(r"^linearity (\S+) (\S+)$", text, re.MULTILINE)]
        if len(points) < 5:
            raise MeasureError(f"{self.corner}: linearity printed {len(points)} points")
        return points

    def overload(self):
        text = self.deck("benches/model_overload.sp", "overload")
        returns = [(float(q), float(t)) for q, t in re.findall(r"^overload (\S+) (\S+)$", text, re.MULTILINE)]
        if len(returns) < 3:
            raise MeasureError(f"{self.corner}: overload printed {len(returns)} returns")
        waves = {}
        for charge, _ in returns:
            time_s, out = read_columns(os.path.join(self.work, "overload", f"overload_{charge:g}.txt"), 2)
            waves[charge] = (np.asarray(time_s), np.asarray(out))
        return returns, waves

    def scurve(self, enc_e, seed, shots):
        # Each trrandom step is an independent Gaussian, whose one-sided density is 2 sigma^2 step
        step = 10e-9
        density = noise_density(self.cards, self.figures, self.temperature, enc_e)
        sigma = math.sqrt(density / (2 * step))
        params = {"scurve_sigma": sigma, "scurve_spacing": max(10.0, round(enc_e * 0.75)),
                  "scurve_shots": shots, "noise_step": step, "scurve_seed": seed}
        text = self.deck("benches/model_scurve.sp", "scurve", params, LEAN_CHANNEL)
        points = [(float(q), int(float(f)), int(float(n)))
                  for q, f, n in re.findall(r"^scurve (\S+) (\S+) (\S+)$", text, re.MULTILINE)]
        if len(points) < 4:
            raise MeasureError(f"{self.corner}: S-curve printed {len(points)} points")
        charges, fired, counts = zip(*points)
        centre, width = fit_scurve(charges, fired, counts)
        return {"points": points, "threshold_e": centre, "sigma_e": width, "noise_a": sigma,
                "density": density}


def plots(results, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = [corner for corner in CORNERS if corner in results]
    figure, axes = plt.subplots(1, 2, figsize=(8, 3))
    for corner in corners:
        charges, heights = zip(*results[corner]["linearity"])
        axes[0].plot(charges, heights, marker=".", label=corner)
        quarter = np.interp(0.25, charges, heights)
        three = np.interp(0.75, charges, heights)
        slope = (three - quarter) / 0.5
        axes[1].plot(charges, 100 * (np.asarray(heights) - (quarter + slope * (np.asarray(charges) - 0.25)))
                     / (slope * np.asarray(charges)), marker=".", label=corner)
    axes[0].set_xlabel("charge (fC)")
    axes[0].set_ylabel("peak above baseline (mV)")
    axes[1].set_xlabel("charge (fC)")
    axes[1].set_ylabel("deviation from the 0.25-0.75 fC line (%)")
    axes[1].set_ylim(-30, 5)
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "model_linearity.png"), dpi=70)
    plt.close(figure)

    figure, axes = plt.subplots(1, len(corners), figsize=(2.4 * len(corners), 2.6), squeeze=False)
    for axis, corner in zip(axes[0], corners):
        for charge, (time_s, out) in results[corner]["waves"].items():
            axis.plot(time_s * 1e6, out, label=f"{charge:g} fC", linewidth=0.8)
        axis.set_title(corner, fontsize=8)
        axis.set_xlabel("time (us)")
    axes[0][0].set_ylabel("out (V)")
    axes[0][0].legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "model_overload.png"), dpi=70)
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(4.5, 3))
    for corner in corners:
        if "scurve" not in results[corner]:
            continue
        charges, fired, counts = zip(*results[corner]["scurve"]["points"])
        points = axis.plot(charges, np.asarray(fired) / np.asarray(counts), marker="o", linestyle="", label=corner)
        grid = np.linspace(min(charges), max(charges), 200)
        fit = results[corner]["scurve"]
        axis.plot(grid, [0.5 * (1 + math.erf((q - fit["threshold_e"]) / (math.sqrt(2) * fit["sigma_e"])))
                         for q in grid], linewidth=0.8, color=points[0].get_color())
    axis.set_xlabel("sensor charge (e-)")
    axis.set_ylabel("share fired within 1 us")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "model_scurves.png"), dpi=70)
    plt.close(figure)

    searched = [corner for corner in corners if "search" in results[corner]]
    if searched:
        figure, axes = plt.subplots(1, len(searched), figsize=(3 * len(searched), 2.6), squeeze=False)
        for axis, corner in zip(axes[0], searched):
            record = results[corner]["search"]
            bins = np.linspace(TARGET_E - 400, TARGET_E + 400, 33)
            axis.hist(record["noiseless"], bins=bins, histtype="step", density=True, label="no noise")
            for repeats in REPEATS:
                axis.hist(record[repeats], bins=bins, histtype="step", density=True, label=f"{2**repeats} per bit")
            axis.set_title(corner, fontsize=8)
            axis.set_xlabel("trimmed threshold (e-)")
        axes[0][0].legend(fontsize=6)
        figure.tight_layout()
        figure.savefig(os.path.join(folder, "model_trim_search.png"), dpi=70)
        plt.close(figure)


def report(results, run_name):
    corners = [corner for corner in CORNERS if corner in results]
    lines = [f"Made by `make model-records` from {run_name}. Figures are the model's unless a column names the transistors.", ""]
    lines += ["| Corner | Sensitivity 0.25-0.75 fC (mV/fC) | Within 1% of that line up to (fC) | Largest peak (mV) |",
              "|---|---|---|---|"]
    for corner in corners:
        charges, heights = map(np.asarray, zip(*results[corner]["linearity"]))
        quarter, three = np.interp(0.25, charges, heights), np.interp(0.75, charges, heights)
        slope = (three - quarter) / 0.5
        deviation = (heights - (quarter + slope * (charges - 0.25))) / (slope * charges)
        linear = float("nan")
        for charge, value in zip(charges, deviation):
            if charge < 0.25:
                continue
            if abs(value) > 0.01:
                break
            linear = charge
        lines.append(f"| {corner} | {slope:.1f} | {linear:g} | {heights.max():.0f} |")
    lines += ["", "| Corner | " + " | ".join(f"Return after {q:g} fC (us)" for q, _ in results[corners[0]]["returns"]) + " |",
              "|---" * (1 + len(results[corners[0]]["returns"])) + "|"]
    for corner in corners:
        lines.append(f"| {corner} | " + " | ".join(f"{t:.1f}" for _, t in results[corner]["returns"]) + " |")
    scurved = [corner for corner in corners if "scurve" in results[corner]]
    if scurved:
        lines += ["", "| Corner | Transistor ENC (e-) | Noise current (nA rms per 10 ns) | S-curve threshold (e-) | S-curve sigma (e-) |",
                  "|---|---|---|---|---|"]
        for corner in scurved:
            fit = results[corner]["scurve"]
            lines.append(f"| {corner} | {results[corner]['enc']:.1f} | {fit['noise_a'] * 1e9:.3f} "
                         f"| {fit['threshold_e']:.0f} | {fit['sigma_e']:.1f} |")
    searched = [corner for corner in corners if "search" in results[corner]]
    if searched:
        lines += ["", f"Each noisy search is repeated with {TRIALS} seeds for every sample. The model's search "
                  "starts from each sample's threshold at its searched code and its step per code, from the "
                  "same run's trim bench, and injects exactly 2000 e-. Noise adds the increment in quadrature "
                  "to the model's noiseless sigma, and a chip's figure is the transistors' trimmed sigma with "
                  "that increment added in quadrature.", "",
                  "| Corner | Samples | Transistors, trimmed sigma (e-) | Model without noise (e-) | "
                  + " | ".join(f"Model, {2**r} per bit (e-)" for r in REPEATS) + " | "
                  + " | ".join(f"Noise adds, {2**r} per bit (e-)" for r in REPEATS) + " | "
                  + " | ".join(f"On a chip, {2**r} per bit (e-)" for r in REPEATS) + " |",
                  "|---" * (4 + 3 * len(REPEATS)) + "|"]
        for corner in searched:
            record = results[corner]["search"]
            base = sigma(record["noiseless"])
            transistors = sigma(record["transistors"])
            noisy = [sigma(record[r]) for r in REPEATS]
            added = [math.sqrt(max(value**2 - base**2, 0.0)) for value in noisy]
            chip = [math.hypot(transistors, value) for value in added]
            lines.append(f"| {corner} | {len(record['noiseless'])} | {transistors:.1f} | {base:.1f} | "
                         + " | ".join(f"{value:.1f}" for value in noisy) + " | "
                         + " | ".join(f"{value:.1f}" for value in added) + " | "
                         + " | ".join(f"{value:.1f}" for value in chip) + " |")
    return "\n".join(lines) + "\n"


def write_doc(path, text):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        document = handle.read()
    if BEGIN not in document or END not in document:
        raise MeasureError(f"{path}: no {BEGIN} and {END} markers")
    head, rest = document.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    with open(path, "w") as handle:
        handle.write(f"{head}{BEGIN}\n\n{text}\n{END}{tail}")


def main(argv):
    parser = argparse.ArgumentParser(description="Records of the Verilog-A model")
    parser.add_argument("--models", default="build/signoff/duitra/spec/model/{corner}",
                        help="model bench run folder of each corner, with {corner}")
    parser.add_argument("--values", nargs="+", default=["build/signoff/duitra/spec/values.csv"])
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--out", default="build/model_records")
    parser.add_argument("--plots", default="doc/plots")
    parser.add_argument("--doc", default="doc/model.md")
    parser.add_argument("--run", default="the last sign-off run")
    parser.add_argument("--shots", type=int, default=50)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args(argv[1:])
    try:
        for path in arguments.values:
            if not os.path.isfile(path):
                raise MeasureError(f"{path} is missing: run signoff run signoff/duitra.toml (or signoff sim of the "
                                   "trim and noise benches) first")
        enc, samples = read_values(arguments.values)
        results = {}
        for corner in arguments.corners.split(","):
            progress(f"{corner}: reading the model bench's run")
            folder = Corner(ROOT, arguments.models.format(corner=corner), corner, arguments.out)
            result = results.setdefault(corner, {})
            progress(f"{corner}: linearity")
            result["linearity"] = folder.linearity()
            progress(f"{corner}: overload returns")
            result["returns"], result["waves"] = folder.overload()
            if corner in enc:
                result["enc"] = enc[corner]
                progress(f"{corner}: S-curve with noise for {enc[corner]:.1f} e-")
                result["scurve"] = folder.scurve(enc[corner], arguments.seed, arguments.shots)
                if corner in samples:
                    progress(f"{corner}: trim search of {len(samples[corner])} samples")
                    result["search"] = search_record(samples[corner], result["scurve"]["sigma_e"], arguments.seed)
            else:
                progress(f"{corner}: no ENC in the values, so no S-curve and no search")
        text = report(results, arguments.run)
        os.makedirs(arguments.out, exist_ok=True)
        with open(os.path.join(arguments.out, "records.md"), "w") as handle:
            handle.write(text)
        print(text, end="")
        plots(results, arguments.plots)
        write_doc(arguments.doc, text)
        progress(f"wrote {arguments.doc} and the plots in {arguments.plots}")
    except MeasureError as error:
        print(f"model records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
