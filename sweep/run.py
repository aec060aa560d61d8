"""The model bench over temperature and supply at the typical process, two signoff runs at a time."""

import json
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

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


def git(*arguments):
    return subprocess.run(["git", *arguments], capture_output=True, text=True, check=True).stdout.strip()


def run(name, setting):
    command = ["signoff", "sim", CONFIG, "model", "--corner", "tt", "--at", setting, "-j", "1",
               "--out", str(OUT / name)]
    start = time.monotonic()
    with open(OUT / f"{name}.log", "w") as log:
        try:
            code = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
        except OSError as error:
            log.write(f"cannot start signoff: {error}\n")
            code = None
    record = {"point": name, "setting": setting, "command": " ".join(command), "exit_code": code,
              "seconds": round(time.monotonic() - start, 1)}
    (OUT / f"{name}.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"{name}: exit {code}, {record['seconds']} s", flush=True)
    return code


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
