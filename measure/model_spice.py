#!/usr/bin/env python3
# ngspice runs of the model bench
import os
import re
import subprocess

from measure.enc import MeasureError

INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# ngspice lines that void a run: a failed analysis, a failed operating point that silently became
# a transient one, or an error of any kind
FAILURES = (
    re.compile(r"^\s*Error", re.IGNORECASE),
    re.compile(r"Transient op started"),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"doAnalyses: .*failed", re.IGNORECASE),
    re.compile(r"measure .* failed", re.IGNORECASE),
    re.compile(r"\bnan\b", re.IGNORECASE),
)


class SimulationError(MeasureError):
    pass


def expand(path, root, replace=None, depth=0):
    """Deck text with every `.include $ROOT/...` inlined, and files named in replace swapped."""
    if depth > 8:
        raise MeasureError(f"{path}: includes nest too deep")
    replace = replace or {}
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    lines = []
    with open(path) as handle:
        for line in handle:
            match = INCLUDE.match(line)
            if match:
                name = replace.get(match[1], match[1])
                lines.append(expand(os.path.join(root, name), root, replace, depth + 1))
            else:
                lines.append(line.replace("$ROOT", root).rstrip("\n"))
    return "\n".join(lines)


def compose(title, body, includes=(), osdi=None, params=None, extra=()):
    """A deck: title, the model library, the header and netlists, parameters and extra lines, then
    the body without its own title line."""
    lines = [f"* {title}"]
    if osdi:
        # pre_osdi runs before the circuit is parsed, wherever its control block stands
        lines += [".control", f"pre_osdi {osdi}", ".endc"]
    lines += [f".include {path}" for path in includes]
    lines += list(extra)
    body_lines = body.split("\n")[1:]
    for name, value in (params or {}).items():
        # set the value where the body defines the parameter, so that no later line overrides it
        pattern = re.compile(rf"(^\s*\.param\b.*?\b{re.escape(name)}\s*=\s*)(\S+)", re.IGNORECASE)
        found = 0
        for index, line in enumerate(body_lines):
            line, count = pattern.subn(lambda match: f"{match[1]}{value:.9g}", line)
            body_lines[index] = line
            found += count
        if found != 1:
            raise MeasureError(f"{title}: parameter {name} is defined {found} times")
    lines += body_lines
    return "\n".join(lines) + "\n"


def run(deck, folder, name, expect=(), init=None):
    """Run a deck in folder with ngspice, and return its `name = value` lines as floats.

    Every name in expect must be printed exactly once with a finite value. init is a folder
    with the .spiceinit to use in place of the caller's.
    """
    os.makedirs(folder, exist_ok=True)
    deck_path = os.path.join(folder, f"{name}.sp")
    log_path = os.path.join(folder, f"{name}.log")
    with open(deck_path, "w") as handle:
        handle.write(deck)
    with open(log_path, "w") as log:
        environment = dict(os.environ)
        if init:
            environment["SPICE_USERINIT_DIR"] = init
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
    with open(log_path) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise SimulationError(f"{log_path}: ngspice exited with {result.returncode}")
    for line in text.splitlines():
        if any(pattern.search(line) for pattern in FAILURES):
            raise SimulationError(f"{log_path}: {line.strip()}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures.setdefault(match[1], []).append(float(match[2]))
        except ValueError:
            continue
    values = {}
    for key in expect:
        found = figures.get(key, [])
        if len(found) != 1:
            raise SimulationError(f"{log_path}: {key} printed {len(found)} times")
        values[key] = found[0]
    return values, text
