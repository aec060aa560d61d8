"""Body net of every rppd and rhigh on SG13G2: Magic's flat extraction of each drawn cell against its
schematic.

The third pin of a poly resistor is the well or substrate under it. A resistor drawn inside an NWell
takes the well's net as its body, whatever its schematic says, and the LVS check compares these
resistors by their two ends only, so this script compares the bodies.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = ("rppd", "rhigh")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# Magic flattens the cell before it extracts it: a hierarchical extraction names a PCell's body by the
# net that the substrate carries at the cell's edge, not by the well over the resistor
MAGIC_SCRIPT = """\
gds readonly true
gds read {gds}
load {cell}
flatten {cell}_flat
load {cell}_flat
extract path {work}
extract all
ext2spice lvs
ext2spice -p {work} -o {netlist}
quit -noprompt
"""


class BodyError(Exception):
    """A cell whose resistors cannot be compared."""


def value(text):
    """A SPICE number in metres or plain units, with or without a scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise BodyError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def resistors(lines, source):
    """(name, model, ends, body, w, l) of each rppd and rhigh, one entry per unit of m."""
    found = []
    for line in lines:
        words = line.split()
        if words[0][0] not in "Xx":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        params = {key.lower(): text for key, text in (word.split("=", 1) for word in words[1:] if "=" in word)}
        if not nodes or nodes[-1].lower() not in MODELS:
            continue
        model = nodes.pop().lower()
        if len(nodes) != 3:
            raise BodyError(f"{source}: {words[0]} is a {model} with {len(nodes)} pins, not two ends and a body")
        for key in ("w", "l"):
            if key not in params:
                raise BodyError(f"{source}: {words[0]} gives no {key}")
        copies = params.get("m", params.get("mult", "1"))
        if not re.fullmatch(r"\d+", copies):
            raise BodyError(f"{source}: {words[0]} has m={copies}, not a whole number")
        size = (round(value(params["w"]) * 1e9), round(value(params["l"]) * 1e9))
        found += [(words[0], model, tuple(nodes[:2]), nodes[2], *size)] * int(copies)
    return found


def read_schematic(path, cell):
    """The resistors of the .subckt named after the cell."""
    path = Path(path)
    if not path.is_file():
        raise BodyError(f"{path}: no such file")
    inside, body, seen = False, [], False
    for line in logical_lines(path.read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside, seen = True, True
            continue
        if inside and words[0].lower() == ".ends":
            inside = False
        if inside:
            body.append(line)
    if not seen:
        raise BodyError(f"{path}: no .subckt {cell}")
    return resistors(body, path)


def extract(gds, cell, work):
    """Magic's flat SPICE netlist of the cell, as text."""
    magic = shutil.which("magic")
    if magic is None:
        raise BodyError("magic is not on PATH, so no body can be extracted")
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not rc.is_file():
        raise BodyError(f"{rc}: no such file, the kit's Magic set-up")
    netlist = Path(work) / f"{cell}.spice"
    script = Path(work) / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=Path(gds).resolve(), cell=cell, work=work, netlist=netlist))
    run = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], cwd=work,
                         stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = run.stdout + run.stderr
    if run.returncode != 0 or not netlist.is_file():
        tail = "\n".join(log.strip().splitlines()[-5:])
        raise BodyError(f"{gds}: Magic wrote no netlist (exit {run.returncode}):\n{tail}")
    if "nothing here to extract" in log:
        raise BodyError(f"{gds}: Magic found nothing to extract in {cell}")
    return netlist.read_text()


def compare(schematic, layout):
    """Faults of the layout's bodies against the schematic's, the resistors paired by model and size."""
    groups = defaultdict(lambda: ([], []))
    for side, found in ((0, schematic), (1, layout)):
        for entry in found:
            groups[entry[1], entry[4], entry[5]][side].append(entry)
    faults = []
    for (model, w, l), (wanted, drawn) in sorted(groups.items()):
        size = f"{model} w={w / 1000:g} l={l / 1000:g} um"
        if len(wanted) != len(drawn):
            faults.append(f"{size}: {len(wanted)} in the schematic, {len(drawn)} extracted")
            continue
        want = sorted(entry[3].upper() for entry in wanted)
        got = sorted(entry[3].upper() for entry in drawn)
        if want == got:
            continue
        names = ", ".join(entry[0] for entry in wanted)
        faults.append(f"{size} ({names}): body on {', '.join(want)} in the schematic, "
                      f"{', '.join(got)} as extracted")
    return faults


def check(gds, schematic_pattern):
    cell = Path(gds).stem
    schematic = read_schematic(schematic_pattern.format(cell=cell), cell)
    with tempfile.TemporaryDirectory(prefix="bodies-") as work:
        text = extract(gds, cell, work)
    layout = resistors(logical_lines(text), f"{gds} as extracted")
    return cell, len(schematic), len(layout), compare(schematic, layout)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+", help="GDS files, each with a top cell named after the file")
    parser.add_argument("--schematic", default=str(ROOT / "cells" / "{cell}.spice"),
                        help="schematic of each cell, {cell} standing for its name (default cells/{cell}.spice)")
    options = parser.parse_args(arguments)

    faults = errors = 0
    for path in options.gds:
        try:
            cell, wanted, drawn, found = check(path, options.schematic)
        except BodyError as error:
            print(f"error: {error}")
            errors += 1
            continue
        for text in found:
            print(f"{path}: {cell}: body: {text}")
        faults += len(found)
        verdict = "FAIL" if found else "PASS"
        print(f"{path}: {cell}: {wanted} rppd and rhigh in the schematic, {drawn} extracted, "
              f"{len(found)} body faults: {verdict}")

    unread = f", {errors} not compared" if errors else ""
    verdict = "FAIL" if faults or errors else "PASS"
    print(f"bodies: {len(options.gds)} files{unread}, {faults} body faults: {verdict}")
    return 2 if errors else 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
