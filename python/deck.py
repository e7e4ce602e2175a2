# Decks for command benches

import os
import re
import subprocess

import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)


class DeckError(measure.MeasureError):
    pass


def flatten(path, seen=()):
    """The text of a deck with every '.include $ROOT/...' line replaced by that file."""
    if path in seen:
        raise DeckError(f"{path} includes itself")
    lines = []
    with open(path) as handle:
        for line in handle:
            match = INCLUDE.match(line)
            if match:
                lines.append(flatten(os.path.join(ROOT, match.group(1)), seen + (path,)))
            else:
                lines.append(line.rstrip("\n"))
    return "\n".join(lines)


def body(path):
    """The flattened lines of a whole deck without its title line and its .end."""
    lines = flatten(path).rstrip().split("\n")
    if len(lines) < 2 or lines[-1].strip().lower() != ".end":
        raise DeckError(f"{path} does not end with .end")
    return lines[1:-1]


def signoff_inputs():
    """The header and cell netlist that signoff hands a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise DeckError(f"not run by signoff: {', '.join(missing)} unset")
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"]


def run(title, body_lines, folder, header, netlist):
    """Write a deck of the signoff header, the cells and the body into folder, and run ngspice there."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write(f"* {title}\n.include {header}\n.include {netlist}\n")
        handle.write("\n".join(body_lines) + "\n.end\n")
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise DeckError(f"ngspice failed in {folder} (exit {result.returncode})")
    with open(os.path.join(folder, "run.log")) as log:
        marker = reported_error(log.read())
    if marker:
        raise DeckError(f"ngspice reported '{marker}' in {folder}/run.log")
    return folder


def reported_error(text):
    """The first error marker in an ngspice log, or None. A deck that searches steps its
    transient with stop conditions, and ngspice logs each stop as a paused analysis, so
    that line alone is let through."""
    text = "\n".join(line for line in text.split("\n") if line.strip() != "doAnalyses: pause requested")
    for marker in ("Error", "error:", "Timestep too small", "doAnalyses: "):
        if marker in text:
            return marker.strip()
    return None
