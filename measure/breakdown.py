#!/usr/bin/env python3
# Mismatch breakdown of the untrimmed threshold
import argparse
import fnmatch
import math
import os
import re
import shlex
import subprocess
import sys

from measure.crossings import commit
from measure.dispersion import finite_number, sigma, value_records
from measure.enc import MeasureError

CONFIG = "records/breakdown.toml"
BUILD = "build/breakdown"
CORNER = "fs_hot"
SAMPLES = 30
CELLS = ["bias", "preamp", "discriminator", "trimdac", "injection", "hitlatch"]
KIT_DEVICE = re.compile(r"^sky130_fd_pr__\w+$")
KIT_INVERTER = "sky130_fd_sc_hd__inv_1"
LOCAL_INVERTER = "breakdown_inv_1"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# The kit's models use mult only in the mismatch term, AGAUSS(...)/sqrt(l*w*mult) on vth0 and
# the same over the MIM's area, so mult=1e12 leaves a device nominal while it still takes its draw.
NOMINAL = "mult=1e12"

# Each group is a list of (cell, instance pattern). The kit inverter's devices are named XINV.X0, XINV.X1.
GROUPS = [
    ("krummenacher_pair", "Krummenacher pair (XMK1, XMK2)", [("preamp", "XMK*")]),
    ("krummenacher_mirror", "Krummenacher mirror (XMP1 to XMP4)", [("preamp", "XMP*")]),
    ("krummenacher_tail", "Krummenacher tail (XMT1 to XMT5)", [("preamp", "XMT*")]),
    ("discriminator_pair", "Discriminator pair (XM1, XM2)", [("discriminator", "XM1"), ("discriminator", "XM2")]),
    ("discriminator_loads", "Discriminator loads and mirror (XM3, XM4, XM11 to XM14)",
     [("discriminator", name) for name in ("XM3", "XM4", "XM11", "XM12", "XM13", "XM14")]),
    ("discriminator_tail", "Discriminator tail (XM5 to XM8)",
     [("discriminator", name) for name in ("XM5", "XM6", "XM7", "XM8")]),
    ("dac", "Trim DAC units, switches and gate drive", [("trimdac", "*")]),
    ("bias", "Bias block, with its filter MIMs", [("bias", "*")]),
    ("capacitors", "CF and Cinj (MIM)", [("preamp", "XCF"), ("injection", "XCINJ")]),
    ("rest", "Everything else: input device, folding branch, follower, XCC, XCD, kit inverter, "
             "injection and latch logic", None),
]
# every device nominal, and every device drawn
NONE = "none"
WHOLE = "whole"
EXTRACTED = "whole_extracted"
RUNS = [NONE, WHOLE, *[group for group, _, _ in GROUPS], EXTRACTED]

# The probes of benches/breakdown.sp, one device of each group; rest_last is the netlist's last device.
PROBES = {name: name for name, _, _ in GROUPS}
PROBES["rest_last"] = "rest"
# a nominal device keeps 1e-6 of its draw
NOMINAL_TOLERANCE = 1e-4
SAME_TOLERANCE = 1e-9
SAMPLE = re.compile(r"^(?P<corner>\w+)(?: [\w.=]+)*? sample (?P<sample>\d+)$")
NOMINAL_PLACE = re.compile(r"^(?P<corner>\w+)(?: [\w.=]+)*$")
DRAW = re.compile(r"^draw_(?P<name>\w+) = (?P<value>\S+)\s*$")


def kit_inverter_lines(pdk_root):
    """The kit inverter's device lines, from the kit's standard-cell netlist."""
    path = os.path.join(pdk_root, KIT_CELLS)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    lines, inside = [], False
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields[:2] == [".subckt", KIT_INVERTER]:
                inside = True
            elif inside and fields[:1] == [".ends"]:
                break
            elif inside and fields:
                lines.append(line.rstrip("\n"))
    if not lines:
        raise MeasureError(f"{path}: no {KIT_INVERTER}")
    return lines


def instance(line):
    """Instance name and subcircuit of an X line, or None."""
    fields = line.split()
    if not fields or fields[0][0] not in "Xx":
        return None
    names = [field for field in fields[1:] if "=" not in field]
    if not names:
        raise MeasureError(f"unreadable instance line {line.strip()!r}")
    return fields[0], names[-1]


def devices(cell, text):
    """Names of the kit devices of one cell file, with the kit inverter's two as XINV.X0 and XINV.X1."""
    found = []
    for line in text.splitlines():
        parts = instance(line)
        if parts is None:
            continue
        name, subcircuit = parts
        if KIT_DEVICE.match(subcircuit):
            found.append(name.upper())
        elif subcircuit == KIT_INVERTER:
            found += [f"{name.upper()}.X0", f"{name.upper()}.X1"]
        else:
            raise MeasureError(f"{cell}: {name} is an instance of {subcircuit}, which the breakdown can't split")
    return found


def members(group, cell, names):
    """The devices of cell that belong to group."""
    spec = dict((key, patterns) for key, _, patterns in GROUPS)[group]
    if spec is None:
        taken = set()
        for key, _, patterns in GROUPS:
            if patterns is not None:
                taken |= members(key, cell, names)
        return set(names) - taken
    chosen = set()
    for pattern_cell, pattern in spec:
        if pattern_cell == cell:
            chosen |= {name for name in names if fnmatch.fnmatchcase(name, pattern)}
    return chosen


def coverage(texts):
    """Check that every device of every cell lies in exactly one group; return the group sizes."""
    sizes = {}
    for cell, text in texts.items():
        names = devices(cell, text)
        if len(set(names)) != len(names):
            raise MeasureError(f"{cell}: an instance name repeats")
        counts = {name: 0 for name in names}
        for group, _, _ in GROUPS:
            chosen = members(group, cell, names)
            sizes[group] = sizes.get(group, 0) + len(chosen)
            for name in chosen:
                counts[name] += 1
        wrong = [name for name, count in counts.items() if count != 1]
        if wrong:
            raise MeasureError(f"{cell}: {', '.join(wrong)} not in exactly one group")
    for group, _, patterns in GROUPS:
        if not sizes.get(group):
            raise MeasureError(f"group {group} holds no device")
    return sizes


def rewrite(cell, text, drawn, inverter):
    """The cell with mult=1e12 on every kit device outside drawn.

    A kit inverter becomes a local copy of the kit's cell, because the kit's own takes no parameter.
    Instance order and names are kept, so each device takes the same draw as in the plain cell."""
    lines, local = [], []
    for line in text.splitlines():
        parts = instance(line)
        if parts is None:
            lines.append(line)
            continue
        name, subcircuit = parts
        if KIT_DEVICE.match(subcircuit):
            lines.append(line if name.upper() in drawn else f"{line.rstrip()} {NOMINAL}")
        elif subcircuit == KIT_INVERTER:
            copy = f"{LOCAL_INVERTER}_{name.lower()}"
            lines.append(re.sub(rf"\b{KIT_INVERTER}\b", copy, line))
            local.append(f".subckt {copy} A VGND VNB VPB VPWR Y")
            for device in inverter:
                device_name = device.split()[0].upper()
                local.append(device if f"{name.upper()}.{device_name}" in drawn else f"{device} {NOMINAL}")
            local.append(".ends")
        else:
            raise MeasureError(f"{cell}: {name} is an instance of {subcircuit}, which the breakdown can't split")
    if local:
        # Put the local inverter ahead of the cell, after its title line
        lines = lines[:1] + local + lines[1:]
    return "\n".join(lines) + "\n"


def generate(group, build=BUILD, cells_dir="cells", pdk_root=None, tree=None):
    """Write the cell copies of one group into tree/group (build/cells by default); WHOLE is a plain copy."""
    if group not in RUNS or group == EXTRACTED:
        raise MeasureError(f"no group {group!r}")
    texts = {}
    for cell in CELLS:
        path = os.path.join(cells_dir, f"{cell}.spice")
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: no such file")
        with open(path) as handle:
            texts[cell] = handle.read()
    coverage(texts)
    folder = os.path.join(tree or os.path.join(build, "cells"), group)
    os.makedirs(folder, exist_ok=True)
    inverter = None
    for cell, text in texts.items():
        if group == WHOLE:
            out = text
        else:
            if inverter is None:
                inverter = kit_inverter_lines(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
            names = devices(cell, text)
            drawn = set() if group == NONE else members(group, cell, names)
            out = rewrite(cell, text, drawn, inverter)
        with open(os.path.join(folder, f"{cell}.spice"), "w") as handle:
            handle.write(out)
    return folder


def command(run, samples=SAMPLES, seed=0, cores=3, build=BUILD, tree=None):
    """The signoff sim command line of one run."""
    group = WHOLE if run == EXTRACTED else run
    line = ["signoff", "sim", CONFIG, "breakdown", "--corner", CORNER, "--samples", str(samples),
            "-D", f"group={group}", "--out", os.path.join(build, run), "-j", str(cores)]
    if tree:
        line += ["-D", f"tree={tree}"]
    if run != EXTRACTED:
        line += ["--schematic", "--at", "draws=1"]
    if seed:
        line += ["--seed", str(seed)]
    return line


def read_run(path):
    """Nominal threshold, and each sample's threshold, baseline and output step, from a run's values.csv."""
    rows = {"breakdown_untrimmed": "threshold", "breakdown_baseline": "baseline", "breakdown_gain": "gain"}
    run = {"nominal": None, "threshold": {}, "baseline": {}, "gain": {}}
    for line_number, record in value_records(path):
        where = record["where"] or ""
        if record["row"] == "breakdown_nominal":
            if not NOMINAL_PLACE.match(where):
                raise MeasureError(f"{path}:{line_number}: unreadable place {where!r}")
            run["nominal"] = finite_number(record["value"], f"{path}:{line_number}")
            continue
        kind = rows.get(record["row"])
        if kind is None:
            continue
        match = SAMPLE.match(where)
        if not match:
            raise MeasureError(f"{path}:{line_number}: unreadable place {where!r}")
        run[kind][int(match["sample"])] = finite_number(record["value"], f"{path}:{line_number}")
    if run["nominal"] is None:
        raise MeasureError(f"{path}: no nominal threshold")
    if len(run["threshold"]) < 2:
        raise MeasureError(f"{path}: {len(run['threshold'])} samples of the threshold")
    for kind in ("baseline", "gain"):
        if set(run[kind]) != set(run["threshold"]):
            raise MeasureError(f"{path}: the samples of {kind} and of the threshold differ")
    return run


def read_draws(path):
    """The probed draws of one run.log, by probe name."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    draws = {}
    with open(path, errors="replace") as handle:
        for line_number, line in enumerate(handle, 1):
            match = DRAW.match(line.strip())
            if match:
                if match["name"] not in PROBES:
                    raise MeasureError(f"{path}:{line_number}: unknown probe {match['name']!r}")
                draws[match["name"]] = finite_number(match["value"], f"{path}:{line_number}")
    missing = sorted(set(PROBES) - set(draws))
    if missing:
        raise MeasureError(f"{path}: no draw of {', '.join(missing)}")
    return draws


def run_logs(folder):
    """Each sample's run.log and the nominal run's, from a run folder of the breakdown bench."""
    bench = os.path.join(folder, "spec", "breakdown")
    if not os.path.isdir(bench):
        raise MeasureError(f"{bench}: no such folder")
    samples, nominal = {}, None
    for name in sorted(os.listdir(bench)):
        log = os.path.join(bench, name, "run.log")
        match = re.search(r"_sample_(\d+)$", name)
        if match:
            samples[int(match[1])] = log
        else:
            nominal = log
    if nominal is None:
        raise MeasureError(f"{bench}: no nominal run")
    return nominal, samples


def check_draws(draws):
    """Compare every group run's probes with the whole run's and the nominal ones.

    draws maps a run to (nominal probes, {sample: probes}). Returns the largest deviation of a drawn
    device from the whole run and of an undrawn device from nominal, relative to the probe's value."""
    whole_nominal, whole = draws[WHOLE]
    same, nominal_error = 0.0, 0.0
    for run, (nominal, samples) in draws.items():
        if set(samples) != set(whole):
            raise MeasureError(f"{run}: its samples differ from the whole run's")
        for probe, value in nominal.items():
            if abs(value - whole_nominal[probe]) > SAME_TOLERANCE * abs(whole_nominal[probe]):
                raise MeasureError(f"{run}: the nominal {probe} differs from the whole run's")
        for sample, probes in samples.items():
            for probe, value in probes.items():
                scale = abs(whole_nominal[probe])
                if run == WHOLE or (run != NONE and PROBES[probe] == run):
                    error = abs(value - whole[sample][probe]) / scale
                    same = max(same, error)
                    if error > SAME_TOLERANCE:
                        raise MeasureError(f"{run} sample {sample}: {probe} is not the whole run's draw")
                else:
                    error = abs(value - nominal[probe]) / scale
                    nominal_error = max(nominal_error, error)
                    if error > NOMINAL_TOLERANCE:
                        raise MeasureError(f"{run} sample {sample}: {probe} is not nominal")
    return same, nominal_error


def summarize(runs):
    """Sigmas, shares, quadrature sum and the sample-by-sample additivity of the group runs."""
    for run in (NONE, WHOLE):
        if run not in runs:
            raise MeasureError(f"no {run} run")
    nominal = runs[NONE]["nominal"]
    samples = sorted(runs[WHOLE]["threshold"])
    flat = [value - nominal for value in runs[NONE]["threshold"].values()]
    gain = sum(runs[NONE]["gain"].values()) / len(runs[NONE]["gain"])
    whole_sigma = sigma(runs[WHOLE]["threshold"].values())
    rows = []
    for group, title, _ in GROUPS:
        if group not in runs:
            raise MeasureError(f"no {group} run")
        run = runs[group]
        if sorted(run["threshold"]) != samples:
            raise MeasureError(f"{group}: its samples differ from the whole run's")
        value = sigma(run["threshold"].values())
        rows.append({"group": group, "title": title, "sigma_e": value, "sigma_mv": value * gain,
                     "baseline_mv": sigma(run["baseline"].values()), "share": value ** 2 / whole_sigma ** 2})
    additivity = []
    for sample in samples:
        whole_shift = runs[WHOLE]["threshold"][sample] - nominal
        parts = sum(runs[group]["threshold"][sample] - nominal for group, _, _ in GROUPS)
        additivity.append({"sample": sample, "whole": whole_shift, "sum": parts, "difference": parts - whole_shift})
    summary = {
        "nominal_e": nominal,
        "flat_e": max(abs(shift) for shift in flat),
        "gain_mv": gain,
        "rows": rows,
        "quadrature_e": math.sqrt(sum(row["sigma_e"] ** 2 for row in rows)),
        "whole_e": whole_sigma,
        "whole_baseline_mv": sigma(runs[WHOLE]["baseline"].values()),
        "whole_mean_e": sum(runs[WHOLE]["threshold"].values()) / len(samples),
        "additivity": additivity,
        "additivity_rms_e": math.sqrt(sum(item["difference"] ** 2 for item in additivity) / len(additivity)),
        "sum_e": sigma(item["sum"] for item in additivity),
        "samples": len(samples),
    }
    if EXTRACTED in runs:
        extracted = runs[EXTRACTED]
        summary["extracted_e"] = sigma(extracted["threshold"].values())
        summary["extracted_baseline_mv"] = sigma(extracted["baseline"].values())
        summary["extracted_gain_mv"] = sum(extracted["gain"].values()) / len(extracted["gain"])
    return summary


def report(summary, draw_check, lines_run, made):
    """The text of doc/breakdown.md."""
    gain = summary["gain_mv"]
    text = ["# Mismatch breakdown of the untrimmed threshold", ""]
    text.append(
        "The untrimmed threshold is the smallest sensor charge that fires the channel at mid code (16) within "
        "the 1 us decision window, after the global tune on the mismatch-free channel, exactly as the trim "
        "bench defines it. `benches/breakdown.sp` bisects it in nine steps of the trim bench's slots from 600 "
        "to 3800 e-, so each threshold is known within 3.1 e-. Each group run draws the same mismatch "
        "samples as the whole run, with every kit device outside the group made nominal by `mult=1e12` in "
        "copies of the cells that `measure/breakdown.py` writes under `build/breakdown/cells/` (the kit's "
        "models use `mult` only in the mismatch term, so such a device keeps a millionth of its draw).")
    text.append("")
    text.append(f"At {CORNER} the mismatch-free channel's threshold is {summary['nominal_e']:.1f} e-, and its output "
                f"step is {gain * 1e3:.2f} uV per electron, which converts electrons into mV at `out` below.")
    text.append("")
    text.append("| Group | Sigma (e-) | Sigma at out (mV) | Baseline sigma (mV) | Share of the variance |")
    text.append("|---|---|---|---|---|")
    for row in summary["rows"]:
        text.append(f"| {row['title']} | {row['sigma_e']:.1f} | {row['sigma_e'] * gain:.2f} "
                    f"| {row['baseline_mv']:.2f} | {100 * row['share']:.1f}% |")
    quadrature = summary["quadrature_e"]
    text.append(f"| Quadrature sum of the groups | {quadrature:.1f} | {quadrature * gain:.2f} | "
                f"| {100 * quadrature ** 2 / summary['whole_e'] ** 2:.1f}% |")
    text.append(f"| Sum of the group shifts, sample by sample | {summary['sum_e']:.1f} | {summary['sum_e'] * gain:.2f} | "
                f"| {100 * summary['sum_e'] ** 2 / summary['whole_e'] ** 2:.1f}% |")
    text.append(f"| Whole, schematic | {summary['whole_e']:.1f} | {summary['whole_e'] * gain:.2f} "
                f"| {summary['whole_baseline_mv']:.2f} | 100% |")
    if "extracted_e" in summary:
        extracted_gain = summary["extracted_gain_mv"]
        text.append(f"| Whole, preamp, discriminator and trim DAC extracted | {summary['extracted_e']:.1f} "
                    f"| {summary['extracted_e'] * extracted_gain:.2f} | {summary['extracted_baseline_mv']:.2f} | |")
    text.append("")
    text.append("The share is each group's variance over the whole schematic's. The baseline sigma is that of "
                "`out` at the operating point that starts each sample's transient, so a group whose threshold "
                "sigma exceeds its baseline sigma over the output step moves the threshold through the "
                "discriminator or the pulse response as well. The quadrature sum takes the groups as "
                "independent, while 30 samples leave chance correlations between them, so it differs from the "
                "whole by more than the additivity check below. The per-sample sum of the group shifts carries "
                "those correlations and matches the whole.")
    if "extracted_e" in summary:
        text.append("")
        text.append("Extraction renumbers the devices, so the extracted run gives each device another draw of the "
                    "same samples, and its sigma differs from the schematic's by that draw as well as by the "
                    "layout's capacitance.")
    text.append("")
    same, nominal_error = draw_check
    text.append("## Checks")
    text.append("")
    text.append(f"With every device nominal, the {summary['samples']} samples give the nominal threshold within "
                f"{summary['flat_e']:.2f} e-. One probed device of each group takes the whole run's draw in its own "
                f"group's run (largest relative difference {same:.1e}) and stays nominal in every other group's run "
                f"(largest relative difference {nominal_error:.1e}), so the groups split one draw. The table below "
                "holds each sample's shift from the nominal threshold in the whole run against the sum of its "
                "shifts in the group runs. Interactions between groups and the bisection's 6.25 e- steps make "
                f"up the difference, {summary['additivity_rms_e']:.1f} e- rms.")
    text.append("")
    text.append("| Sample | Whole shift (e-) | Sum of the group shifts (e-) | Difference (e-) |")
    text.append("|---|---|---|---|")
    for item in summary["additivity"]:
        text.append(f"| {item['sample']} | {item['whole']:.1f} | {item['sum']:.1f} | {item['difference']:.1f} |")
    text.append("")
    text.append("## Run")
    text.append("")
    text.append(f"Made by `make breakdown` ({made}) at {CORNER}, {summary['samples']} samples of the sign-off "
                "seeds, every run but the last on the schematic. The runs were:")
    text.append("")
    text += [f"- `{line}`" for line in lines_run]
    text.append("")
    text.append("The generated cells are never committed and never used by CI.")
    return "\n".join(text) + "\n"


def watch(folder, seen):
    """Print each sample's figures once its run.log holds them."""
    bench = os.path.join(folder, "spec", "breakdown")
    if not os.path.isdir(bench):
        return
    for name in sorted(os.listdir(bench)):
        log = os.path.join(bench, name, "run.log")
        if name in seen or not os.path.isfile(log):
            continue
        with open(log, errors="replace") as handle:
            figures = dict(re.findall(r"^(untrimmed_e|baseline_mv) = (\S+)", handle.read(), re.M))
        if len(figures) == 2:
            seen.add(name)
            print(f"breakdown: {os.path.basename(folder)} {name}: threshold {figures['untrimmed_e']} e-, "
                  f"baseline {figures['baseline_mv']} mV", flush=True)


def run(name, samples, seed, cores, build, tree=None):
    """Run one group's bench, printing each sample as it ends."""
    line = command(name, samples, seed, cores, build, tree)
    print(f"breakdown: {shlex.join(line)}", flush=True)
    folder = os.path.join(build, name)
    seen = set()
    os.makedirs(build, exist_ok=True)
    log_path = os.path.join(build, f"{name}.log")
    with open(log_path, "w") as log:
        process = subprocess.Popen(line, stdout=log, stderr=subprocess.STDOUT)
        while process.poll() is None:
            try:
                process.wait(timeout=2)
            except subprocess.TimeoutExpired:
                pass
            watch(folder, seen)
    watch(folder, seen)
    print(f"breakdown: {name} finished with status {process.returncode}", flush=True)
    return shlex.join(line)


def main(argv):
    parser = argparse.ArgumentParser(description="Mismatch breakdown of the untrimmed threshold")
    parser.add_argument("--build", default=BUILD)
    parser.add_argument("--out", default="doc/breakdown.md")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, default=0)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--no-run", action="store_true", help="record the runs already in the build folder")
    parser.add_argument("--no-extracted", action="store_true", help="leave out the extracted whole run")
    parser.add_argument("--cells", default="cells", help="the folder of the cells to break down")
    parser.add_argument("--tree", help="the folder of the generated copies, in place of build/breakdown/cells")
    arguments = parser.parse_args(argv[1:])
    names = [name for name in RUNS if not (arguments.no_extracted and name == EXTRACTED)]
    try:
        lines_run = []
        for name in names:
            if name != EXTRACTED:
                generate(name, cells_dir=arguments.cells, tree=arguments.tree)
            if arguments.no_run:
                lines_run.append(shlex.join(command(name, arguments.samples, arguments.seed, arguments.jobs,
                                                    arguments.build, arguments.tree)))
            else:
                lines_run.append(run(name, arguments.samples, arguments.seed, arguments.jobs, arguments.build,
                                     arguments.tree))
        runs, draws = {}, {}
        for name in names:
            folder = os.path.join(arguments.build, name)
            runs[name] = read_run(os.path.join(folder, "spec", "values.csv"))
            if name != EXTRACTED:
                nominal, samples = run_logs(folder)
                draws[name] = (read_draws(nominal), {sample: read_draws(log) for sample, log in samples.items()})
        draw_check = check_draws(draws)
        summary = summarize(runs)
    except MeasureError as error:
        print(f"breakdown: {error}", file=sys.stderr)
        return 1
    for row in summary["rows"]:
        print(f"breakdown: {row['group']}: {row['sigma_e']:.1f} e-, {row['sigma_mv']:.2f} mV, "
              f"{100 * row['share']:.1f}% of the variance")
    print(f"breakdown: quadrature sum {summary['quadrature_e']:.1f} e-, whole {summary['whole_e']:.1f} e- "
          f"on the schematic" + (f", {summary['extracted_e']:.1f} e- extracted" if "extracted_e" in summary else ""))
    for item in summary["additivity"]:
        print(f"breakdown: sample {item['sample']}: whole shift {item['whole']:.1f} e-, sum of groups "
              f"{item['sum']:.1f} e-, difference {item['difference']:.1f} e-")
    made = commit()
    if arguments.seed:
        made += f", seed {arguments.seed}"
    with open(arguments.out, "w") as handle:
        handle.write(report(summary, draw_check, lines_run, made))
    print(f"breakdown: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
