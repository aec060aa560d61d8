"""Block benches at the crossings of the specification's ranges, three signoff runs at a time."""

import json
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "crossings/crossings.toml"
OUT = Path("build/crossings")
CROSSINGS = ["slow_filter", "fast_hot_low", "slow_devices", "fast_devices", "tt_cold", "tt_hot"]

# The hold cell has no block bench. Standby is the shortest whole-circuit bench with the hold switches
# closed, and wake runs them through release.
BENCHES = ["dvcc1_loop", "dvcc2_loop", "midrail_loop", "startup", "lshift", "standby", "wake"]
THD_CROSSINGS = ["slow_filter", "fast_hot_low"]
PARALLEL = 3


def planned_runs():
    # longest first, so that three slots stay busy to the end
    runs = [(crossing, "thd") for crossing in THD_CROSSINGS]
    runs += [(crossing, "wake") for crossing in CROSSINGS]
    runs += [(crossing, bench) for crossing in CROSSINGS for bench in BENCHES if bench != "wake"]
    return runs


def git(*arguments):
    return subprocess.run(["git", *arguments], capture_output=True, text=True, check=True).stdout.strip()


def run(crossing, bench):
    folder = OUT / crossing
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing, "-j", "1", "--out", str(folder / bench)]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    with open(folder / f"{bench}.log", "w") as log:
        try:
            code = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment).returncode
        except OSError as error:
            log.write(f"cannot start signoff: {error}\n")
            code = None
    record = {"crossing": crossing, "bench": bench, "command": " ".join(command), "exit_code": code,
              "seconds": round(time.monotonic() - start, 1)}
    (folder / f"{bench}.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"{crossing} {bench}: exit {code}, {record['seconds']} s", flush=True)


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
