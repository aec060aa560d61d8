"""Logged signoff runs for the records made outside CI (crossings, model sweep)."""

import json
import os
import subprocess
import time


def git(*arguments):
    return subprocess.run(["git", *arguments], capture_output=True, text=True, check=True).stdout.strip()


def logged_run(command, log_path, record_path, record):
    """Runs command with its output in log_path, and writes record with the exit code and time."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    start = time.monotonic()
    with open(log_path, "w") as log:
        try:
            code = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment).returncode
        except OSError as error:
            log.write(f"cannot start {command[0]}: {error}\n")
            code = None
    record = dict(record, command=" ".join(command), exit_code=code, seconds=round(time.monotonic() - start, 1))
    record_path.write_text(json.dumps(record, indent=1) + "\n")
    return record
