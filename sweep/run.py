"""The model bench over temperature and supply at the typical process, two signoff runs at a time."""

import json
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from rumba.batch import git, logged_run

CONFIG = "signoff/rumba_biquad.toml"
OUT = Path("build/sweep")
TEMPERATURES = [-40, -20, 0, 27, 50, 75, 100, 125]
SUPPLIES = [3.0, 3.15, 3.45, 3.6]
PARALLEL = 2


def planned_points():
    """Name and --at setting of each point; 3.3 V at 27 C is the temperature sweep's own point."""
    points = [(f"temp_{temp}", f"temp={temp}") for temp in TEMPERATURES]
    points += [(f"vdd_{vdd}", f"vdd={vdd}") for vdd in SUPPLIES]
    return points


def run(name, setting):
    command = ["signoff", "sim", CONFIG, "model", "--corner", "tt", "--at", setting, "-j", "1",
               "--out", str(OUT / name)]
    record = logged_run(command, OUT / f"{name}.log", OUT / f"{name}.json", {"point": name, "setting": setting})
    print(f"{name}: exit {record['exit_code']}, {record['seconds']} s", flush=True)
    return record["exit_code"]


def main():
    shutil.rmtree(OUT, ignore_errors=True)
    OUT.mkdir(parents=True)

    # an old doc/sweep.md and its picture are the runs' own output, not a change to the design
    changed = git("status", "--porcelain", "--", ".", ":!doc/sweep.md", ":!doc/model_sweep.png").splitlines()
    manifest = {"commit": git("rev-parse", "HEAD"), "changed": changed, "config": CONFIG, "parallel": PARALLEL,
                "points": [name for name, _ in planned_points()]}
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        codes = list(pool.map(lambda point: run(*point), planned_points()))
    manifest["seconds"] = round(time.monotonic() - start, 1)
    (OUT / "manifest.json").write_text(json.dumps(manifest, indent=1) + "\n")
    failed = sum(code != 0 for code in codes)
    print(f"{len(codes)} runs in {manifest['seconds']} s, {failed} failed; sweep/report.py records them")


if __name__ == "__main__":
    sys.exit(main())
