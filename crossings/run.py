"""Block benches at the crossings of the specification's ranges, three signoff runs at a time."""

import json
import shutil
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from rumba.batch import git, logged_run

CONFIG = "crossings/crossings.toml"
OUT = Path("build/crossings")
CROSSINGS = ["slow_filter", "fast_hot_low", "slow_devices", "fast_devices", "tt_cold", "tt_hot"]

# The hold cell has no block bench. Standby is the shortest whole-circuit bench with the hold switches
# closed, and wake runs them through release.
BENCHES = ["dvcc1_loop", "dvcc2_loop", "midrail_loop", "startup", "lshift", "standby", "noise", "wake"]
THD_CROSSINGS = ["slow_filter", "fast_hot_low"]
PARALLEL = 3


def planned_runs():
    # longest first, so that three slots stay busy to the end
    runs = [(crossing, "thd") for crossing in THD_CROSSINGS]
    runs += [(crossing, "wake") for crossing in CROSSINGS]
    runs += [(crossing, bench) for crossing in CROSSINGS for bench in BENCHES if bench != "wake"]
    return runs


def temperature(crossing):
    corners = tomllib.loads(Path(CONFIG).read_text())["corner"]
    return next(corner["temp"] for corner in corners if corner["name"] == crossing)


def run(crossing, bench):
    folder = OUT / crossing
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing, "-j", "1", "--out", str(folder / bench)]
    # the noise row names three temperatures of its own, and a crossing takes only its own
    if bench == "noise":
        command += ["--at", f"temp={temperature(crossing)}"]
    record = logged_run(command, folder / f"{bench}.log", folder / f"{bench}.json",
                        {"crossing": crossing, "bench": bench})
    print(f"{crossing} {bench}: exit {record['exit_code']}, {record['seconds']} s", flush=True)


def main():
    shutil.rmtree(OUT, ignore_errors=True)
    for crossing in CROSSINGS:
        (OUT / crossing).mkdir(parents=True)

    # an old doc/crossings.md is the runs' own output, not a change to the design
    changed = git("status", "--porcelain", "--", ".", ":!doc/crossings.md").splitlines()
    manifest = {"commit": git("rev-parse", "HEAD"), "changed": changed,
                "config": CONFIG, "parallel": PARALLEL}
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        for outcome in [pool.submit(run, *planned) for planned in planned_runs()]:
            outcome.result()
    manifest["seconds"] = round(time.monotonic() - start, 1)
    (OUT / "manifest.json").write_text(json.dumps(manifest, indent=1) + "\n")
    print(f"{len(planned_runs())} runs in {manifest['seconds']} s")


if __name__ == "__main__":
    sys.exit(main())
