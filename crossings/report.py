"""Writes doc/crossings.md from the runs of crossings/run.py."""

import csv
import json
import re
import sys
import tomllib
from pathlib import Path

from run import CONFIG, CROSSINGS, OUT, PARALLEL, planned_runs

DOC = Path("doc/crossings.md")

BLOCKS = {
    "dvcc1_loop": "DVCC1",
    "dvcc2_loop": "DVCC2",
    "midrail_loop": "Mid-rail buffer",
    "startup": "Bias cell",
    "lshift": "Level shifter",
    "standby": "Hold switches in power-down (standby bench)",
    "noise": "Whole circuit, output noise",
    "wake": "Whole circuit, wake-up",
    "thd": "Whole circuit, distortion",
}

# bench, figure, label, how to read a figure printed more than once
FIGURES = [
    ("dvcc1_loop", "pm_deg", "loop phase margin", None),
    ("dvcc1_loop", "zphase_deg", "phase of i_Z/v_Y at f0, worst Z", "magnitude"),
    ("dvcc1_loop", "cx_ff", "X-node capacitance", None),
    ("dvcc1_loop", "iq_ua", "quiescent current", None),
    ("dvcc1_loop", "rz_mohm", "Z output resistance at mid-scale, least", "least"),
    ("dvcc1_loop", "zerr_zp1_pct", "Z1+ current-gain error at full scale", None),
    ("dvcc1_loop", "zerr_zp2_pct", "Z2+ current-gain error at full scale", None),
    ("dvcc1_loop", "zerr_zn_pct", "Z- current-gain error at full scale", None),
    ("dvcc1_loop", "rzfs_zp1_mohm", "Z1+ output resistance at full scale", None),
    ("dvcc1_loop", "rzfs_zp2_mohm", "Z2+ output resistance at full scale", None),
    ("dvcc1_loop", "rzfs_zn_mohm", "Z- output resistance at full scale", None),
    ("dvcc2_loop", "pm_deg", "loop phase margin", None),
    ("dvcc2_loop", "zphase_deg", "phase of i_Z/v_Y at f0", "magnitude"),
    ("dvcc2_loop", "cx_ff", "X-node capacitance", None),
    ("dvcc2_loop", "iq_ua", "quiescent current", None),
    ("dvcc2_loop", "rz_mohm", "Z- output resistance at mid-scale", "least"),
    ("dvcc2_loop", "zerr_zn_pct", "Z- current-gain error at full scale", None),
    ("dvcc2_loop", "rzfs_zn_mohm", "Z- output resistance at full scale", None),
    ("midrail_loop", "pm_deg", "loop phase margin", None),
    ("midrail_loop", "fu_mhz", "loop crossover", None),
    ("startup", "t_start_us", "start-up time, EN to PRE", None),
    ("startup", "pre_kick_pct", "largest branch-current step at PRE's release", None),
    ("lshift", "t_delay_ns", "delay, 0.1 pF load", None),
    ("lshift", "ileak_na", "static supply current", None),
    ("lshift", "vddd_on_v", "VDDD-good release, VDDD rising", None),
    ("lshift", "vddd_off_v", "VDDD-good hold, VDDD falling", None),
    ("lshift", "idetector_na", "VDDD-good detector current", None),
    ("standby", "ipd_ua", "supply current with PD high", None),
    ("noise", "vn_uvrms", "output noise, 10 kHz to 10 MHz", None),
    ("noise", "vn_bias_uvrms", "bias cell's share of the output noise", None),
    ("wake", "t_wake_us", "wake-up, larger of 1 uA and 50 uA", None),
    ("wake", "t_wake_1u_us", "wake-up at 1 uA", None),
    ("wake", "t_wake_50u_us", "wake-up at 50 uA", None),
    ("wake", "ready_margin_us", "READY after VOUT settled, smaller of the two", None),
    ("wake", "ready_margin_1u_us", "READY after VOUT settled at 1 uA", None),
    ("wake", "ready_margin_50u_us", "READY after VOUT settled at 50 uA", None),
    ("wake", "gain_kohm", "settled DC transimpedance", None),
    ("wake", "idd_ma", "supply current, 50 uA input", None),
    ("thd", "thd_db", "THD, 500 kHz, 0.5 Vpp", None),
]

UNITS = {"deg": "deg", "ff": "fF", "ua": "uA", "mohm": "MOhm", "pct": "%", "mhz": "MHz", "us": "us",
         "ns": "ns", "na": "nA", "kohm": "kOhm", "ma": "mA", "db": "dB", "uvrms": "uVrms", "v": "V"}


class ReportError(Exception):
    pass


def load_config(path):
    """The [[corner]] and [[spec]] tables of a configuration and every file that it includes."""
    data = tomllib.loads(Path(path).read_text())
    corners, rows = [], []
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        more_corners, more_rows = load_config(included)
        corners += more_corners
        rows += more_rows
    corners += data.get("corner", [])
    rows += [dict(row, source=path) for row in data.get("spec", [])]
    return corners, rows


def number(value):
    if abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:#.3g}".rstrip(".")


def limit_text(row, unit="", notes=True):
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"at least {row['min']:g}"
    else:
        text = f"at most {row['max']:g}"
    text = f"{text} {unit}".rstrip()
    if not notes:
        return text
    notes = []
    if row.get("stretch"):
        notes.append("stretch")
    if "corners" in row:
        notes.append("binds at " + " and ".join(row["corners"]) + " only")
    if not row["source"].endswith(".limits.toml"):
        notes.append("our own")
    return text + (f" ({', '.join(notes)})" if notes else "")


def parse_figures(line, prefix):
    """name=value pairs of signoff's summary line, a figure printed more than once as least..greatest."""
    figures = {}
    for item in line[len(prefix):].split(", "):
        match = re.fullmatch(r"(\w+)=(\S+?)(?:\.\.(\S+))?", item.strip())
        if not match:
            raise ReportError(f"unread figure {item.strip()!r} in {line.strip()!r}")
        try:
            values = [float(match[2])] + ([float(match[3])] if match[3] else [])
        except ValueError:
            raise ReportError(f"unread figure {item.strip()!r} in {line.strip()!r}") from None
        figures[match[1]] = values
    return figures


def read_run(crossing, bench):
    """Figures, row statuses and netlists of one run, or a ReportError saying why it did not run."""
    folder = OUT / crossing
    record_path, log_path = folder / f"{bench}.json", folder / f"{bench}.log"
    if not record_path.exists() or not log_path.exists():
        raise ReportError("no record of it was found")
    record = json.loads(record_path.read_text())
    lines = log_path.read_text().splitlines()
    if record["exit_code"] is None:
        raise ReportError(lines[0] if lines else "signoff could not be started")

    # A run at a temperature of its own is named after the corner. The crossing's own run is the one
    # without, where a row of the bench adds runs at other temperatures.
    summary = [match for match in (re.match(rf"{bench} {crossing}(?: temp=\S+)?: ", line) for line in lines) if match]
    own = [match for match in summary if " temp=" not in match.group(0)]
    summary = own or summary
    if len(summary) != 1:
        raise ReportError(f"signoff printed {len(summary)} lines of figures (exit {record['exit_code']})")
    line, prefix = summary[0].string, summary[0].group(0)
    if "=" not in line[len(prefix):]:
        raise ReportError(line[len(prefix):])
    figures = parse_figures(line, prefix)

    statuses = {}
    for line in lines:
        match = re.match(r"row (\w+), ([^:]+):", line)
        if match:
            statuses.setdefault(match[1], []).append(match[2])
    for row, found in statuses.items():
        for status in found:
            if not re.fullmatch(r"(met|missed) on the \w+", status):
                raise ReportError(f"row {row} reads {status!r}")
    missed = any(status.startswith("missed") for found in statuses.values() for status in found)
    if record["exit_code"] != 0 and not missed:
        raise ReportError(f"signoff exited with {record['exit_code']} although every row was met")

    values = folder / bench / "spec" / "values.csv"
    if not values.exists():
        raise ReportError(f"{values} is missing")
    with open(values) as handle:
        netlist_kinds = {line["netlist"] for line in csv.DictReader(handle)}
    dvcc_netlists = sorted(path.name for path in (folder / bench / "netlists").glob("dvcc*.spice"))

    # signoff names a drawn cell's netlist CELL.spice and says in its first line where it came from
    for name in list(dvcc_netlists):
        first = (folder / bench / "netlists" / name).read_text().split("\n", 1)[0]
        if "extracted" in first:
            dvcc_netlists[dvcc_netlists.index(name)] = name.replace(".spice", ".extracted.spice")
    return {"figures": figures, "statuses": statuses, "netlists": netlist_kinds, "dvcc_netlists": dvcc_netlists}


def pick(values, how):
    if len(values) == 1:
        return values[0]
    if how == "magnitude":
        return max(values, key=abs)
    if how == "least":
        return min(values)
    raise ReportError(f"printed {len(values)} times")


def main():
    manifest_path = OUT / "manifest.json"
    if not manifest_path.exists():
        print(f"report: {manifest_path} is missing, so the crossings were not run", file=sys.stderr)
        return 1
    manifest = json.loads(manifest_path.read_text())
    corners, rows = load_config(CONFIG)
    corner_by_name = {corner["name"]: corner for corner in corners}

    planned = planned_runs()
    runs, failures = {}, []
    for crossing, bench in planned:
        try:
            runs[crossing, bench] = read_run(crossing, bench)
        except ReportError as error:
            failures.append(f"At {crossing}, the {bench} bench did not run: {error}.")

    # figures and their rows, by crossing
    misses, hard_misses = [], 0
    tables = {}
    for bench, figure, label, how in FIGURES:
        unit = UNITS[figure.rsplit("_", 1)[1]]
        figure_rows = [row for row in rows if row["figure"] == f"{bench}.{figure}"]
        cells = []
        for crossing in CROSSINGS:
            run = runs.get((crossing, bench))
            if run is None:
                cells.append("failed" if (crossing, bench) in planned else "")
                continue
            if figure not in run["figures"]:
                failures.append(f"At {crossing}, the {bench} bench printed no {figure}.")
                cells.append("none")
                continue
            try:
                value = pick(run["figures"][figure], how)
            except ReportError as error:
                failures.append(f"At {crossing}, the {bench} bench's {figure} was {error}.")
                cells.append("unread")
                continue
            text = number(value)
            for row in figure_rows:
                found = run["statuses"].get(row["name"])
                if not found:
                    failures.append(f"At {crossing}, signoff judged no row {row['name']} for {bench}.{figure}.")
                    continue
                if any(status.startswith("missed") for status in found):
                    text = f"**{number(value)}**"
                    sentence = (f"At {crossing}, {bench}.{figure} ({label}) reads {number(value)} {unit} "
                                f"against {limit_text(row, unit, notes=False)}, so it misses the row {row['name']}")
                    if row.get("stretch"):
                        sentence += ", a stretch row that gates nothing"
                    elif "corners" in row:
                        sentence += f", which the specification binds at {' and '.join(row['corners'])} only"
                    else:
                        hard_misses += 1
                    misses.append(sentence + ".")
            cells.append(text)
        limits = ", ".join(limit_text(row) for row in figure_rows)
        tables.setdefault(bench, []).append(f"| {label} | {unit} | {limits} | " + " | ".join(cells) + " |")

    # what was simulated
    kinds = set().union(*(run["netlists"] for run in runs.values())) if runs else set()
    dvcc_netlists = set().union(*(run["dvcc_netlists"] for run in runs.values())) if runs else set()
    total_minutes = manifest["seconds"] / 60

    text = ["<!-- Generated by crossings/report.py from the runs of `make crossings`. Do not edit. -->", "",
            "# Crossings of the specification's ranges", ""]
    commit = manifest["commit"][:7]
    made_on = f"commit {commit}" + (" with uncommitted changes to " + ", ".join(
        change[3:] for change in manifest["changed"]) if manifest["changed"] else "")
    if dvcc_netlists == {"dvcc1.extracted.spice", "dvcc2.extracted.spice"}:
        dvcc_words = ("Both DVCCs were simulated as extracted from their drawn layouts (capacitance only), and "
                      "the other blocks as schematics.")
    else:
        dvcc_words = (f"The runs simulated {' and '.join(sorted(kinds)) or 'no'} netlists, the DVCCs from "
                      f"{', '.join(sorted(dvcc_netlists)) or 'no netlist found'}.")
    text += [
        "The locked corners pair slow devices with slow passives, cold and low supply (ss_cold), and fast "
        "devices with fast passives, heat and high supply (ff_hot). These runs take the remaining crossings of "
        "the specification's ranges once, outside CI, with each block's shortest bench, the noise and wake "
        "benches at every crossing and the thd bench at the two 3.0 V, 125 C crossings. The hold cell has no bench of its own, "
        "so the standby bench (hold switches closed) and the wake bench (their release) stand for it.",
        "",
        f"The runs were made on {made_on}, by `make crossings` with the configuration {CONFIG}, "
        f"{len(planned)} runs of `signoff sim`, {PARALLEL} at a time, each on one thread. "
        f"They took {total_minutes:.0f} minutes. {dvcc_words}",
        "",
        "| Crossing | Process | VDD | Temp | Passives |",
        "|---|---|---|---|---|",
    ]
    for crossing in CROSSINGS:
        corner = corner_by_name[crossing]
        passives = corner.get("res", "typical")
        text.append(f"| {crossing} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | {passives} |")

    text += ["", "## Figures", "",
             "Each figure is the one that the bench prints, with the limit of its row where one exists. A figure "
             "in bold misses its row. The DVCC benches also hold a full-scale DC point (i_X of 95 uA, Z1+ at "
             "VMID + 0.75 V, the other Z outputs and DVCC1's X at VMID - 0.65 V, DVCC2's X at VMID + 0.75 V), "
             "where the current-gain error of each Z output and its output resistance show the headroom that "
             "the mid-scale figures cannot. The current-gain errors are signed so that 0 is ideal for Z- too."]
    header = "| Figure | Unit | Limit | " + " | ".join(CROSSINGS) + " |"
    rule = "|---|---|---|" + "---|" * len(CROSSINGS)
    for bench in BLOCKS:
        if bench in tables:
            text += ["", f"### {BLOCKS[bench]}", "", header, rule] + tables[bench]

    text += ["", "## Misses and failed runs", ""]
    if not misses and not failures:
        text.append("Every run completed, and every figure meets its rows at every crossing.")
    for sentence in failures + misses:
        text += [sentence, ""]
    text += ["`make crossings` ends with an error when a run fails or a row that binds at every corner is missed. "
             "A stretch row, or a row that the specification binds at fewer corners, is written down here and "
             "does not fail it."]

    DOC.write_text("\n".join(text).rstrip("\n") + "\n")
    print(f"wrote {DOC}: {len(failures)} failed, {len(misses)} missed ({hard_misses} binding)")
    return 1 if failures or hard_misses else 0


if __name__ == "__main__":
    sys.exit(main())
