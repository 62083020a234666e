#!/usr/bin/env python3
# gm/ID and delay tables

import argparse
import concurrent.futures
import csv
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "sizing")

WIDTH = 5.0
VDS = 0.9
VGS_STEP = 0.005
VGS_MAX = 1.8
PARALLEL = 4

DEVICES = {
    "nfet_01v8": {"polarity": 1, "lengths": [0.15, 0.5, 1, 2, 4, 8, 16, 20]},
    "nfet_01v8_lvt": {"polarity": 1, "lengths": [0.35, 0.5, 1, 2, 4, 8]},
    "pfet_01v8": {"polarity": -1, "lengths": [0.15, 0.5, 1, 2, 4, 8]},
}

# corner name: (fet corner, res/cap corner, temperature, supply)
CORNERS = {
    "tt": ("tt", "typical", 27, 1.8),
    "ss_cold": ("ss", "high", 0, 1.7),
    "ff_hot": ("ff", "low", 70, 1.9),
}

DELAY_SUPPLIES = [1.7, 1.8, 1.9]
WIRE_LOAD = 5e-15
INPUT_EDGE = 1e-9

TABLE_COLUMNS = ["l_um", "vgs_v", "id_per_w_ua_per_um", "gm_id_per_v", "gm_gds",
                 "ft_hz", "cgg_per_w_ff_per_um"]


def fail(message):
    print("tables: error: " + message, file=sys.stderr)
    sys.exit(1)


def pdk_paths():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    combined = os.path.join(pdk_root, "sky130A", "libs.tech", "combined")
    cells = os.path.join(pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                         "sky130_fd_sc_hd.spice")
    for path in (combined, cells):
        if not os.path.exists(path):
            fail("missing kit file " + path)
    return combined, cells


def corner_header(combined, name):
    fet, rescap, temperature, supply = CORNERS[name]
    resistor = {"typical": "nom"}.get(rescap, rescap)
    capacitor = {"typical": "nom"}.get(rescap, rescap)
    files = [
        "continuous/parameters_fet_%s.spice" % fet,
        "continuous/parameters_res_%s.spice" % resistor,
        "continuous/parameters_cap_%s.spice" % capacitor,
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        "corners/%s.spice" % fet,
        "corners/%s/specialized_cells.spice" % fet,
        "rescap/res_%s__cap_%s.spice" % (rescap, rescap),
        "rescap/res_%s__cap_%s__lin.spice" % (rescap, rescap),
    ]
    lines = ["* corner %s: %s, %g V, %d C, res/cap %s" % (name, fet, supply, temperature, rescap)]
    for parameter in ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1",
                      "process_mc_factor=1", "mismatch_factor=1"):
        lines.append(".param " + parameter)
    for path in files:
        full = os.path.join(combined, path)
        if not os.path.exists(full):
            fail("missing kit model file " + full)
        lines.append(".include " + full)
    lines.append(".temp %d" % temperature)
    lines.append(".param vdd=%g" % supply)
    return "\n".join(lines) + "\n"


def junctions(width):
    return "ad=%.4g as=%.4g pd=%.4g ps=%.4g" % (width * 0.29, width * 0.29,
                                                  2 * (width + 0.29), 2 * (width + 0.29))


def sweep_deck(device, corner, header_path, data_path):
    polarity = DEVICES[device]["polarity"]
    model = "sky130_fd_pr__" + device
    lines = ["* %s sweep at %s" % (device, corner), ".include " + header_path]
    vectors = []
    for index, length in enumerate(DEVICES[device]["lengths"]):
        lines.append("XM%d d g 0 0 %s w=%g l=%g %s" % (index, model, WIDTH, length, junctions(WIDTH)))
        for quantity in ("id", "gm", "gds", "cgg"):
            vectors.append("@m.xm%d.m%s[%s]" % (index, model, quantity))
    lines.append("VD d 0 %g" % (polarity * VDS))
    lines.append("VG g 0 0")
    stop = polarity * VGS_MAX
    step = polarity * VGS_STEP
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(vectors),
              "dc VG 0 %g %g" % (stop, step),
              "wrdata %s %s" % (data_path, " ".join(vectors)),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def delay_deck(corner, header_path, cells_path):
    lines = ["* inverter delay at %s" % corner, ".include " + header_path,
             ".include " + cells_path]
    period = 20e-9
    for index, supply in enumerate(DELAY_SUPPLIES):
        lines += [
            "VDD%d vdd%d 0 %g" % (index, index, supply),
            "VA%d a%d 0 PULSE(0 %g 2n %g %g %g %g)" % (index, index, supply, INPUT_EDGE, INPUT_EDGE,
                                                         period / 2 - INPUT_EDGE, period),
            "XI%d a%d 0 0 vdd%d vdd%d y%d sky130_fd_sc_hd__inv_1" % (index, index, index, index, index),
            "XF%d y%d vdd%d vdd%d 0 0 vdd%d vdd%d q%d sky130_fd_sc_hd__dfrtp_1"
            % (index, index, index, index, index, index, index),
            "CW%d y%d 0 %g" % (index, index, WIRE_LOAD),
        ]
    lines += [".control", "set num_threads=1",
              "tran 2p 30n"]
    for index, supply in enumerate(DELAY_SUPPLIES):
        half = supply / 2
        lines.append("meas tran fall%d TRIG v(a%d) VAL=%g RISE=1 TARG v(y%d) VAL=%g FALL=1"
                     % (index, index, half, index, half))
        lines.append("meas tran rise%d TRIG v(a%d) VAL=%g FALL=1 TARG v(y%d) VAL=%g RISE=1"
                     % (index, index, half, index, half))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(deck_path, log_path):
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path], stdout=log, stderr=subprocess.STDOUT,
                                cwd=os.path.dirname(deck_path))
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0:
        raise RuntimeError("ngspice exited with %d, see %s" % (result.returncode, log_path))
    if re.search(r"^\s*Error", text, re.MULTILINE) or "doAnalyses" in text:
        raise RuntimeError("ngspice reported an error, see %s" % log_path)
    return text


def sweep_job(device, corner, header_path, work):
    name = "%s_%s" % (device, corner)
    deck_path = os.path.join(work, name + ".sp")
    data_path = os.path.join(work, name + ".txt")
    if os.path.exists(data_path):
        os.remove(data_path)
    with open(deck_path, "w") as deck:
        deck.write(sweep_deck(device, corner, header_path, data_path))

    # run the sweep and check its data
    run_ngspice(deck_path, os.path.join(work, name + ".log"))
    if not os.path.exists(data_path):
        raise RuntimeError("no data from %s" % deck_path)
    data = np.loadtxt(data_path, skiprows=1, ndmin=2)
    if data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise RuntimeError("no usable data from %s" % deck_path)

    # convert each length to per-width figures, in magnitudes for the PMOS
    polarity = DEVICES[device]["polarity"]
    vgs = np.abs(data[:, 0])
    rows = []
    for index, length in enumerate(DEVICES[device]["lengths"]):
        current, gm, gds, cgg = (np.abs(data[:, 1 + 4 * index + k]) for k in range(4))
        for j in range(len(vgs)):
            if current[j] <= 0 or gds[j] <= 0 or cgg[j] <= 0:
                continue
            rows.append([length, vgs[j], current[j] / WIDTH * 1e6, gm[j] / current[j],
                         gm[j] / gds[j], gm[j] / (2 * math.pi * cgg[j]), cgg[j] / WIDTH * 1e15])
    if not rows:
        raise RuntimeError("all points empty in %s" % deck_path)

    # write the table
    table_path = os.path.join(OUTPUT, name + ".csv")
    with open(table_path, "w", newline="") as table:
        table.write("# %s W %g um |VDS| %g V corner %s polarity %+d (magnitudes)\n"
                    % (device, WIDTH, VDS, corner, polarity))
        writer = csv.writer(table)
        writer.writerow(TABLE_COLUMNS)
        for row in rows:
            writer.writerow(["%.4g" % value for value in row])
    return "%s %s: %d points at L %s um" % (device, corner, len(rows),
                                            " ".join("%g" % l for l in DEVICES[device]["lengths"]))


def delay_job(corner, header_path, cells_path, work):
    name = "delay_%s" % corner
    deck_path = os.path.join(work, name + ".sp")
    with open(deck_path, "w") as deck:
        deck.write(delay_deck(corner, header_path, cells_path))
    text = run_ngspice(deck_path, os.path.join(work, name + ".log"))

    # read the measured delays
    rows = []
    for index, supply in enumerate(DELAY_SUPPLIES):
        values = {}
        for edge in ("rise", "fall"):
            match = re.search(r"^%s%d\s*=\s*([-+0-9.eE]+)" % (edge, index), text, re.MULTILINE)
            if not match:
                raise RuntimeError("no %s delay at %g V in %s" % (edge, supply, deck_path))
            values[edge] = float(match.group(1))
            if not 0 < values[edge] < 5e-9:
                raise RuntimeError("implausible %s delay %g at %g V in %s"
                                   % (edge, values[edge], supply, deck_path))
        rows.append([corner, CORNERS[corner][0], CORNERS[corner][2], supply,
                     values["rise"] * 1e12, values["fall"] * 1e12])
    return rows


def build():
    if shutil.which("ngspice") is None:
        fail("ngspice is not on PATH")
    combined, cells_path = pdk_paths()
    work = os.path.join(OUTPUT, "runs")
    os.makedirs(work, exist_ok=True)

    # write the corner headers from the kit's combined models
    headers = {}
    for corner in CORNERS:
        headers[corner] = os.path.join(work, "corner_%s.spice" % corner)
        with open(headers[corner], "w") as header:
            header.write(corner_header(combined, corner))

    # run every sweep and delay deck
    failures = []
    delay_rows = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        sweeps = {pool.submit(sweep_job, device, corner, headers[corner], work): (device, corner)
                  for device in DEVICES for corner in CORNERS}
        delays = {pool.submit(delay_job, corner, headers[corner], cells_path, work): corner
                  for corner in CORNERS}
        for future in concurrent.futures.as_completed(list(sweeps) + list(delays)):
            try:
                result = future.result()
            except RuntimeError as error:
                failures.append(str(error))
                print("failed: %s" % error, flush=True)
                continue
            if future in sweeps:
                print(result, flush=True)
            else:
                delay_rows += result
                for row in result:
                    print("inv_1 delay %s %g V: rise %.1f ps, fall %.1f ps"
                          % (row[0], row[3], row[4], row[5]), flush=True)
    if failures:
        fail("%d run(s) failed" % len(failures))

    # write the delay table
    delay_rows.sort(key=lambda row: (list(CORNERS).index(row[0]), row[3]))
    with open(os.path.join(OUTPUT, "inv_1_delay.csv"), "w", newline="") as table:
        table.write("# sky130_fd_sc_hd__inv_1 into dfrtp_1 CLK plus %g fF wire, input edge %g ns "
                    "(0 to 100 %%), delays at half supply\n" % (WIRE_LOAD * 1e15, INPUT_EDGE * 1e9))
        writer = csv.writer(table)
        writer.writerow(["corner", "process", "temperature_c", "supply_v", "rise_ps", "fall_ps"])
        for row in delay_rows:
            writer.writerow([row[0], row[1], row[2], "%g" % row[3], "%.1f" % row[4], "%.1f" % row[5]])
    print("tables written to %s" % OUTPUT)


def read_table(device, corner):
    path = os.path.join(OUTPUT, "%s_%s.csv" % (device, corner))
    if not os.path.exists(path):
        fail("no table %s; run the build first" % path)
    with open(path) as table:
        lines = [line for line in table if not line.startswith("#")]
    reader = csv.reader(lines)
    columns = next(reader)
    if columns != TABLE_COLUMNS:
        fail("unexpected columns in %s" % path)
    data = np.array([[float(value) for value in row] for row in reader])
    if data.size == 0:
        fail("empty table %s" % path)
    return data


def lookup(device, corner, length, id_per_w=None, gm_id=None):
    data = read_table(device, corner)
    points = data[np.isclose(data[:, 0], length)]
    if points.size == 0:
        fail("no L %g um for %s; tabulated: %s" % (length, device,
                                                   " ".join("%g" % l for l in sorted(set(data[:, 0])))))
    # interpolate on a monotonic key
    points = points[np.argsort(points[:, 1])]
    if id_per_w is not None:
        key, target = np.log(points[:, 2]), math.log(id_per_w)
    else:
        # keep the branch above the gm/ID peak, where gm/ID falls with VGS
        points = points[int(np.argmax(points[:, 3])):]
        key, target = -points[:, 3], -gm_id
    rising = np.concatenate([[True], np.diff(key) > 0])
    points, key = points[rising], key[rising]
    if not key[0] <= target <= key[-1]:
        fail("target outside the table for %s L %g at %s" % (device, length, corner))
    values = [np.interp(target, key, points[:, column]) for column in range(1, len(TABLE_COLUMNS))]
    return dict(zip(TABLE_COLUMNS[1:], values))


def main():
    parser = argparse.ArgumentParser(description="gm/ID and delay tables for sky130")
    commands = parser.add_subparsers(dest="command")
    commands.add_parser("build", help="run the sweeps and write build/sizing/")
    query = commands.add_parser("lookup", help="interpolate one table")
    query.add_argument("device", choices=sorted(DEVICES))
    query.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    query.add_argument("--l", type=float, required=True, help="length in um")
    target = query.add_mutually_exclusive_group(required=True)
    target.add_argument("--id-per-w", type=float, help="drain current per width in uA/um")
    target.add_argument("--gm-id", type=float, help="gm/ID in 1/V")
    arguments = parser.parse_args()

    if arguments.command == "lookup":
        point = lookup(arguments.device, arguments.corner, arguments.l,
                       arguments.id_per_w, arguments.gm_id)
        print("%s %s L %g um: ID/W %.4g uA/um, VGS %.3f V, gm/ID %.1f /V, gm/gds %.1f, "
              "fT %.3g Hz, Cgg/W %.3g fF/um"
              % (arguments.device, arguments.corner, arguments.l, point["id_per_w_ua_per_um"],
                 point["vgs_v"], point["gm_id_per_v"], point["gm_gds"], point["ft_hz"],
                 point["cgg_per_w_ff_per_um"]))
    else:
        os.makedirs(OUTPUT, exist_ok=True)
        build()


if __name__ == "__main__":
    main()
