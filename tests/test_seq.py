import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def copy(tmp_path):
    for name in ("Makefile", "rtl", "tb", "tests/faults"):
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, tmp_path / name)
        else:
            shutil.copy(source, tmp_path / name)
    return tmp_path


def run(copy, target, *settings):
    environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    return subprocess.run(["make", "-s", target, f"SEQ_OUT={copy / 'out'}", *settings], cwd=copy,
                          env=environment, capture_output=True, text=True)


def figure(output, name):
    values = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    assert len(values) == 1, output
    return int(values[0])


def planted(copy, patch):
    subprocess.run(["patch", "-p1", "-i", str(copy / "tests/faults" / patch)], cwd=copy, check=True,
                   capture_output=True)


# Reset test

def test_reset_clean(copy):
    result = run(copy, "seq-reset")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "unknown_outputs") == 0
    assert figure(result.stdout, "output_checks") > 1000


def test_reset_sees_a_flop_without_reset(copy):
    planted(copy, "state_without_reset.patch")
    result = run(copy, "seq-reset")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "unknown_outputs") > 0
    assert "PRE x, READY x" in result.stdout


def test_reset_sees_a_supply_reset_left_out(copy):
    rtl = copy / "rtl/rumba_seq.sv"
    text = rtl.read_text()
    assert "assign off = PD | ~VDDD_OK;" in text
    rtl.write_text(text.replace("assign off = PD | ~VDDD_OK;", "assign off = PD;"))
    result = run(copy, "seq-reset")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "unknown_outputs") > 0
    assert "copy 5" in result.stdout


# The targets fail without a figure

def test_broken_rtl_fails(copy):
    (copy / "rtl/rumba_seq.sv").write_text("module rumba_seq (\n")
    for target in ("seq-bench", "seq-reset"):
        result = run(copy, target)
        assert result.returncode != 0
        assert "failures =" not in result.stdout and "unknown_outputs =" not in result.stdout


@pytest.mark.parametrize("case", ["seq_silent_tb", "seq_garbled_tb"])
def test_missing_figure_fails(copy, case):
    shutil.copy(CASES / f"{case}.sv", copy / "tb")
    result = run(copy, "seq-reset", f"top={case}")
    assert result.returncode != 0
    assert f"{case} printed no unknown_outputs" in result.stderr
